* eight phase lines, each starting its linear ramp of ramp_* (in ns) a delay after the
* clock edge: fall_* after clk falls at 2 us and 10 us, rise_* after clk rises at 2.5 us
* and 14 us
Vdd vdd 0 {vdd}
Vp1 p1 0 PWL(0 {vdd} {2u + fall_p1_fast * 1n} {vdd} {2u + fall_p1_fast * 1n + ramp_p1 * 1n} 0
+ {2.5u + rise_p1_fast * 1n} 0 {2.5u + rise_p1_fast * 1n + ramp_p1 * 1n} {vdd}
+ {10u + fall_p1_lp * 1n} {vdd} {10u + fall_p1_lp * 1n + ramp_p1 * 1n} 0
+ {14u + rise_p1_lp * 1n} 0 {14u + rise_p1_lp * 1n + ramp_p1 * 1n} {vdd})
Vp1e p1e 0 PWL(0 {vdd} {2u + fall_p1e_fast * 1n} {vdd} {2u + fall_p1e_fast * 1n + ramp_p1e * 1n} 0
+ {2.5u + rise_p1e_fast * 1n} 0 {2.5u + rise_p1e_fast * 1n + ramp_p1e * 1n} {vdd}
+ {10u + fall_p1e_lp * 1n} {vdd} {10u + fall_p1e_lp * 1n + ramp_p1e * 1n} 0
+ {14u + rise_p1e_lp * 1n} 0 {14u + rise_p1e_lp * 1n + ramp_p1e * 1n} {vdd})
Vp1b p1b 0 PWL(0 0 {2u + fall_p1b_fast * 1n} 0 {2u + fall_p1b_fast * 1n + ramp_p1b * 1n} {vdd}
+ {2.5u + rise_p1b_fast * 1n} {vdd} {2.5u + rise_p1b_fast * 1n + ramp_p1b * 1n} 0
+ {10u + fall_p1b_lp * 1n} 0 {10u + fall_p1b_lp * 1n + ramp_p1b * 1n} {vdd}
+ {14u + rise_p1b_lp * 1n} {vdd} {14u + rise_p1b_lp * 1n + ramp_p1b * 1n} 0)
Vp1eb p1eb 0 PWL(0 0 {2u + fall_p1eb_fast * 1n} 0 {2u + fall_p1eb_fast * 1n + ramp_p1eb * 1n} {vdd}
+ {2.5u + rise_p1eb_fast * 1n} {vdd} {2.5u + rise_p1eb_fast * 1n + ramp_p1eb * 1n} 0
+ {10u + fall_p1eb_lp * 1n} 0 {10u + fall_p1eb_lp * 1n + ramp_p1eb * 1n} {vdd}
+ {14u + rise_p1eb_lp * 1n} {vdd} {14u + rise_p1eb_lp * 1n + ramp_p1eb * 1n} 0)
Vp2 p2 0 PWL(0 0 {2u + fall_p2_fast * 1n} 0 {2u + fall_p2_fast * 1n + ramp_p2 * 1n} {vdd}
+ {2.5u + rise_p2_fast * 1n} {vdd} {2.5u + rise_p2_fast * 1n + ramp_p2 * 1n} 0
+ {10u + fall_p2_lp * 1n} 0 {10u + fall_p2_lp * 1n + ramp_p2 * 1n} {vdd}
+ {14u + rise_p2_lp * 1n} {vdd} {14u + rise_p2_lp * 1n + ramp_p2 * 1n} 0)
Vp2e p2e 0 PWL(0 0 {2u + fall_p2e_fast * 1n} 0 {2u + fall_p2e_fast * 1n + ramp_p2e * 1n} {vdd}
+ {2.5u + rise_p2e_fast * 1n} {vdd} {2.5u + rise_p2e_fast * 1n + ramp_p2e * 1n} 0
+ {10u + fall_p2e_lp * 1n} 0 {10u + fall_p2e_lp * 1n + ramp_p2e * 1n} {vdd}
+ {14u + rise_p2e_lp * 1n} {vdd} {14u + rise_p2e_lp * 1n + ramp_p2e * 1n} 0)
Vp2b p2b 0 PWL(0 {vdd} {2u + fall_p2b_fast * 1n} {vdd} {2u + fall_p2b_fast * 1n + ramp_p2b * 1n} 0
+ {2.5u + rise_p2b_fast * 1n} 0 {2.5u + rise_p2b_fast * 1n + ramp_p2b * 1n} {vdd}
+ {10u + fall_p2b_lp * 1n} {vdd} {10u + fall_p2b_lp * 1n + ramp_p2b * 1n} 0
+ {14u + rise_p2b_lp * 1n} 0 {14u + rise_p2b_lp * 1n + ramp_p2b * 1n} {vdd})
Vp2eb p2eb 0 PWL(0 {vdd} {2u + fall_p2eb_fast * 1n} {vdd} {2u + fall_p2eb_fast * 1n + ramp_p2eb * 1n} 0
+ {2.5u + rise_p2eb_fast * 1n} 0 {2.5u + rise_p2eb_fast * 1n + ramp_p2eb * 1n} {vdd}
+ {10u + fall_p2eb_lp * 1n} {vdd} {10u + fall_p2eb_lp * 1n + ramp_p2eb * 1n} 0
+ {14u + rise_p2eb_lp * 1n} 0 {14u + rise_p2eb_lp * 1n + ramp_p2eb * 1n} {vdd})
