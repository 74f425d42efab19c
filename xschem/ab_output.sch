v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ab_output: class-AB output stage, its quiescent current set by floating pairs between gp and gn} -440 -460 0 0 0.35 0.35 {}
T {In power-down, M7 pulls gp to vdd and M8 pulls gn to vss, so both output devices are off and out floats.
The floating pairs between them are off too, with vabp at vdd and vabn at vss.} -440 360 0 0 0.3 0.3 {}

C {devices/iopin.sym} -440 -60 0 1 {name=p5 lab=hp}
C {devices/iopin.sym} -440 60 0 1 {name=p6 lab=hn}
N -440 -60 -100 -60 {lab=hp}
N -440 60 -100 60 {lab=hn}

C {sg13g2_pr/sg13_hv_pmos.sym} -360 0 0 0 {name=M5 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -340 0 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -380 0 0 0 {name=l2 lab=vabp}
N -340 -60 -340 -30 {lab=hp}
N -340 30 -340 60 {lab=hn}
T {twin of M3, so the hp/hn
branch matches gp/gn} -440 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -120 0 0 0 {name=M6 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -140 0 0 0 {name=l4 lab=vabn}
N -100 -60 -100 -30 {lab=hp}
N -100 30 -100 60 {lab=hn}
T {twin of M4, for
the same reason} -200 -140 0 0 0.2 0.2 {}

C {devices/ipin.sym} 120 -60 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} 120 60 0 0 {name=p4 lab=gn}
N 120 -60 700 -60 {lab=gp}
N 120 60 700 60 {lab=gn}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M3 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l5 lab=vdd}
C {devices/ipin.sym} 120 0 0 0 {name=p8 lab=vabp}
N 120 0 180 0 {lab=vabp}
N 220 -60 220 -30 {lab=gp}
N 220 30 220 60 {lab=gn}
T {floating PMOS, 5 fingers of
the bias replica: about
10.7 uA, half the branch} 100 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M4 l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 1 {name=l6 lab=vss}
C {devices/ipin.sym} 340 0 0 0 {name=p9 lab=vabn}
N 340 0 400 0 {lab=vabn}
N 440 -60 440 -30 {lab=gp}
N 440 30 440 60 {lab=gn}
T {floating NMOS, 5 fingers of
the bias replica: about
10.7 uA, half the branch} 310 90 0 0 0.2 0.2 {}

C {devices/iopin.sym} 480 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 480 300 0 1 {name=p2 lab=vss}
N 480 -300 780 -300 {lab=vdd}
N 480 300 780 300 {lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 760 -180 0 0 {name=M1 l=0.6u w=48u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l7 lab=vdd}
N 700 -60 700 -180 {lab=gp}
N 700 -180 740 -180 {lab=gp}
N 780 -300 780 -210 {lab=vdd}
N 780 -150 780 0 {lab=out}
N 780 0 780 150 {lab=out}
N 780 0 860 0 {lab=out}
C {devices/opin.sym} 860 0 0 0 {name=p7 lab=out}
T {output PMOS 48/0.6: gm/Id 11.9
at 23 uA, VDS,sat 0.145 V} 880 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 760 180 0 0 {name=M2 l=0.6u w=16u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 180 0 1 {name=l8 lab=vss}
N 700 60 700 180 {lab=gn}
N 700 180 740 180 {lab=gn}
N 780 210 780 300 {lab=vss}
T {output NMOS 16/0.6: gm/Id 14.8
at 23 uA, VDS,sat 0.14 V} 880 160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 560 -180 0 0 {name=M7 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l9 lab=vdd}
C {devices/ipin.sym} 480 -180 0 0 {name=p11 lab=offb}
N 480 -180 540 -180 {lab=offb}
N 580 -300 580 -210 {lab=vdd}
N 580 -150 580 -60 {lab=gp}
T {pulls gp to vdd in power-down:
output PMOS off, out floats} 420 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 560 180 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 180 0 1 {name=l10 lab=vss}
C {devices/ipin.sym} 480 180 0 0 {name=p10 lab=off}
N 480 180 540 180 {lab=off}
N 580 60 580 150 {lab=gn}
N 580 210 580 300 {lab=vss}
T {pulls gn to vss in power-down:
output NMOS off} 420 230 0 0 0.2 0.2 {}
