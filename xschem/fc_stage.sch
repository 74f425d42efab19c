v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fc_stage: PMOS input pair folded into NMOS cascodes. Currents are fast / low-power mode at tt.} -440 -560 0 0 0.35 0.35 {}
T {In power-down, vbp and vbpc are at vdd and vbn and vbnc at vss, so the tail, sinks and cascodes are off.
The fold nodes, hp and hn float.} -440 360 0 0 0.3 0.3 {}

C {devices/iopin.sym} -160 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 300 0 1 {name=p2 lab=vss}
N -160 -440 900 -440 {lab=vdd}
N -160 300 900 300 {lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 440 -340 0 0 {name=M1 l=1u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -340 0 1 {name=l1 lab=vdd}
C {devices/ipin.sym} 360 -340 0 0 {name=p9 lab=vbp}
N 360 -340 420 -340 {lab=vbp}
N 460 -440 460 -370 {lab=vdd}
N 460 -310 460 -250 {}
N 340 -250 460 -250 {}
N 460 -250 580 -250 {}
C {devices/lab_wire.sym} 420 -250 0 0 {name=l16 lab=tail}
N 340 -250 340 -210 {}
N 580 -250 580 -210 {}
T {tail, 20 units of vbp:
20.5 / 3.0 uA, no cascode} 540 -380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 320 -180 0 0 {name=M3 l=0.7u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l2 lab=vdd}
C {devices/ipin.sym} 240 -180 0 0 {name=p4 lab=inn}
N 240 -180 300 -180 {lab=inn}
N 340 -150 340 120 {lab=fh}
C {devices/opin.sym} 340 120 0 0 {name=p14 lab=fh}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 -180 0 1 {name=M2 l=0.7u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l3 lab=vdd}
C {devices/ipin.sym} 680 -180 0 1 {name=p3 lab=inp}
N 620 -180 680 -180 {lab=inp}
N 580 -150 580 120 {lab=fg}
C {devices/opin.sym} 580 120 0 1 {name=p13 lab=fg}
T {input pair 36/0.7, 4 fingers each.
L is past the Vt roll-off for
offset, and 25 um2 of gate (as
50/0.5 had) keeps the mode step.
Common centroid, bodies on vdd.} 370 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M10 l=6u w=128u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {devices/ipin.sym} -80 200 0 0 {name=p11 lab=vbn}
N -80 200 -20 200 {lab=vbn}
N 20 230 20 300 {lab=vss}
T {sink, 32 units of vbn: 31.6 / 4.5 uA.
At 1.5 times the tail no branch cuts
off while the pair slews. L of 6 um
for offset.} -440 170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 920 200 0 1 {name=M11 l=6u w=128u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 200 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 940 200 0 1 {name=l6 lab=vbn}
N 900 230 900 300 {lab=vss}
T {sink, matched to M10} 1060 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=M8 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 40 0 1 {name=l7 lab=vss}
C {devices/ipin.sym} -80 40 0 0 {name=p12 lab=vbnc}
N -80 40 -20 40 {lab=vbnc}
N 20 70 20 120 {lab=fh}
N 20 120 20 170 {lab=fh}
N 20 120 340 120 {lab=fh}
C {devices/opin.sym} 20 -40 0 0 {name=p8 lab=hn}
N 20 -40 20 10 {lab=hn}
T {cascode 60/1, gm/Id 16.5 at 21 uA:
small VDS,sat under gn at ff_hot} -440 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 920 40 0 1 {name=M9 l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 40 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 940 40 0 1 {name=l9 lab=vbnc}
N 900 70 900 120 {lab=fg}
N 900 120 900 170 {lab=fg}
N 580 120 900 120 {lab=fg}
C {devices/opin.sym} 900 -40 0 0 {name=p6 lab=gn}
N 900 -40 900 10 {lab=gn}
T {cascode, matched to M8} 1060 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=M6 l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l11 lab=vbpc}
N 20 -190 20 -120 {lab=hp}
N 20 -120 20 -100 {lab=hp}
C {devices/opin.sym} 20 -100 0 0 {name=p7 lab=hp}
T {hp and hn meet through
the twin floating pair
in ab_output} 80 -90 0 0 0.2 0.2 {}
T {cascode 64/1, gm/Id 11 at 21 uA:
small VDS,sat leaves gp headroom
at ff_hot} -440 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 920 -220 0 1 {name=M7 l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l12 lab=vdd}
C {devices/ipin.sym} 1000 -220 0 1 {name=p10 lab=vbpc}
N 940 -220 1000 -220 {lab=vbpc}
N 900 -190 900 -100 {lab=gp}
C {devices/opin.sym} 900 -100 0 0 {name=p5 lab=gp}
T {gp and gn meet through
the class-AB pair
in ab_output} 960 -90 0 0 0.2 0.2 {}
T {cascode, matched to M6} 1080 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=M4 l=3u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l13 lab=vdd}
N 20 -440 20 -370 {lab=vdd}
N 20 -310 20 -250 {}
C {devices/lab_wire.sym} 20 -280 0 0 {name=l17 lab=th}
N -20 -340 -100 -340 {lab=hp}
N -100 -340 -100 -120 {lab=hp}
N -100 -120 20 -120 {lab=hp}
T {top source 96/3, gm/Id 8.2.
It carries the tail, and 288 um2
of gate keep the offset down.} -440 -370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 920 -340 0 1 {name=M5 l=3u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -340 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 940 -340 0 1 {name=l15 lab=hp}
N 900 -440 900 -370 {lab=vdd}
N 900 -310 900 -250 {}
C {devices/lab_wire.sym} 900 -280 0 0 {name=l18 lab=tg}
T {top source, mirror of M4} 1060 -350 0 0 0.2 0.2 {}
