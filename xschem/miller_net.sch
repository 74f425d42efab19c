v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {miller_net: Rz and Cc from gp and from gn to out. modeq is high in fast mode.} -640 -840 0 0 0.35 0.35 {}
T {In fast mode M1 and M4 short R2 and R4, and M2 and M5 add C2 and C4.
In low power M3 and M6 hold C2 and C4 at the rails.} -640 -800 0 0 0.25 0.25 {}

C {devices/iopin.sym} -640 -680 0 1 {name=p1 lab=vdd}
N -640 -680 180 -680 {lab=vdd}
C {devices/ipin.sym} -640 -600 0 0 {name=p7 lab=modeqb}
N -640 -600 -60 -600 {lab=modeqb}
C {devices/iopin.sym} -640 -320 0 1 {name=p3 lab=gp}
N -640 -320 -510 -320 {lab=gp}

C {sg13g2_pr/rppd.sym} -480 -320 3 1 {name=R1 w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -450 -320 -310 -320 {lab=xp}
C {devices/lab_wire.sym} -360 -320 0 0 {name=l1 lab=xp}
T {Rz of the gp branch: 7.8 k,
8.1 k with M1, 2.2 / gm of the
output PMOS in fast mode.
Lengthened to 30 um for the
drawn wiring on gp, gn, hp
and hn at ff_hot} -600 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -280 -320 3 1 {name=R2 w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {18 k more in low power:
26 k = 2 / gm (76 uS)} -340 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -280 -440 3 1 {name=M1 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -420 3 0 {name=l2 lab=vdd}
N -280 -600 -280 -460 {lab=modeqb}
N -310 -420 -310 -320 {lab=xp}
N -250 -420 -250 -320 {lab=yp}
T {shorts R2 in fast mode,
340 ohm counted in Rz} -470 -480 0 0 0.2 0.2 {}

N -250 -320 330 -320 {lab=yp}
C {devices/lab_wire.sym} -110 -320 0 0 {name=l3 lab=yp}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 2 1 {name=M2 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 lab=vdd}
N -60 -600 -60 -420 {lab=modeqb}
N -60 -420 -20 -420 {lab=modeqb}
N 20 -390 20 -320 {lab=yp}
N 20 -450 20 -520 {lab=zp}
T {adds C2 in fast mode,
half of M1: in series
with 50 fF only} 110 -460 0 0 0.2 0.2 {}

N 20 -520 330 -520 {lab=zp}
C {devices/lab_wire.sym} 300 -520 0 0 {name=l5 lab=zp}

C {sg13g2_pr/sg13_hv_pmos.sym} 160 -620 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -620 0 0 {name=l6 lab=modeq}
C {devices/lab_pin.sym} 180 -620 0 1 {name=l7 lab=vdd}
N 180 -680 180 -650 {lab=vdd}
N 180 -590 180 -520 {lab=zp}
T {small: holds C2 at vdd
in low power} 260 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 360 -520 3 0 {name=C2 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
T {50 fF more in fast mode, 800 fF
in all: sweep-cc choice, 178 ns at tt} 420 -580 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 360 -320 3 1 {name=C1 model=cap_cmim w=22.31e-6 l=22.31e-6 m=1 spiceprefix=X}
T {750 fF, all of Cc in low power:
859 ns at tt, clear of the ring
notch at 700 fF} 200 -180 0 0 0.2 0.2 {}

N 390 -520 560 -520 {lab=out}
N 390 -320 560 -320 {lab=out}
N 390 320 560 320 {lab=out}
N 390 520 560 520 {lab=out}
N 560 -520 560 520 {lab=out}
N 560 0 640 0 {lab=out}
C {devices/iopin.sym} 640 0 0 0 {name=p5 lab=out}

C {devices/iopin.sym} -640 320 0 1 {name=p4 lab=gn}
N -640 320 -510 320 {lab=gn}

C {sg13g2_pr/rppd.sym} -480 320 3 0 {name=R3 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -450 320 -310 320 {lab=xn}
C {devices/lab_wire.sym} -360 320 0 0 {name=l8 lab=xn}
T {Rz of the gn branch: 6.2 k,
6.5 k with M4, 2.2 / gm of the
output NMOS in fast mode.
24 um, lengthened with R1} -600 110 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -280 320 3 0 {name=R4 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {15 k more in low power:
21 k = 2 / gm (93 uS)} -340 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -280 440 1 1 {name=M4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 420 1 0 {name=l9 lab=vss}
N -280 460 -280 600 {lab=modeq}
N -310 420 -310 320 {lab=xn}
N -250 420 -250 320 {lab=yn}
T {shorts R4 in fast mode,
290 ohm counted in Rz} -470 460 0 0 0.2 0.2 {}

N -250 320 330 320 {lab=yn}
C {devices/lab_wire.sym} -110 320 0 0 {name=l10 lab=yn}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 2 1 {name=M5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l11 lab=vss}
N -60 600 -60 420 {lab=modeq}
N -60 420 -20 420 {lab=modeq}
N 20 390 20 320 {lab=yn}
N 20 450 20 520 {lab=zn}
T {adds C4 in fast mode,
half of M4} 110 420 0 0 0.2 0.2 {}

N 20 520 330 520 {lab=zn}
C {devices/lab_wire.sym} 300 520 0 0 {name=l12 lab=zn}

C {sg13g2_pr/sg13_hv_nmos.sym} 160 620 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 620 0 0 {name=l13 lab=modeqb}
C {devices/lab_pin.sym} 180 620 0 1 {name=l14 lab=vss}
N 180 590 180 520 {lab=zn}
N 180 650 180 680 {lab=vss}
T {small: holds C4 at vss
in low power} 260 620 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 360 520 3 1 {name=C4 model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
T {same as C2} 420 560 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 360 320 3 0 {name=C3 model=cap_cmim w=22.31e-6 l=22.31e-6 m=1 spiceprefix=X}
T {same as C1} 200 140 0 0 0.2 0.2 {}

C {devices/ipin.sym} -640 600 0 0 {name=p6 lab=modeq}
N -640 600 -60 600 {lab=modeq}
C {devices/iopin.sym} -640 680 0 1 {name=p2 lab=vss}
N -640 680 180 680 {lab=vss}
