v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 117.5 -52.5 122.5 -47.5 {name=vdd dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=vss dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=gp dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=gn dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=hp dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=hn dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=out dir=out}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vabp dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=vabn dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=off dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=offb dir=in}
L 4 100 -50 120 -50 {}
T {vdd} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {vss} 95 -36 0 1 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {gp} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {gn} -95 -36 0 0 0.2 0.2 {}
L 4 100 -10 120 -10 {}
T {hp} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
T {hn} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
T {out} 95 24 0 1 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {vabp} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {vabn} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {off} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {offb} -95 44 0 0 0.2 0.2 {}
P 4 5 -100 -70.0 100 -70.0 100 70.0 -100 70.0 -100 -70.0 {}
T {@symname} -60 -100.0 0 0 0.3 0.3 {}
T {@name} -60 75.0 0 0 0.2 0.2 {}
