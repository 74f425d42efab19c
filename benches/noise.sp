* noise: input-referred noise of the op amp in fast mode, a .noise estimate

* KLU gives wrong .noise results here, so the Sparse solver is selected
.option sparse

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vmodeq modeq 0 {vdd}
Vmodeqb modeqb 0 0

xbias vdd 0 ibias modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn vbpx bias_dist
xota vdd 0 inp inn out modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn ota
* next stage
Cload out 0 2p

* out held at 1.2 V by a DC loop that is open at the analysis frequencies
Vinp inp 0 DC 1.2 AC 1
Rfb out inn 1g
Cfb inn 0 1

.control
set num_threads=1
noise v(out) vinp lin 1 10k 10k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_10k_nv = $&vn_nv"
.endc
.end
