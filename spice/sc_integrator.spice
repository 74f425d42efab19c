* Switched-capacitor integrator, top level
.subckt sc_integrator vdd vss ibias clk mode vcm vin vref out
xbias vdd vss ibias modeq modeqb vbp vbpc vbn vbnc vabp vabn bias_dist
xphase vdd vss clk mode p1 p1b p1e p1eb p2 p2b p2e p2eb modeq modeqb nonoverlap
xota vdd vss vcm vg out modeq modeqb vbp vbpc vbn vbnc vabp vabn ota
xnet vdd vss vin vref vcm vg out p1 p1b p1e p1eb p2 p2b p2e p2eb sc_network

* mode-change charge return
* The input pair's gate charge follows the tail node at every mode change and
* lands on Cint. A copy of the vbp diode, one unit fed by one unit of vbn, moves
* the other way by about 1.5 times the tail, so 24 fF from vg to that copy returns
* the charge. The copy keeps the transfer's swing on vg off vbp and the tail.
xmcn vbpx vbn vss vss sg13_hv_nmos w=4u l=6u ng=1 m=1
xmcp vbpx vbpx vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
xcomp vg vbpx cap_cmim w=3.95u l=3.95u
.ends sc_integrator
