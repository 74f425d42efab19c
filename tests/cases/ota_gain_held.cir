* transconductor of 1 mS into 1 kohm returned to vfast in fast mode and vlp in low power,
* so out sits halfway between 1.2 V and that level
.param vdd=3.3
Vdd vdd 0 {vdd}
Vmodeq modeq 0 {vdd}
Vmodeqb modeqb 0 0
Gm 0 out inp inn 1m
Rload out held 1k
Bheld held 0 V = v(modeq) > 1.65 ? vfast : vlp
Cload out 0 2p
Vinp inp 0 DC 1.2 AC 1
Rfb out inn 1g
Cfb inn 0 1
.nodeset v(inn)=1.2
