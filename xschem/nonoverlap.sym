v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 240 80 240 {}
L 4 -80 -160 -80 240 {}
L 4 80 -160 80 240 {}
L 4 0 -180 0 -160 {}
L 4 0 240 0 260 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 160 100 160 {}
L 4 80 180 100 180 {}
L 4 80 200 100 200 {}
L 4 80 220 100 220 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=mode dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=rst dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=pd dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=p1 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=p1b dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=p1e dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=p1eb dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=p2 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=p2b dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=p2e dir=out}
B 5 97.5 17.5 102.5 22.5 {name=p2eb dir=out}
B 5 97.5 97.5 102.5 102.5 {name=modeq dir=out}
B 5 97.5 117.5 102.5 122.5 {name=modeqb dir=out}
B 5 97.5 157.5 102.5 162.5 {name=sr dir=out}
B 5 97.5 177.5 102.5 182.5 {name=srb dir=out}
B 5 97.5 197.5 102.5 202.5 {name=off dir=out}
B 5 97.5 217.5 102.5 222.5 {name=offb dir=out}
T {vdd} 4 -156 0 0 0.15 0.15 {}
T {vss} 4 222 0 0 0.15 0.15 {}
T {clk} -76 -46 0 0 0.15 0.15 {}
T {mode} -76 34 0 0 0.15 0.15 {}
T {rst} -76 94 0 0 0.15 0.15 {}
T {pd} -76 134 0 0 0.15 0.15 {}
T {p1} 76 -146 0 1 0.15 0.15 {}
T {p1b} 76 -126 0 1 0.15 0.15 {}
T {p1e} 76 -106 0 1 0.15 0.15 {}
T {p1eb} 76 -86 0 1 0.15 0.15 {}
T {p2} 76 -46 0 1 0.15 0.15 {}
T {p2b} 76 -26 0 1 0.15 0.15 {}
T {p2e} 76 -6 0 1 0.15 0.15 {}
T {p2eb} 76 14 0 1 0.15 0.15 {}
T {modeq} 76 94 0 1 0.15 0.15 {}
T {modeqb} 76 114 0 1 0.15 0.15 {}
T {sr} 76 154 0 1 0.15 0.15 {}
T {srb} 76 174 0 1 0.15 0.15 {}
T {off} 76 194 0 1 0.15 0.15 {}
T {offb} 76 214 0 1 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -180 0 0 0.2 0.2 {}
