* model_network: Cs, Cint, switch resistance, virtual-ground parasitics, load and Miller capacitors as built

.include model_setup.spice

* supply
Vdd vdd 0 {vdd}

* static phases, charge transfer
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1e p1e 0 0
Vp1eb p1eb 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp2e p2e 0 {vdd}
Vp2eb p2eb 0 0

* sources as in the settle benches
Vvin vin_src 0 2.4
Rvin vin_src vin 1k
Vvref vref_src 0 0
Rvref vref_src vref 100
Vvcm vcm_src 0 1.2
Rvcm vcm_src vcm 100

xnet vdd 0 vin vref vcm vg out p1 p1b p1e p1eb p2 p2b p2e p2eb 0 vdd vbpx sc_network
* next stage
Cload out 0 2p
* the charge-return bias line, an ac ground here
Vvbpx vbpx 0 1.8

* vg and out held at the virtual ground and mid-step levels, each driven in turn
Vvg vg 0 DC 1.2 AC 1
Vout out 0 DC 1.2 AC 0

* Miller capacitors of each mode
Vccf ccf 0 DC 0 AC 1
xccf ccf 0 miller_fast
Vccl ccl 0 DC 0 AC 1
xccl ccl 0 miller_lp

.control
set num_threads=1
ac lin 1 10meg 10meg
wrdata vg_driven i(vvg) i(vout) i(vvref) i(vccf) i(vccl)
alter vvg ac = 0
alter vout ac = 1
ac lin 1 10meg 10meg
wrdata out_driven i(vout)
.endc
.end
