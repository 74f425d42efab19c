v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dist: 5 uA reference in, one vbn diode, then NMOS and PMOS mirrors out to the op amp's bias lines.
Unit currents are fast / low-power mode at tt. Low power adds M3 to the vbn diode, so every mirror drops to 1/7.} 100 -620 0 0 0.35 0.35 {}
T {In power-down: ibias at vdd (M22), ref and vbpx float, vbn, vbnc and vabn at vss, vbp, vbpc and vabp at vdd.
Every mirror and diode is then off.} 100 780 0 0 0.3 0.3 {}
T {power-down} 100 460 0 0 0.4 0.4 {}
T {reference and vbn diode} 100 -520 0 0 0.4 0.4 {}
T {vbn mirrors and their PMOS diodes} 860 -520 0 0 0.4 0.4 {}
T {vbp mirrors and their NMOS diodes} 2860 -520 0 0 0.4 0.4 {}

C {devices/iopin.sym} 100 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 540 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -100 160 0 0 {name=p4 lab=modeq}
C {devices/ipin.sym} -100 200 0 0 {name=p5 lab=modeqb}
C {devices/ipin.sym} -100 600 0 0 {name=p6 lab=off}
C {devices/ipin.sym} -100 640 0 0 {name=p7 lab=offb}
C {devices/opin.sym} 960 0 0 0 {name=p8 lab=vbp}
C {devices/opin.sym} 1360 0 0 0 {name=p9 lab=vbpc}
C {devices/opin.sym} 300 0 0 0 {name=p10 lab=vbn}
C {devices/opin.sym} 2960 0 0 0 {name=p11 lab=vbnc}
C {devices/opin.sym} 2160 0 0 0 {name=p12 lab=vabp}
C {devices/opin.sym} 3760 0 0 0 {name=p13 lab=vabn}
C {devices/opin.sym} 2560 0 0 0 {name=p14 lab=vbpx}

N 100 -400 3800 -400 {lab=vdd}
N 100 400 3800 400 {lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=M1 l=6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 160 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 220 40 0 1 {name=l2 lab=ref}
N 220 40 220 100 {lab=ref}
N 220 100 220 130 {lab=ref}
N 180 100 220 100 {lab=ref}
N 180 160 180 100 {lab=ref}
T {diode on top of M2:
the reference gets
its own node} 60 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M2 l=6u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 300 0 1 {name=l3 lab=vss}
N 220 190 220 240 {lab=vbn}
N 220 240 220 270 {lab=vbn}
N 180 240 220 240 {lab=vbn}
N 180 300 180 240 {lab=vbn}
N 220 240 300 240 {lab=vbn}
N 300 100 300 240 {lab=vbn}
N 300 0 300 100 {lab=vbn}
N 220 330 220 400 {lab=vss}
T {vbn diode: 5 units of 4/6,
1 uA each in fast mode} 60 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 160 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 160 0 0 {name=l4 lab=modeqb}
C {devices/lab_pin.sym} 520 160 0 1 {name=l5 lab=vss}
N 520 130 520 100 {lab=vbn}
N 520 100 300 100 {lab=vbn}
T {low-power switch,
under 10 mV drop
at 4.3 uA} 560 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=M3 l=3u w=72.9u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 300 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 520 230 0 1 {name=l7 lab=refx}
N 520 190 520 230 {lab=refx}
N 520 230 520 270 {lab=refx}
N 520 330 520 400 {lab=vss}
T {joins the diode in low power:
every mirror drops to 1/7.
Only its ratio to M2 counts, so
3 um length; width sets the low-power
error even at ff_cold and ss_cold} 560 230 0 0 0.2 0.2 {}

N 180 300 180 360 {lab=vbn}
N 180 360 480 360 {lab=vbn}
N 480 300 480 360 {lab=vbn}
N 480 360 880 360 {lab=vbn}
N 880 300 880 360 {lab=vbn}
N 880 360 1280 360 {lab=vbn}
N 1280 300 1280 360 {lab=vbn}
N 1280 360 2080 360 {lab=vbn}
N 2080 300 2080 360 {lab=vbn}
N 2080 360 2480 360 {lab=vbn}
N 2480 300 2480 360 {lab=vbn}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M5 l=6u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 300 0 1 {name=l8 lab=vss}
N 920 330 920 400 {lab=vss}
T {3 units: 3.1 / 0.45 uA
into the vbp diode} 960 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=M6 l=1u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l9 lab=vdd}
N 920 -330 920 -400 {lab=vdd}
N 880 -300 880 -240 {lab=vbp}
N 880 -240 920 -240 {lab=vbp}
N 920 -270 920 -240 {lab=vbp}
N 920 -240 920 0 {lab=vbp}
N 920 0 920 270 {lab=vbp}
N 920 0 960 0 {lab=vbp}
T {vbp diode: 3 units of 4/1,
the tail has 20} 960 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=M7 l=6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l10 lab=vss}
N 1320 330 1320 400 {lab=vss}
T {1 unit of vbn feeds
the vbpc diode} 1360 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=M8 l=12u w=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l11 lab=vdd}
N 1320 -330 1320 -400 {lab=vdd}
N 1280 -300 1280 -240 {lab=vbpc}
N 1280 -240 1320 -240 {lab=vbpc}
N 1320 -270 1320 -240 {lab=vbpc}
N 1320 -240 1320 -100 {lab=vbpc}
N 1320 -100 1320 0 {lab=vbpc}
N 1320 0 1320 270 {lab=vbpc}
N 1320 0 1360 0 {lab=vbpc}
T {long diode: top sources keep
0.12 V over VDS,sat at every corner} 1360 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=M17 l=12u w=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l12 lab=vdd}
N 1720 -330 1720 -400 {lab=vdd}
N 1320 -240 1680 -240 {lab=vbpc}
N 1680 -240 1680 -300 {lab=vbpc}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l13 lab=bpcx}
N 1720 -270 1720 -230 {lab=bpcx}
N 1720 -230 1720 -190 {lab=bpcx}
T {joins M8 in fast mode,
so vbpc moves less
between modes} 1760 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -160 0 0 {name=M18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l14 lab=modeqb}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l15 lab=vdd}
N 1720 -130 1720 -100 {lab=vbpc}
N 1720 -100 1320 -100 {lab=vbpc}
T {fast-mode switch
for M17} 1760 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=M16 l=6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l16 lab=vss}
N 2120 330 2120 400 {lab=vss}
T {2 units of vbn: 2 / 0.29 uA
out of the vabp stack} 2160 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=M14 l=0.6u w=4.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l17 lab=vdd}
N 2120 -330 2120 -400 {lab=vdd}
N 2080 -300 2080 -240 {lab=sp}
N 2080 -240 2120 -240 {lab=sp}
N 2120 -270 2120 -240 {lab=sp}
N 2120 -240 2120 -190 {lab=sp}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l18 lab=sp}
T {one finger of the output PMOS (10):
Iq about 10 x 2.1 uA} 2160 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -160 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -160 0 1 {name=l19 lab=vdd}
N 2080 -160 2080 -100 {lab=vabp}
N 2080 -100 2120 -100 {lab=vabp}
N 2120 -130 2120 -100 {lab=vabp}
N 2120 -100 2120 0 {lab=vabp}
N 2120 0 2120 270 {lab=vabp}
N 2120 0 2160 0 {lab=vabp}
T {one finger of the floating
PMOS (5 in ab_output)} 2160 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=M29 l=6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l20 lab=vss}
N 2520 330 2520 400 {lab=vss}
T {one unit of vbn into
a copy of the vbp diode} 2560 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=M30 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l21 lab=vdd}
N 2520 -330 2520 -400 {lab=vdd}
N 2480 -300 2480 -240 {lab=vbpx}
N 2480 -240 2520 -240 {lab=vbpx}
N 2520 -270 2520 -240 {lab=vbpx}
N 2520 -240 2520 0 {lab=vbpx}
N 2520 0 2520 270 {lab=vbpx}
N 2520 0 2560 0 {lab=vbpx}
T {vbpx: moves like vbp between modes,
about 1.5 times the tail node,
for the charge return on vg} 2560 -290 0 0 0.2 0.2 {}

N 880 -300 880 -360 {lab=vbp}
N 880 -360 2880 -360 {lab=vbp}
N 2880 -300 2880 -360 {lab=vbp}
N 2880 -360 3680 -360 {lab=vbp}
N 3680 -300 3680 -360 {lab=vbp}

C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -300 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l22 lab=vdd}
N 2920 -330 2920 -400 {lab=vdd}
T {1 unit of vbp feeds
the vbnc diode} 2960 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2900 300 0 0 {name=M10 l=20u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l23 lab=vss}
N 2920 330 2920 400 {lab=vss}
N 2920 -270 2920 0 {lab=vbnc}
N 2920 0 2920 100 {lab=vbnc}
N 2920 100 2920 240 {lab=vbnc}
N 2920 240 2920 270 {lab=vbnc}
N 2880 300 2880 240 {lab=vbnc}
N 2880 240 2920 240 {lab=vbnc}
N 2920 0 2960 0 {lab=vbnc}
T {long diode: fold nodes 0.27 to 0.34 V,
sinks keep 0.1 V over VDS,sat,
cascodes 0.05 V at ff_hot} 2960 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=M19 l=20u w=1.05u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l24 lab=vss}
N 3320 330 3320 400 {lab=vss}
N 2920 240 3280 240 {lab=vbnc}
N 3280 240 3280 300 {lab=vbnc}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l25 lab=bncx}
N 3320 190 3320 230 {lab=bncx}
N 3320 230 3320 270 {lab=bncx}
T {joins M10 in fast mode,
so vbnc moves less
between modes} 3360 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3300 160 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 160 0 0 {name=l26 lab=modeq}
C {devices/lab_pin.sym} 3320 160 0 1 {name=l27 lab=vss}
N 3320 130 3320 100 {lab=vbnc}
N 3320 100 2920 100 {lab=vbnc}
T {fast-mode switch
for M19} 3360 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -300 0 0 {name=M11 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l28 lab=vdd}
N 3720 -330 3720 -400 {lab=vdd}
N 3720 -270 3720 0 {lab=vabn}
N 3720 0 3720 100 {lab=vabn}
N 3720 100 3720 130 {lab=vabn}
N 3720 0 3760 0 {lab=vabn}
T {2 units of vbp: 2.1 / 0.3 uA
into the vabn stack} 3760 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3700 160 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 160 0 1 {name=l29 lab=vss}
N 3680 160 3680 100 {lab=vabn}
N 3680 100 3720 100 {lab=vabn}
T {one finger of the floating
NMOS (5 in ab_output)} 3760 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3700 300 0 0 {name=M13 l=0.6u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 300 0 1 {name=l30 lab=vss}
N 3720 330 3720 400 {lab=vss}
N 3720 190 3720 240 {lab=sn}
N 3720 240 3720 270 {lab=sn}
N 3680 300 3680 240 {lab=sn}
N 3680 240 3720 240 {lab=sn}
C {devices/lab_pin.sym} 3680 240 0 0 {name=l31 lab=sn}
T {one finger of the output NMOS (10):
Iq about 10 x 2.1 uA} 3760 280 0 0 0.2 0.2 {}

N 100 540 220 540 {lab=ibias}
N 220 540 220 570 {lab=ibias}
N 220 540 360 540 {lab=ibias}
N 360 540 360 660 {lab=ibias}
N 360 660 520 660 {lab=ibias}
N 520 630 520 660 {lab=ibias}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M21 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l32 lab=off}
C {devices/lab_pin.sym} 220 600 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 220 680 0 1 {name=l34 lab=ref}
N 220 630 220 680 {lab=ref}
T {opens the reference path
in power-down, under 20 mV
drop at 5 uA} 60 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=M22 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l35 lab=offb}
C {devices/lab_pin.sym} 520 600 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 520 570 0 1 {name=l37 lab=vdd}
T {pin to vdd in power-down, so the
bench current returns to vdd:
under 0.1 V at 5 uA} 400 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M23 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 880 600 0 0 {name=l39 lab=off}
C {devices/lab_pin.sym} 920 630 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l41 lab=vss}
T {vbn to vss:
sinks and mirrors off} 840 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=M24 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l42 lab=vbnc}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l43 lab=off}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l45 lab=vss}
T {NMOS cascodes off} 1240 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1700 600 0 0 {name=M25 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l46 lab=vabn}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l47 lab=off}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l49 lab=vss}
T {floating NMOS off} 1640 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=M26 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l51 lab=offb}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l53 lab=vdd}
T {vbp to vdd: tail
and vbp mirrors off} 2040 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2500 600 0 0 {name=M27 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l55 lab=offb}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l56 lab=vbpc}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l57 lab=vdd}
T {PMOS cascodes off} 2440 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2900 600 0 0 {name=M28 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 570 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l59 lab=offb}
C {devices/lab_pin.sym} 2920 630 0 1 {name=l60 lab=vabp}
C {devices/lab_pin.sym} 2920 600 0 1 {name=l61 lab=vdd}
T {floating PMOS off} 2840 700 0 0 0.2 0.2 {}
