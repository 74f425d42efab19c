* offset: op amp in unity feedback at 1.2 V, one mismatch sample a run

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vmodeq modeq 0 {vdd}
Vmodeqb modeqb 0 0

xbias vdd 0 ibias modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn vbpx bias_dist
xota vdd 0 inp out out modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn ota
* next stage
Cload out 0 2p

Vinp inp_src 0 1.2
Rinp inp_src inp 100

.control
set num_threads=1
op
let supply = v(vdd)
let vos = 1000 * (v(out) - v(inp))
echo "vos_fast_mv = $&vos"

alter vmodeq = 0
alter vmodeqb = $&supply
op
let vos = 1000 * (v(out) - v(inp))
echo "vos_lp_mv = $&vos"
.endc
.end
