* two-stage Miller op amp, behavioral
.subckt ota vdd vss inp inn out modeq modeqb off offb vbp vbpc vbn vbnc vabp vabn
* first stage, limited at i0
b1 g vss I = {i0} * tanh({gm1} * (v(inp) - v(inn)) / {i0})
r1 g vss {r1}
c1 g vss {c1}
* Miller capacitor with the nulling resistor at 1/gm2
rz g m {1 / gm2}
cf m out {cf}
* output stage around 1.2 V
g2 out vss g vss {gm2}
vmid mid vss 1.2
r2 out mid {r2}
cin inn vss {cin}
.ends ota
