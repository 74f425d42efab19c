* Estimated wire loads of the integrator level, until it is drawn
.subckt sc_wires vss top bot vg out p1 p1b p1e p1eb p2 p2b p2e p2eb sr srb
* capacitor plates and virtual ground
cw_top top vss 12f
cw_bot bot vss 15f
cw_vg vg vss 15f
cw_out out vss 20f

* phase lines across the switch array
cw_p1 p1 vss 50f
cw_p1b p1b vss 50f
cw_p1e p1e vss 30f
cw_p1eb p1eb vss 30f
cw_p2 p2 vss 50f
cw_p2b p2b vss 50f
cw_p2e p2e vss 50f
cw_p2eb p2eb vss 50f

* reset switch enables
cw_sr sr vss 20f
cw_srb srb vss 20f
.ends sc_wires
