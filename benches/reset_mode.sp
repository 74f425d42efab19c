* reset_mode: release of reset on the p1 edge after a mode change, both ways

* supply and bench current
Vdd vdd 0 {vdd}
Ibias_up vdd ibias_up 5u
Ibias_down vdd ibias_down 5u

* low power to fast: a p1 edge at 4 us latches rst high in low power, mode rises
* after it and rst falls, the first 1 MHz edge at 12 us changes modeq, and Sr
* must stay closed until the edge at 13 us
Vclk_up_slow clk_up_a 0 PULSE(0 {vdd} 4u 2n 2n 3.998u 8u 1)
Vclk_up_fast clk_up_src clk_up_a PULSE(0 {vdd} 12u 2n 2n 498n 1u)
Vmode_up mode_up_src 0 PWL(0 0 4.02u 0 4.022u {vdd})
Vrst_up rst_up_src 0 PWL(0 0 1u 0 1.002u {vdd} 4.04u {vdd} 4.042u 0)

* fast to low power: a p1 edge at 2 us latches rst high in fast mode, the clock
* slows from 3 us, mode falls after that edge and rst with it, the edge at 11 us
* changes modeq, and Sr must stay closed until the edge at 19 us
Vclk_down_fast clk_down_a 0 PULSE(0 {vdd} 2u 2n 2n 498n 1u 1)
Vclk_down_slow clk_down_src clk_down_a PULSE(0 {vdd} 3u 2n 2n 3.998u 8u)
Vmode_down mode_down_src 0 PWL(0 {vdd} 3.02u {vdd} 3.022u 0)
Vrst_down rst_down_src 0 PWL(0 0 1u 0 1.002u {vdd} 3.04u {vdd} 3.042u 0)

Vpd pd_src 0 0
Vvin vin_src 0 2.4
Vvref vref_src 0 0
Vvcm vcm_src 0 1.2


Rclk_up clk_up_src clk_up 200
Rmode_up mode_up_src mode_up 200
Rrst_up rst_up_src rst_up 200
Rpd_up pd_src pd_up 200
Rvin_up vin_src vin_up 1k
Rvref_up vref_src vref_up 100
Rvcm_up vcm_src vcm_up 100
xup vdd 0 ibias_up clk_up mode_up rst_up pd_up vcm_up vin_up vref_up out_up sc_integrator
Cload_up out_up 0 2p

Rclk_down clk_down_src clk_down 200
Rmode_down mode_down_src mode_down 200
Rrst_down rst_down_src rst_down 200
Rpd_down pd_src pd_down 200
Rvin_down vin_src vin_down 1k
Rvref_down vref_src vref_down 100
Rvcm_down vcm_src vcm_down 100
xdown vdd 0 ibias_down clk_down mode_down rst_down pd_down vcm_down vin_down vref_down out_down sc_integrator
Cload_down out_down 0 2p

.ic v(out_up)=0.6 v(xup.vg)=1.2 v(xup.xphase.sl)={vdd} v(xup.xphase.rq)=0
+ v(xup.xphase.ws1)=0 v(xup.xphase.ws2)=0 v(xup.xphase.ws3)=0 v(xup.xphase.ws4)=0
.ic v(out_down)=0.6 v(xdown.vg)=1.2 v(xdown.xphase.sl)=0 v(xdown.xphase.rq)=0
+ v(xdown.xphase.ws1)=0 v(xdown.xphase.ws2)=0 v(xdown.xphase.ws3)=0 v(xdown.xphase.ws4)=0

.control
set num_threads=1
save v(vdd) v(out_up) v(xup.vg) v(xup.sr) v(out_down) v(xdown.vg) v(xdown.sr)
tran 4n 23u 0 4n

* when Sr opened
meas tran vsup find v(vdd) at=1u
let half = vsup / 2
meas tran up_open when v(xup.sr)=$&half fall=last
meas tran down_open when v(xdown.sr)=$&half fall=last
echo "Sr opens at $&up_open s (low power to fast) and $&down_open s (fast to low power)"

* the charge left on Cint, before the first transfer after each release
let up_gap = v(out_up) - v(xup.vg)
let down_gap = v(out_down) - v(xdown.vg)
meas tran up_left find up_gap at=13.49u
meas tran down_left find down_gap at=22.99u
echo "out - vg after release: $&up_left V (low power to fast), $&down_left V (fast to low power)"

let err_mv = 1000 * abs(up_left)
if 1000 * abs(down_left) > err_mv
  let err_mv = 1000 * abs(down_left)
end
echo "err_mv = $&err_mv"
.endc
.end
