* out is 10 mV high before the step, which the bench must refuse
Vdd vdd 0 3.3
Rsupply vdd 0 33k
Vclk clk 0 PULSE(0 3.3 {tstart - tp1 - 2n} 2n 2n {tp1} {tp1+2n+tp2})
Bout out 0 V = 0.61 + 1.19 * (1 - exp(-max(time - tstart, 0) / tau))
Vfh xdut.xota.fh 0 0.33
Vfg xdut.xota.fg 0 0.33
