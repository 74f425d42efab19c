* phase stand-in: p2 and p2e follow the inverted clock through their own RC delays
.subckt phase_stub vdd vss clk p2 p2e
* The phases wait for the first clock high, so out holds 0.6 V until the step.
sarm vdd arm clk vss armed
carm arm vss 1p
rarm arm vss 1g
.model armed sw vt=2.8 vh=0 ron=1k roff=1t

* inverted clock, each phase delayed by its own RC
bclkb clkb vss V = (v(vdd) - v(clk)) * (v(arm) > v(vdd) / 2 ? 1 : 0)
rp2 clkb p2 {rp2}
cp2 p2 vss 1p
rp2e clkb p2e {rp2e}
cp2e p2e vss 1p

* mode latch, only set by the deck's .ic
csl sl vss 10f
rsl sl vss 1g
.ends phase_stub
