* out and vg of the two integrators through reset and its release
* out starts highoff above vdd - 0.25 V and lowoff above 0.25 V. Once reset begins, vg moves
* 20 mV away from its level before reset, and out ends the reset period settlehigh or
* settlelow from that earlier level. After the release out sits lefthigh or leftlow from vg.
Vdd vdd 0 {vdd}
Vvg_high xhigh.vg 0 PWL(0 1.203 {tstart + 10n} 1.203 {tstart + 100n} 1.223)
Vout_high out_high 0 PWL(0 {vdd - 0.25 + highoff} {tstart + 10n} {vdd - 0.25 + highoff}
+ {tstart + 200n} {1.203 + settlehigh} {treset + 10n} {1.203 + settlehigh}
+ {treset + 100n} {1.223 + lefthigh})
Vvg_low xlow.vg 0 PWL(0 1.196 {tstart + 10n} 1.196 {tstart + 100n} 1.216)
Vout_low out_low 0 PWL(0 {0.25 + lowoff} {tstart + 10n} {0.25 + lowoff}
+ {tstart + 200n} {1.196 + settlelow} {treset + 10n} {1.196 + settlelow}
+ {treset + 100n} {1.216 + leftlow})
