* Switched-capacitor integrator, top level
.subckt sc_integrator vdd vss ibias clk mode rst pd vcm vin vref out
xbias vdd vss ibias modeq modeqb off offb vbp vbpc vbn vbnc vabp vabn vbpx bias_dist
xphase vdd vss clk mode rst pd p1 p1b p1e p1eb p2 p2b p2e p2eb modeq modeqb sr srb off offb nonoverlap
xota vdd vss vcm vg out modeq modeqb off offb vbp vbpc vbn vbnc vabp vabn ota
xnet vdd vss vin vref vcm vg out p1 p1b p1e p1eb p2 p2b p2e p2eb sr srb vbpx sc_network
.ends sc_integrator
