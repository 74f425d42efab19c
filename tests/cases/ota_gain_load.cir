* transconductor of 1 mS into a nonlinear load of conductance (1 mS / k) / (1 - ((v - 1.8) / 2)^2),
* so the gain at out = 1.2 V is 0.91 k; k = 10000 in fast mode, 3000 in low power
.param vdd=3.3
Vdd vdd 0 {vdd}
Vmodeq modeq 0 {vdd}
Vmodeqb modeqb 0 0
Gm 0 out inp inn 1m
Bload out 0 I = 1m / (3000 + 7000 * (v(modeq) > 1.65)) * 2 * atanh((v(out) - 1.8) / 2)
Cload out 0 2p
Vinp inp 0 DC 1.2 AC 1
Rfb out inn 1g
Cfb inn 0 1
.nodeset v(inn)=1.2
