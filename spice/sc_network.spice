* Sampling switches, Cs and Cint
.subckt sc_network vdd vss vin vref vcm vg out p1 p1b p1e p1eb p2 p2b p2e p2eb sr srb vbpx

* S1 vin to bottom plate, 12 units
xs1_1 vin bot p1 p1b vdd vss tgate
xs1_2 vin bot p1 p1b vdd vss tgate
xs1_3 vin bot p1 p1b vdd vss tgate
xs1_4 vin bot p1 p1b vdd vss tgate
xs1_5 vin bot p1 p1b vdd vss tgate
xs1_6 vin bot p1 p1b vdd vss tgate
xs1_7 vin bot p1 p1b vdd vss tgate
xs1_8 vin bot p1 p1b vdd vss tgate
xs1_9 vin bot p1 p1b vdd vss tgate
xs1_10 vin bot p1 p1b vdd vss tgate
xs1_11 vin bot p1 p1b vdd vss tgate
xs1_12 vin bot p1 p1b vdd vss tgate

* S3 vref to bottom plate, 12 units
xs3_1 vref bot p2 p2b vdd vss tgate
xs3_2 vref bot p2 p2b vdd vss tgate
xs3_3 vref bot p2 p2b vdd vss tgate
xs3_4 vref bot p2 p2b vdd vss tgate
xs3_5 vref bot p2 p2b vdd vss tgate
xs3_6 vref bot p2 p2b vdd vss tgate
xs3_7 vref bot p2 p2b vdd vss tgate
xs3_8 vref bot p2 p2b vdd vss tgate
xs3_9 vref bot p2 p2b vdd vss tgate
xs3_10 vref bot p2 p2b vdd vss tgate
xs3_11 vref bot p2 p2b vdd vss tgate
xs3_12 vref bot p2 p2b vdd vss tgate

* S2 top plate to vcm, 4 units
* S2 must hold the top plate inside the supply while S1 moves the bottom plate by
* 2.4 V. One unit let it reach vdd + 0.4 V at 2.7 V, where S4's PMOS (gate at vdd)
* conducts from the top side and leaves about 6 fC on Cint at 125 C.
xs2_1 vcm top p1e p1eb vdd vss tgate
xs2_2 vcm top p1e p1eb vdd vss tgate
xs2_3 vcm top p1e p1eb vdd vss tgate
xs2_4 vcm top p1e p1eb vdd vss tgate

* S4 top plate to vg, 12 units, with dummies on the vg side
* With six dummy units S4's opening left about 0.4 mV on Cint in every hold at
* ff_hot (hold_step 0.058 %); seven bring that corner to 0.038 %.
xs4_1 top vg p2e p2eb vdd vss tgate
xs4_2 top vg p2e p2eb vdd vss tgate
xs4_3 top vg p2e p2eb vdd vss tgate
xs4_4 top vg p2e p2eb vdd vss tgate
xs4_5 top vg p2e p2eb vdd vss tgate
xs4_6 top vg p2e p2eb vdd vss tgate
xs4_7 top vg p2e p2eb vdd vss tgate
xs4_8 top vg p2e p2eb vdd vss tgate
xs4_9 top vg p2e p2eb vdd vss tgate
xs4_10 top vg p2e p2eb vdd vss tgate
xs4_11 top vg p2e p2eb vdd vss tgate
xs4_12 top vg p2e p2eb vdd vss tgate
xs4d_1 vg vg p2eb p2e vdd vss tgate
xs4d_2 vg vg p2eb p2e vdd vss tgate
xs4d_3 vg vg p2eb p2e vdd vss tgate
xs4d_4 vg vg p2eb p2e vdd vss tgate
xs4d_5 vg vg p2eb p2e vdd vss tgate
xs4d_6 vg vg p2eb p2e vdd vss tgate
xs4d_7 vg vg p2eb p2e vdd vss tgate

* Sr across Cint, 3 units: 20 kohm at ss_cold over 0.25 V to vdd - 0.25 V. The
* release leaves at most 0.74 mV on Cint (ff_cold), inside the 2 mV of reset_err
xsr_1 vg out sr srb vdd vss tgate
xsr_2 vg out sr srb vdd vss tgate
xsr_3 vg out sr srb vdd vss tgate

* Sr's twin across Cs, one PMOS finger held off. The source-drain fringe of Sr across Cint
* left Cs/Cint 0.05 % low on the extraction, and the twin's own fringe across Cs restores it
* to -0.01 %.
xst top vdd bot vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* Cs one unit, Cint two units, top plates (PLUS) towards vg
xcs top bot cap_cmim w=25.76u l=25.76u
xcint_1 vg out cap_cmim w=25.76u l=25.76u
xcint_2 vg out cap_cmim w=25.76u l=25.76u

* mode-change charge return
* At a mode change the input pair's gate charge follows the tail node onto Cint
* (about 3 fC). vbpx moves the other way by about 1.5 times the tail, so 24 fF
* from vg to it returns the charge. A copy of the vbp diode keeps the transfer's
* swing on vg away from the tail.
xcomp vg vbpx cap_cmim w=3.95u l=3.95u

* one dummy unit at each end of the capacitor row, both plates on vss
xcd_1 vss vss cap_cmim w=25.76u l=25.76u
xcd_2 vss vss cap_cmim w=25.76u l=25.76u
.ends sc_network
