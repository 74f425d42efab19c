* three fingers of one device, the middle one drawn with drain and source swapped,
* a wider finger on the same nets, a finger already carrying m, and a capacitor
.subckt pair vdd vss in out
X0 out in vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=6u pre_layout=0
X1 vss in out vss sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=6u pre_layout=0
X2 out in vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p
+ ps=8.68u w=4u l=6u pre_layout=0
X3 out in vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=8u l=6u pre_layout=0
X4 out in vdd vdd sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u m=2
X5 vdd in out vdd sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u
X6 out vss cap_cmim l=5.72u w=5.72u
C0 out vss 1.5f
.ends
