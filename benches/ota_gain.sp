* ota_gain: DC gain of the op amp alone with out at 1.2 V, in each mode

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vmodeq modeq 0 {vdd}
Vmodeqb modeqb 0 0

* bias_dist is not a cell of signoff/ota.toml, so its schematic comes from the build in every run
.include $ROOT/build/bench/bias_dist.spice
xbias vdd 0 ibias modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn vbpx bias_dist
xota vdd 0 inp inn out modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn ota
* next stage
Cload out 0 2p

* inp stays at 1.2 V, and Rfb with Cfb holds out there at DC but opens the loop at the test frequency
Vinp inp 0 DC 1.2 AC 1
Rfb out inn 1g
Cfb inn 0 1
.nodeset v(inn)=1.2

.control
set num_threads=1
op
let supply = v(vdd)
set top = "$&supply"

foreach fast 1 0
  if $fast = 1
    set name = a0_fast_db
    alter vmodeq = $top
    alter vmodeqb = 0
  else
    set name = a0_lp_db
    alter vmodeq = 0
    alter vmodeqb = $top
  end

  * out must sit at 1.2 V in this mode
  op
  let vop = v(out)
  if abs(vop - 1.2) > 10m
    echo "error: out is $&vop V at the operating point, not 1.2 V"
    quit 1
  end

  ac lin 1 0.1 0.1
  let gain = vdb(out)
  let a0 = real(gain)
  echo "$name = $&a0"
end
.endc
.end
