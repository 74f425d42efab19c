v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 117.5 -72.5 122.5 -67.5 {name=vdd dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=vss dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=ibias dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=modeq dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=modeqb dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=off dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=offb dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=vbp dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=vbpc dir=out}
B 5 117.5 7.5 122.5 12.5 {name=vbn dir=out}
B 5 117.5 27.5 122.5 32.5 {name=vbnc dir=out}
B 5 117.5 47.5 122.5 52.5 {name=vabp dir=out}
B 5 117.5 67.5 122.5 72.5 {name=vabn dir=out}
L 4 100 -70 120 -70 {}
T {vdd} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {vss} 95 -56 0 1 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
T {ibias} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {modeq} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {modeqb} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {off} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {offb} -95 4 0 0 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {vbp} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
T {vbpc} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
T {vbn} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
T {vbnc} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
T {vabp} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
T {vabn} 95 64 0 1 0.2 0.2 {}
P 4 5 -100 -90.0 100 -90.0 100 90.0 -100 90.0 -100 -90.0 {}
T {@symname} -60 -120.0 0 0 0.3 0.3 {}
T {@name} -60 95.0 0 0 0.2 0.2 {}
