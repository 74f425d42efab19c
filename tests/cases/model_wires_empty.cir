* no wire loads
.subckt sc_wires vss vg out p1 p1b p1e p1eb p2 p2b p2e p2eb sr srb
.ends sc_wires
