* bias cell stand-in: every line held by a resistor
.subckt bias_dist vdd vss ibias modeq modeqb off offb vbp vbpc vbn vbnc vabp vabn vbpx
rbias ibias vss 100k
rbp vbp vss 100k
rbpc vbpc vss 100k
rbn vbn vss 100k
rbnc vbnc vss 100k
rabp vabp vss 100k
rabn vabn vss 100k
.ends bias_dist
