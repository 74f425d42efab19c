* single-pole step from 0.6 V to 1.8 V at tstart with time constant tau, 100 uA supply
Vdd vdd 0 3.3
Rsupply vdd 0 33k
Vclk clk 0 PULSE(0 3.3 {tstart - tp1 - 2n} 2n 2n {tp1} {tp1+2n+tp2})
Bout out 0 V = 0.6 + 1.2 * (1 - exp(-max(time - tstart, 0) / tau))
* fold nodes jump by fhmove and fgmove as the step starts and recover with tau
Bfh xdut.xota.fh 0 V = 0.33 + fhmove * u(time - tstart - 1n) * exp(-max(time - tstart - 1n, 0) / tau)
Bfg xdut.xota.fg 0 V = 0.34 + fgmove * u(time - tstart - 1n) * exp(-max(time - tstart - 1n, 0) / tau)
