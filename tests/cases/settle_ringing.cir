* underdamped step from 0.6 V to 1.8 V at tstart: decay tau, ring period tring
Vdd vdd 0 3.3
Rsupply vdd 0 33k
Vclk clk 0 PULSE(0 3.3 {tstart - tp1 - 2n} 2n 2n {tp1} {tp1+2n+tp2})
Bout out 0 V = 1.8 - 1.2 * exp(-max(time - tstart, 0) / tau) * cos(2 * pi * max(time - tstart, 0) / tring)
Vfh xdut.xota.fh 0 0.33
Vfg xdut.xota.fg 0 0.33
