* bias_currents: each bias line of bias_dist against the 5 uA reference, in each mode

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vmodeq modeq 0 {vdd}
Vmodeqb modeqb 0 0

xdut vdd 0 ibias modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn vbpx bias_dist

* loads as in the ota, each drain through its own ammeter at the level it sees there
* tail, 20 units of vbp, into both input halves at the 1.2 V common mode
XMtail tail vbp vdd vdd sg13_hv_pmos w=80u l=1u ng=20 m=1
XMpair dpair cm tail vdd sg13_hv_pmos w=72u l=0.7u ng=8 m=1
Vcm cm 0 1.2
Vtail dpair 0 0.3

* one sink, 32 units of vbn, at the fold node
XMsink dsink vbn 0 0 sg13_hv_nmos w=128u l=6u ng=32 m=1
Vsink dsink 0 0.3

* four sink units under one NMOS cascode finger, drain at the gn level
XMnsink nfold vbn 0 0 sg13_hv_nmos w=16u l=6u ng=4 m=1
XMncas dncas vbnc nfold 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
Vncas dncas 0 0.7

* four tail units under one PMOS cascode finger, drain at the gp level, 0.8 V under vdd
XMptop ptop vbp vdd vdd sg13_hv_pmos w=16u l=1u ng=4 m=1
XMpcas dpcas vbpc ptop vdd sg13_hv_pmos w=8u l=1u ng=1 m=1
Vpcas dpcas vgp 0
Vgp vgp 0 {vdd - 0.8}

* the class-AB lines copy their replicas: five floating fingers on five output fingers, with the
* floating drain held at its own gate as in the replica, so that the ota's VDS stays out of this figure
XMpout pout pout vdd vdd sg13_hv_pmos w=24u l=0.6u ng=5 m=1
XMpflt dpflt vabp pout vdd sg13_hv_pmos w=20u l=1u ng=5 m=1
Eabp abp_level 0 vabp 0 1
Vabp dpflt abp_level 0

XMnout nout nout 0 0 sg13_hv_nmos w=8u l=0.6u ng=5 m=1
XMnflt dnflt vabn nout 0 sg13_hv_nmos w=10u l=1u ng=5 m=1
Eabn abn_level 0 vabn 0 1
Vabn dnflt abn_level 0

.control
set num_threads=1
op
let supply = v(vdd)
set top = "$&supply"

foreach fast 1 0
  if $fast = 1
    set name = err_fast_pct
    set units = 5
    alter vmodeq = $top
    alter vmodeqb = 0
  else
    set name = err_lp_pct
    set units = 35
    alter vmodeq = 0
    alter vmodeqb = $top
  end
  op

  * each current over its number of vbn diode units, the reference shared by 5 or 35 of them
  let unit = 5u / $units
  let ratio_tail = abs(i(vtail)) / (20 * unit)
  let ratio_sink = abs(i(vsink)) / (32 * unit)
  let ratio_ncas = abs(i(vncas)) / (4 * unit)
  let ratio_pcas = abs(i(vpcas)) / (4 * unit)
  let ratio_abp = abs(i(vabp)) / (10 * unit)
  let ratio_abn = abs(i(vabn)) / (10 * unit)
  echo "ratios in $name: tail $&ratio_tail sink $&ratio_sink ncas $&ratio_ncas pcas $&ratio_pcas vabp $&ratio_abp vabn $&ratio_abn"

  let worst = 0
  foreach ratio ratio_tail ratio_sink ratio_ncas ratio_pcas ratio_abp ratio_abn
    let err = 100 * abs($ratio - 1)
    if err > worst
      let worst = err
    end
  end
  echo "$name = $&worst"
end
.endc
.end
