v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sc_integrator.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} 0 -140 0 0 {name=p1 lab=a_vdd}
C {devices/iopin.sym} 0 140 0 0 {name=p2 lab=a_vss}
C {devices/ipin.sym} -120 -100 0 0 {name=p3 lab=a_ibias}
C {devices/ipin.sym} -120 -75 0 0 {name=p4 lab=a_clk}
C {devices/ipin.sym} -120 -50 0 0 {name=p5 lab=a_mode}
C {devices/ipin.sym} -120 -25 0 0 {name=p6 lab=a_rst}
C {devices/ipin.sym} -120 0 0 0 {name=p7 lab=a_pd}
C {devices/ipin.sym} -120 35 0 0 {name=p8 lab=a_vcm}
C {devices/ipin.sym} -120 60 0 0 {name=p9 lab=a_vin}
C {devices/ipin.sym} -120 85 0 0 {name=p10 lab=a_vref}
C {devices/opin.sym} 120 0 0 0 {name=p11 lab=a_out}
