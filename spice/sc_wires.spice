* Estimated straps between the drawn cells, until the integrator is drawn as one macro
.subckt sc_wires vss vg out p1 p1b p1e p1eb p2 p2b p2e p2eb sr srb
* op amp input and output to the capacitor row
cw_vg vg vss 5f
cw_out out vss 10f

* phase lines from the clock generator to the switch array
cw_p1 p1 vss 10f
cw_p1b p1b vss 10f
cw_p1e p1e vss 10f
cw_p1eb p1eb vss 10f
cw_p2 p2 vss 10f
cw_p2b p2b vss 10f
cw_p2e p2e vss 10f
cw_p2eb p2eb vss 10f
cw_sr sr vss 10f
cw_srb srb vss 10f
.ends sc_wires
