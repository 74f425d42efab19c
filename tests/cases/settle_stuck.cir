* out never steps, so there is no exit from the band to measure
Vdd vdd 0 3.3
Rsupply vdd 0 33k
Vclk clk 0 PULSE(0 3.3 {tstart - tp1 - 2n} 2n 2n {tp1} {tp1+2n+tp2})
Vout out 0 0.6
Vfh xdut.xota.fh 0 0.33
Vfg xdut.xota.fg 0 0.33
