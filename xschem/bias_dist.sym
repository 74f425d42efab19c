v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 117.5 -82.5 122.5 -77.5 {name=vdd dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=vss dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ibias dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=modeq dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=modeqb dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=off dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=offb dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=vbp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=vbpc dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vbn dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vbnc dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vabp dir=out}
B 5 117.5 57.5 122.5 62.5 {name=vabn dir=out}
B 5 117.5 77.5 122.5 82.5 {name=vbpx dir=out}
L 4 100 -80 120 -80 {}
T {vdd} 95 -86 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {vss} 95 -66 0 1 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
T {ibias} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {modeq} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {modeqb} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {off} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {offb} -95 -6 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
T {vbp} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {vbpc} 95 -26 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
T {vbn} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {vbnc} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {vabp} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {vabn} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {vbpx} 95 74 0 1 0.2 0.2 {}
P 4 5 -100 -100.0 100 -100.0 100 100.0 -100 100.0 -100 -100.0 {}
T {@symname} -60 -130.0 0 0 0.3 0.3 {}
T {@name} -60 105.0 0 0 0.2 0.2 {}
