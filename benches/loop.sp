* loop: phase margin with the integrator network loading the opened loop

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vmodeq modeq 0 {vdd}
Vmodeqb modeqb 0 0

* static phases, charge transfer to start with
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1e p1e 0 0
Vp1eb p1eb 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp2e p2e 0 {vdd}
Vp2eb p2eb 0 0

Vvin vin_src 0 1.2
Rvin vin_src vin 1k
Vvref vref_src 0 0
Rvref vref_src vref 100
Vvcm vcm_src 0 1.2
Rvcm vcm_src vcm 100

xbias vdd 0 ibias modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn vbpx bias_dist
xota vdd 0 vcm vg oa modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn ota
xnet vdd 0 vin vref vcm vg out p1 p1b p1e p1eb p2 p2b p2e p2eb 0 vdd vbpx sc_network
* next stage
Cload out 0 2p

* DC path for the operating point: over 6 Gohm above 1 kHz, but plain 1 kohm at DC,
* because 10 Gohm alone leaves the Newton iteration without a solution
Rdc out dc 1k
Ldc dc vg 1meg

* probe between the op amp output (oa) and the network (out)
Vinj oa out DC 0 AC 1
Iinj 0 out DC 0 AC 0

.control
set num_threads=1
op
let supply = v(vdd)
set top = "$&supply"

foreach fast 1 0
  if $fast = 1
    alter vmodeq = $top
    alter vmodeqb = 0
  else
    alter vmodeq = 0
    alter vmodeqb = $top
  end
  set lower = 1000

  foreach transfer 1 0
    if $transfer = 1
      set name = pm_lp_transfer_deg
      if $fast = 1
        set name = pm_fast_transfer_deg
      end
      set on = $top
      set off = 0
    else
      set name = pm_lp_hold_deg
      if $fast = 1
        set name = pm_fast_hold_deg
      end
      set on = 0
      set off = $top
    end
    alter vp2 = $on
    alter vp2e = $on
    alter vp2b = $off
    alter vp2eb = $off
    alter vp1 = $off
    alter vp1e = $off
    alter vp1b = $on
    alter vp1eb = $on

    * out must sit at 1.2 V in this mode and phase
    op
    let vop = v(out)
    if abs(vop - 1.2) > 10m
      echo "error: out is $&vop V at the operating point, not 1.2 V"
      quit 1
    end

    * voltage injection, then current injection
    alter vinj ac = 1
    alter iinj ac = 0
    ac dec 40 1k 1g
    set vplot = $curplot
    alter vinj ac = 0
    alter iinj ac = 1
    ac dec 40 1k 1g

    * double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
    let tv = -{$vplot}.v(oa) / {$vplot}.v(out)
    let ti = -i(vinj) / (i(vinj) + 1)
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    meas ac fc when tdb=0 fall=1
    meas ac phc find tph at=fc
    let pm = 180 + phc
    set pm = "$&pm"
    echo "$name = $pm"
    if $pm < $lower
      set lower = $pm
    end
  end
  if $fast = 1
    echo "pm_fast_deg = $lower"
  else
    echo "pm_lp_deg = $lower"
  end
end
.endc
.end
