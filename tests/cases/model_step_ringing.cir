* integrator stand-in: out rings toward 1.8 V through two gm-C stages once both phases are on
.subckt sc_integrator vdd vss ibias clk mode rst pd vcm vin vref out
rbias ibias vss 10k
xphase vdd vss clk p2 p2e phase_stub
cvg vg vss 100f
rvg vg vss 1g

* enable, 1 while both phases are above vdd/2
benable on vss V = (1 + tanh((v(p2) - v(vdd) / 2) / 10m)) * (1 + tanh((v(p2e) - v(vdd) / 2) / 10m)) / 4

* rw with cw sets the decay and gm the ring, with cout and the deck's own 2 pF on out
bw vss w I = {gm} * (1.8 - v(out)) * v(on)
cw w vss 1p
rw w vss {rw}
bout vss out I = {gm} * v(w) * v(on)
cout out vss 2p
rleak out vss 1t
.ends sc_integrator
