* openloop: DC gain of the op amp with inp at 1.2 V, out set by a bench source

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vmodeq modeq 0 {vdd}
Vmodeqb modeqb 0 0

xbias vdd 0 ibias modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn vbpx bias_dist
xota vdd 0 inp inn out modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn ota
* next stage
Cload out 0 2p

* inp stays at 1.2 V. Vset shifts the DC feedback so that out sits at 1.2 V + Vset,
* and Rfb with Cfb opens the loop at the test frequency.
Vinp inp 0 DC 1.2 AC 1
Vset out fb 0
Rfb fb inn 1g
Cfb inn 0 1
.nodeset v(inn)=1.2 v(fb)=1.2

.control
set num_threads=1
op
let supply = v(vdd)
set top = "$&supply"
let last = supply - 0.25 + 1m
set last = "$&last"

foreach fast 1 0
  if $fast = 1
    set mode = fast
    set a0name = a0_fast_db
    set aminname = amin_fast_db
    alter vmodeq = $top
    alter vmodeqb = 0
  else
    set mode = lp
    set a0name = a0_lp_db
    set aminname = amin_lp_db
    alter vmodeq = 0
    alter vmodeqb = $top
  end

  * gain at out = 1.2 V
  alter vset = 0
  ac lin 1 0.1 0.1
  let gain = vdb(out)
  let a0 = real(gain)
  echo "$a0name = $&a0"

  * least gain from 0.25 V to vdd - 0.25 V
  set target = 0.25
  set amin = 1000
  while $target < $last
    alter vset = $target - 1.2

    * out is checked at the ends of the swing only, because the ac's own operating
    * point costs as much again and the DC loop sets every point between them
    let edge = 0
    if $target < 0.3
      let edge = 1
    end
    if $target + 0.1 > $last
      let edge = 1
    end
    if edge = 1
      op
      let reached = v(out)
      set reached = "$&reached"
      if abs(reached - $target) > 20m
        echo "error: out is $&reached V, not $target V, at the operating point"
        quit 1
      end
    end
    ac lin 1 0.1 0.1
    let gain = vdb(out)
    let a = real(gain)
    echo "$mode out $target V: $&a dB"
    if a < $amin
      set amin = "$&a"
    end
    let next = $target + 0.1
    set target = "$&next"
  end
  echo "$aminname = $amin"
end
.endc
.end
