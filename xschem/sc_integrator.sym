v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -75 -100 -75 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -25 -100 -25 {}
L 4 -120 0 -100 0 {}
L 4 -120 35 -100 35 {}
L 4 -120 60 -100 60 {}
L 4 -120 85 -100 85 {}
L 4 100 0 120 0 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ibias dir=in}
B 5 -122.5 -77.5 -117.5 -72.5 {name=clk dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=mode dir=in}
B 5 -122.5 -27.5 -117.5 -22.5 {name=rst dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd dir=in}
B 5 -122.5 32.5 -117.5 37.5 {name=vcm dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vin dir=in}
B 5 -122.5 82.5 -117.5 87.5 {name=vref dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
T {vdd} 4 -116 0 0 0.15 0.15 {}
T {vss} 4 104 0 0 0.15 0.15 {}
T {ibias} -96 -106 0 0 0.15 0.15 {}
T {clk} -96 -81 0 0 0.15 0.15 {}
T {mode} -96 -56 0 0 0.15 0.15 {}
T {rst} -96 -31 0 0 0.15 0.15 {}
T {pd} -96 -6 0 0 0.15 0.15 {}
T {vcm} -96 29 0 0 0.15 0.15 {}
T {vin} -96 54 0 0 0.15 0.15 {}
T {vref} -96 79 0 0 0.15 0.15 {}
T {out} 96 -6 0 1 0.15 0.15 {}
T {@symname} -40 -14 0 0 0.25 0.25 {}
T {@name} 104 -140 0 0 0.2 0.2 {}
