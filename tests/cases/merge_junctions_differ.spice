* two fingers on the same nets whose drain junctions differ: an edge finger and an inner one
.subckt edge vss in out
X0 out in vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=6u pre_layout=0
X1 out in vss vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=6u pre_layout=0
.ends
