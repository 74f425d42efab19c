* ideal network in charge transfer: Cs through a switch resistance to vref, Cint, Cp and a load
.subckt sc_network vdd vss vin vref vcm vg out p1 p1b p1e p1eb p2 p2b p2e p2eb sr srb vbpx
cs vg top {cs}
rs top vref {rs}
cint vg out {cint}
cp vg vss {cp}
cout out vss {cout}
.ends sc_network
