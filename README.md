# thrift-settle

thrift-settle is the first-stage switched-capacitor integrator of a multi-sensor readout chip, built on
IHP SG13G2 from sg13_hv MOS, cap_cmim and rppd. It runs from 2.7 to 3.6 V over -40 to 125 C and
settles to 0.1 % in every charge-transfer phase. The `mode` pin selects a fast mode (high, clock
1 MHz) or a low-power mode (low, clock 125 kHz). Cs is 1 pF, Cint is 2 pF, and the next stage loads
the output with 2 pF. In the specification's step, vin is sampled at 2.4 V against a 0 V reference,
and out moves from 0.6 V to 1.8 V with the virtual ground held at 1.2 V. The IP is one placeable
macro, `sc_integrator`, of 247.5 x 121.3 um (29,990 um2), with a LEF abstract and an xschem symbol.

The op amp is a PMOS-input folded cascode with a class-AB output stage and a Miller network that
switches with the mode. Each mode has its own Cc, chosen on the settling curve by a sweep (slew-aware
compensation, below), and its own rppd nulling resistor of about two times 1/gm of the output device in
each branch. Each folding sink carries 1.5 times the tail current, so neither cascode branch cuts off
while the pair slews, and the sinks and top sources have long channels for offset.

```
  clk ──► nonoverlap ──► p1 p1e p2 p2e and complements, modeq/modeqb (mode latched at p1)
                                  │
  vin ──S1 (p1)──┐                │            Cint 2 pF
                 ├── Cs 1 pF ──┬──S4 (p2e)── vg ──┬────||──────┐
  vref ─S3 (p2)──┘  bottom     │ top              │  ┌──────┐  │
                               └──S2 (p1e)── vcm  └─►│-     │  │
  vcm 1.2 V ─────────────────────────────────────────►│+ ota ├──┴── out ── 2 pF next stage
  ibias 5 uA ──► bias_dist ──► bias voltages ────────►│      │
                    ▲ modeq                           └──┬───┘
                    └──────────────── miller_net (Cc and Rz, switched by modeq)
```

## Results

Every figure below comes from one run of `signoff run signoff/sc_integrator.toml` (configuration
sc_integrator, kind models) at the five corners of the limits. Every bench that instantiates the
integrator simulates the drawn macro, sc_integrator, extracted whole by Magic through signoff with
capacitance only, so its straps between the cells are in every such row. The loop, offset, noise and
gain benches simulate the op amp, sc_network and bias_dist from their own extractions. `make
reduced` merges the parallel fingers of each extraction into one
device with `m` (`layout/merge_parallel.py`), only where the four nets and every size and junction
agree, so the circuit is the same and the benches run in about half the time. The bench that makes
each figure is named in the first column. Offset is the sigma of 30 fixed-seed mismatch samples at
tt, as the row asks. The kit draws a device's width and length errors once for each instance, not
scaled by `m`, so a merged device keeps the whole error of one finger, as a multi-finger device of
a schematic does, so the offset reads higher than on the unmerged extraction, where each finger
draws its own. With 30 samples a sigma is known to about 13 %.

| row (bench.figure) | limit | source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| function, worst step error (integrate.worst_err_pct) | at most 0.25 % | extracted macro | 0.026 | 0.063 | 0.036 | 0.074 | 0.059 |
| settle_fast, error at end of transfer (settle_fast.err_pct) | at most 0.1 % | extracted macro | 0.0009 | 0.0018 | 0.0006 | 0.0006 | 0.0016 |
| settle_lp, error at end of transfer (settle_lp.err_pct) | at most 0.1 % | extracted macro | 0.0000 | 0.0000 | 0.0000 | 0.0001 | 0.0000 |
| gain_fast (openloop.a0_fast_db) | at least 75 dB | extracted cells | 116.6 | 113.3 | 116.5 | 144.4 | 107.0 |
| gain_lp (openloop.a0_lp_db) | at least 75 dB | extracted cells | 126.0 | 118.4 | 122.4 | 105.8 | 114.9 |
| swing_fast, 0.25 V to vdd - 0.25 V (openloop.amin_fast_db) | at least 60 dB at ss_hot | extracted cells | | 104.8 | | | |
| swing_lp (openloop.amin_lp_db) | at least 60 dB at ss_hot | extracted cells | | 113.8 | | | |
| pm_fast, lower of transfer and hold (loop.pm_fast_deg) | at least 45 deg | extracted cells | 62.0 | 61.1 | 69.7 | 61.8 | 52.0 |
| pm_lp (loop.pm_lp_deg) | at least 45 deg | extracted cells | 62.1 | 59.9 | 68.1 | 63.4 | 52.7 |
| offset_fast (offset.vos_fast_mv, sigma) | at most 3 mV | extracted cells | 1.47 | | | | |
| offset_lp (offset.vos_lp_mv, sigma) | at most 3 mV | extracted cells | 1.36 | | | | |
| idd_fast (settle_fast.idd_ua) | at most 200 uA at tt | extracted macro | 106.9 | | | | |
| idd_lp (settle_lp.idd_ua) | at most 45 uA at tt | extracted macro | 19.9 | | | | |
| noise_fast, stretch (noise.vn_10k_nv, a .noise estimate) | at most 80 nV/rtHz | extracted cells | 56.0 | | | | |
| idd_fast_stretch (settle_fast.idd_ua) | at most 120 uA | extracted macro | 106.9 | | | | |
| model_fast, model against transistors on 0.1 % settling time (model.fast_err_pct) | at most 15 % at tt, ss_hot, ss_cold | model, extracted macro and cells | 2.35 | 1.55 | 0.69 | | |
| model_lp (model.lp_err_pct) | at most 15 % at tt, ss_hot, ss_cold | model, extracted macro and cells | 0.36 | 0.37 | 5.17 | | |

The rows below are our own, for reset, power-down and the specification's "0.1 % in every clock
phase" in the cases that the settle benches do not see. They come from the same run.

| row (bench.figure) | limit | source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| mode_step, first transfer after each mode change (integrate.mode_step_pct) | at most 0.1 % | extracted macro | 0.023 | 0.063 | 0.011 | 0.074 | 0.035 |
| hold_step, move through the hold after +1.2 V and -1.2 V transfers (integrate.hold_step_pct) | at most 0.05 % | extracted macro | 0.017 | 0.016 | 0.010 | 0.036 | 0.029 |
| reset_settle_fast, out after one period of reset against vg before it (reset_fast.settle_mv) | at most 1.2 mV | extracted macro | 0.003 | 0.012 | 0.002 | 0.001 | 0.022 |
| reset_settle_lp (reset_lp.settle_mv) | at most 1.2 mV | extracted macro | 0.001 | 0.007 | 0.001 | 0.006 | 0.008 |
| reset_err_fast, out - vg after the release (reset_fast.err_mv) | at most 2 mV | extracted macro | 0.421 | 0.011 | 0.055 | 0.758 | 0.040 |
| reset_err_lp (reset_lp.err_mv) | at most 2 mV | extracted macro | 0.468 | 0.134 | 0.093 | 0.812 | 0.221 |
| reset_err_mode, release asked on a mode-change edge, both ways (reset_mode.err_mv) | at most 2 mV | extracted macro | 0.468 | 0.133 | 0.094 | 0.812 | 0.221 |
| reset_err_samples, 30 mismatch samples (reset_sample.err_mv), largest | at most 2 mV each | extracted macro | 0.449 | | | | |
| idd_pd_tt, idd_pd, supply current in power-down, clock running (power_down.idd_pd_ua) | at most 0.1 uA at tt, 1 uA elsewhere | extracted macro | 0.0010 | 0.0042 | 0.0007 | 0.0007 | 0.0151 |
| pd_ibias_pin, ibias pin from vdd in power-down (power_down.ibias_drop_mv) | at most 100 mV | extracted macro | 11.0 | 19.1 | 14.5 | 7.2 | 12.6 |
| wake_err_fast, first two transfers after wake-up (wake_fast.err_pct) | at most 0.25 % | extracted macro | 0.028 | 0.022 | 0.018 | 0.041 | 0.045 |
| wake_err_lp (wake_lp.err_pct) | at most 0.25 % | extracted macro | 0.026 | 0.041 | 0.017 | 0.043 | 0.046 |

The datasheet (`doc/datasheet.rst`) gives every row as min, typ and max with its source, the pins
and the mode-change rule, settling against the transfer window, noise and area.

The same run printed these figures, which no row holds.

| figure (bench) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.1 % settling, fast (settle_fast.tsettle_ns) | 182 ns | 228 ns | 173 ns | 152 ns | 235 ns |
| 0.1 % settling, low power (settle_lp.tsettle_ns) | 892 ns | 1116 ns | 877 ns | 746 ns | 915 ns |
| next ring peak over the band, fast (settle_fast.ring_ratio) | 0.40 | 0.38 | 0.06 | 0.50 | 0.19 |
| next ring peak over the band, low power (settle_lp.ring_ratio) | 0.07 | 0.12 | 0.34 | 0.06 | 0.71 |
| largest fold-node move in the step, fast (settle_fast.fold_move_mv) | 126 mV | 114 mV | 131 mV | 130 mV | 110 mV |
| largest fold-node move in the step, low power (settle_lp.fold_move_mv) | 205 mV | 201 mV | 226 mV | 204 mV | 182 mV |
| step with vin = vref, injection and offset (integrate.inj_step_pct) | -0.013 % | 0.004 % | 0.005 % | -0.022 % | 0.018 % |
| phase margin in transfer / hold, fast (loop) | 66.6 / 62.0 | 66.7 / 61.1 | 73.3 / 69.7 | 66.1 / 61.8 | 58.7 / 52.0 |
| phase margin in transfer / hold, low power (loop) | 66.6 / 62.1 | 65.2 / 59.9 | 71.3 / 68.1 | 67.4 / 63.4 | 59.4 / 52.7 |
| 0.1 % settling from switch-on, model / transistors, fast (model) | 168.0 / 172.0 ns | 208.4 / 211.7 ns | 163.4 / 162.3 ns | | |
| 0.1 % settling from switch-on, model / transistors, low power (model) | 880.4 / 883.6 ns | 1104.2 / 1100.1 ns | 909.5 / 864.8 ns | | |

The drawn ota is signed off on its own by `signoff run signoff/ota.toml` (configuration ota, kind
analog), which ends SIGNOFF PASS: DRC in the kit's deck with no error, an LVS match, the extraction,
and its DC gain at out = 1.2 V from `benches/ota_gain.sp` (116.6 / 126.0 dB at tt, 113.3 / 118.4 dB at
ss_hot, 144.4 / 105.8 dB at ff_cold, fast / low power, against at least 75 dB). Its area
(`ota.area_um2`) is 11,669 um2, within the goal of 15,000 um2. The other cells' configurations
(sc_network, bias_dist and nonoverlap) end SIGNOFF PASS as well. Their rows, from their own
sign-off runs:

| configuration, row (bench.figure) | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sc_network, ratio_error, cycle gain Cs/Cint against 0.5 (cap_ratio.err_pct) | within 0.1 % | -0.018 | -0.017 | -0.017 | -0.020 | -0.020 |
| sc_network, ratio_sigma, 30 mismatch samples (cap_ratio.err_pct, sigma) | at most 0.1 % | 0.044 | | | | |
| bias_dist, bias_fast, worst bias current against its multiple of 5 uA (bias_currents.err_fast_pct) | at most 10 % | 3.88 | 2.12 | 2.12 | 5.58 | 2.97 |
| bias_dist, bias_lp (bias_currents.err_lp_pct) | at most 10 % | 4.96 | 2.99 | 7.07 | 7.61 | 4.66 |
| nonoverlap, phase_gap, least non-overlap (phase_gap.gap_ns) | at least 0.3 ns | 0.90 | 1.50 | 1.12 | 0.65 | 1.12 |
| nonoverlap, phase_lead, least lead of p1e and p2e (phase_gap.lead_ns) | at least 0.5 ns | 2.07 | 3.73 | 2.22 | 1.39 | 3.21 |

The cells' areas (`CELL.area_um2`) are sc_network 5,944 um2, bias_dist 2,186 um2 and nonoverlap
948 um2, each within the plan's budget (6,000, 2,500 and 1,500 um2).

Ten planted faults are caught in the sign-off runs. In the integrator's configuration,
`tests/faults/miller_c1_to_vss.patch` (C1 of the Miller network returned to vss instead of out, in
the schematic and in the drawing) fails row pm_lp. `tests/faults/sinks_low.patch` (the folding sinks
at 1.2 times the tail, 24 units instead of 32, in the schematic and in the drawing) fails row
model_fast, because a cascode branch is then nearly starved while the pair slews and the model's
small-signal parameters do not follow that. `tests/faults/wake_count_fast_tap.patch` (the fast-mode
input of the wake-count multiplexer wired to the low-power stage, on the sheet and in the layout, so
that reset is released two p1 edges after `pd` falls) fails row wake_err_fast.
`tests/faults/model_gm1_halved.patch` and `tests/faults/model_feedback_sign.patch` break the model
itself and fail its known-answer tests (`tests/test_model.py`). Each drawn cell's configuration
holds one more: `tests/faults/pair_finger_to_inp.patch` (one finger of the input pair's
common-centroid row drawn as the other device) fails lvs:ota, `tests/faults/cint_top_open.patch`
(vg's TopMetal1 line stopping short of the first Cint unit) fails lvs:sc_network,
`tests/faults/vbpc_unit_to_vbpx.patch` (one vbpc unit of the vbn mirror drawn as a vbpx unit) fails
lvs:bias_dist, and `tests/faults/nonoverlap_no_lead.patch` (the early phase-2 buffer fed from p2
instead of a2, on the sheet and in the layout, so that p2e lags p2) fails row phase_lead. The
macro's configuration holds `tests/faults/macro_phase_swap.patch` (the straps of p1e and p2e
swapped at nonoverlap's edge), which fails lvs:sc_integrator.

### Outside CI

These runs are made by hand, and what they write is committed. The mismatch and crossing runs
simulate the cells as the sign-off run does. Their committed records were made before
sc_network, bias_dist and nonoverlap were drawn, with those cells from their schematics, and were
not made again on the drawn cells. The Cc sweep ran on the schematic before the ota was drawn (see Slew-aware
compensation).

`make crossings` and `make mismatch` are plain `signoff sim` runs, and signoff judges their rows.
Each target writes a record that begins with the command that made it, followed by the lines that
signoff printed (as `#` comments) and the `spec/values.csv` of the run. The target fails when
signoff reports a missed row or a failed run, after the record is written. Note that `--corner`
replaces the corners of every row, so the rows that the specification sets at one corner only
(function_tt, swing_fast, swing_lp, idd_fast, idd_lp, idd_fast_stretch) are judged at the crossing
corners as well. There, their verdicts compare a figure with the limit and are not requirements.

| run | what it holds |
|---|---|
| `make mismatch` (`doc/mismatch.csv`) | offset over 300 fixed seeds at tt and ss_cold, both modes, as recorded by the target itself. The sigma is 1.68 mV (fast) and 1.71 mV (low power) at tt, and 1.65 and 1.69 mV at ss_cold. The earlier records of the schematic, 2.55 and 2.48 mV for the first circuit and 1.86 and 1.81 mV for the five-corner circuit at tt, were made by the script that the target replaced and are in the git history of the file. |
| `make crossings` (`doc/crossings.csv`) | settle_fast, settle_lp, loop, openloop and integrate at ss/bcs/-40 C/2.7 V, ff/wcs/-40 C/3.6 V and ss/wcs/125 C/3.6 V, as recorded by the target itself on the integrator with reset, power-down and the four-unit S2. Every row is met. The least phase margin there is 58.9 deg (low power, ss_cold_bcs), and mode_step reads 0.088 % at ss_hot_hv, the closest of these rows to its limit. |
| `make sweep-cc` (`doc/sweep_cc_*.csv`, `.png`) | the Cc sweep below, on the schematic, with the model at tt |
| `make model-plots` (`doc/model_*.png`, `tests/cases/model_params_tt.json`) | the model bench at tt, ss_hot and ss_cold through `signoff sim`, the datasheet's plots of it, and the tt parameters that `tests/test_model.py` holds the chosen Cc to |

## Running it

```
make sim     # the integrator at tt: integrate, settle_fast and settle_lp, with their figures
make test    # the netlists, the layout, the merged extractions, the LU.b measurement and the known-answer tests
```

Both need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, KLayout with its
Python module, GNU make, patch and Python 3.11 or later with NumPy and SciPy. The sign-off tool `signoff` must be
installed as well, because the project's sign-off is `signoff run` on each configuration in
`signoff/`, which `.ci/run` calls after `make test` before it prints `signoff/pending`, and
`make test` calls `signoff extract` for the merged extractions. Only a run whose last line is
SIGNOFF PASS is signed off. `.ci/run` starts the six runs at once and prints each one's log when it
ends. A whole `.ci/run` on a clean clone took 20 minutes on 8 cores. The integrator's run is the
longest, with 15 minutes for its rows at five corners on the macro's extraction and 4 for its five
faults. The cells' own runs finish within the first
minutes.
`make sweep-cc` repeats the Cc sweep (about 30 minutes with 6 workers) and needs matplotlib, as does
`make model-plots` (about 5 minutes).
`make crossings` takes about 20 minutes on 2 cores. `make mismatch` runs 600 samples at about
3 s each on 2 cores (timed over 40), so about half an hour. Both take these variables on the
command line:

| variable | `make crossings` | `make mismatch` |
|---|---|---|
| `CORNERS` | ss_cold_bcs,ff_cold_wcs,ss_hot_hv | tt,ss_cold |
| `BENCHES` | settle_fast settle_lp loop openloop integrate | |
| `SAMPLES` | | 300 |
| `JOBS` (cores) | 2 | 2 |

A narrowed run such as `make mismatch SAMPLES=3 CORNERS=tt` still writes its record over the
committed one, so check the committed file out again afterwards.

`make` netlists the six leaf cells from `xschem/` into `build/netlist/`, joins the three op amp leaves
and `spice/ota.spice` into `build/netlist/ota.spice` and tgate with `spice/sc_network.spice` into
`build/netlist/sc_network.spice` (the schematics that LVS reads), joins the four cells' netlists under
`spice/sc_integrator.spice` into `build/netlist/sc_integrator.spice` (the macro's), draws the four
cells and the macro into `build/gds/`, and has Magic write the macro's LEF abstract into `build/lef/`.
Every leaf is drawn by hand in xschem, and the levels above the leaves (`spice/`) are hand-written.
`make picture` renders `doc/CELL_layout.png` from each GDS.

## Layout

![drawn ota](doc/ota_layout.png)

`layout/ota.py` draws fc_stage, ab_output and miller_net as one cell, ota, with the kit's SG13_dev
PCells in KLayout batch mode. The cell is 190.6 x 61.2 um (11,669 um2). Transistors stand in two
columns of rows, with one vertical Metal3 trunk for each net in the channel between them. Facing
rows share a band of Metal1 gate buses, and each band has a tap strip under it and over its upper
row. Sources and drains go to Metal2 tracks, one for each net in a row. The Miller network lies
left of the sinks, over bare field. From the bottom up:

| column | band, lower row | band, upper row | drawn as |
|---|---|---|---|
| left | tail (fc M1), input pair (fc M2, M3) in an NWell of their own | | pair ABBAABBA, one finger each in one orientation, a dummy at each end, at the channel end of the row |
| left | sinks (fc M10, M11), four bands | sinks | ABBA and BAAB rows, two-finger units sharing their vss stripes |
| right | output NMOS (ab M2), its power-down pull (ab M8), NMOS cascodes (fc M8, M9) | floating NMOS and twin (ab M4, M6), NMOS Miller switches | cascodes ABBA in three-finger units, floating sources ABBAABBAAB |
| right | output PMOS (ab M1), floating PMOS and twin (ab M3, M5), power-down pull (ab M7), PMOS cascodes (fc M6, M7) | top sources (fc M4, M5), PMOS Miller switches | floating sources ABBAABBAAB, cascodes and top sources ABBAABBA in two-finger units |
| left of the sinks | C3 and C4 with R3 and R4 under C3 | C1 and C2 with R1 and R2 under C1 | each resistor two equal rppd bars in series |

The devices of a lower row are aligned to its top, so that their gates reach the buses in short
poly. The tracks of gp and gn never lie beside those of hp and hn. Where a row has room, a vdd or
vss track lies between the fold nodes or between the two sides, tied to the rail stripes.
Each cap_cmim has its own Metal5 bottom plate on out and its top plate (TopMetal1, the first
terminal) on the branch node. The two Miller branches are drawn alike, and every Metal4 line of
the network runs right over the left column into the channel.

Every port leaves as a Metal3 pin on the bottom edge, at a pitch of at least 1.2 um, which is
where the macro straps to the ota. The inner nets gp, gn, hp, hn, fg and fh, which benches and the
model probe, are labelled at the top of their trunks.

| pin | centre x (um) | pin | centre x (um) | pin | centre x (um) |
|---|---|---|---|---|---|
| inp | 93.84 | vdd | 103.04 | vbpc | 119.24 |
| inn | 95.04 | out | 104.24 | vbnc | 121.84 |
| vbp | 96.24 | off | 106.84 | vabp | 124.44 |
| vbn | 98.84 | offb | 109.44 | vabn | 127.04 |
| vss | 101.74 | modeq | 112.04 | modeqb | 129.64 |

The pins are 0.4 um wide (vdd and vss 1.0 um) and 0.4 um high, from y = 0. Lines from the two
columns reach the channel on Metal1, Metal2 and Metal4, so the script checks every line against
the ones drawn before it and stops where two nets would meet.

The kit's LU.b check flags an N+ transistor only where it touches no 20 um zone around a tie, so
`layout/lu_b.py` measures the rule as written: the largest distance from any point of N+ Activ in
PWell to the nearest pSD-PWell tie, with the kit deck's derivations of both. Against 20 um the ota
reads 10.6 um, sc_network 2.1 um, bias_dist 4.7 um and nonoverlap 1.1 um, and `make test` fails on a
violation in any drawn cell. The wide-line spacing rules (M1.e, M1.f,
Mn.e, Mn.f, TM2.bR) run in the kit's deck as written, so the project has no check of its own for
them. That stands under its own key, wide_line_rules, in `signoff/pending`.

### The other cells

![drawn sc_network](doc/sc_network_layout.png)

`layout/sc_network.py` places Cs and the two Cint units in one row of 25.76 um cap_cmim units with
a dummy at each end (dummy, Cint, Cs, Cint, dummy), so the ratio is common-centroid along the row.
Both plates of each dummy go to vss. The switches stand under the row as one array of
multi-finger devices, each switch an NMOS and a PMOS side by side, in pairs that share an NWell:
S1 and S3 under the left Cint, S2 and S4 under Cs, S4's dummies and Sr under the right Cint. Source
and drain stripes go to Metal2 tracks below the active, gates to Metal1 buses above it, and Metal3
columns take the phase lines down to pins on the lower edge. vg runs on TopMetal1 over the array
from both Cint top plates to S4, Sr and xcomp, and out runs on Metal4 below the array, so the two
never run side by side. Sr takes out on a track above its active for the same reason. One PMOS
finger held off across Cs (Sr's twin, between S3 and S2) puts the same kind of source-drain fringe
on Cs's side that Sr puts across Cint, and a short Metal3 spur of p2e over vg's track trims the
clock feedthrough of S4's opening (`doc/failures.rst`). The cap_ratio bench reads the cycle's Cs/Cint
of the extraction 0.020 % below 0.5 at worst (ff_cold).

![drawn bias_dist](doc/bias_dist_layout.png)

`layout/bias_dist.py` interdigitates each mirror's diode with its outputs. The diode's five 4/6
units (M2) are spread over two rows among M1 and the outputs M5, M7, M16 and M29, and units that
meet on a source stripe share it. M3, which joins the diode in low power, is 72.9/3 um: only its
ratio to M2 sets the low-power currents, so it needs no 6 um units. Fourteen of its fingers form
one chain in a row of their own and four stand beside the mirror's units. The long M10 and M19 with
their switches and pulls fill one NMOS row, the four NMOS rows sit in two pairs that share their
taps, and the vbp mirror (M6, M9, M11), the vbpx copy (M30) and the long vbpc devices share the
PMOS row on top. Every mirror row ends in dummies.

![drawn nonoverlap](doc/nonoverlap_layout.png)

`layout/nonoverlap.py` draws six rows of 3.3 V gates, PMOS over NMOS, with neighbouring rows
mirrored so that they share a tap line, a supply rail and the NWell. Each kind of gate is one small
function, and the nets run on Metal2 tracks and Metal3 columns that two tables in the script list
row by row. The script stops on overlapping tracks, colliding columns or a net drawn in two pieces.
clk, mode, rst and pd leave on the left, and the phase lines on the right.

Each of the three has its own configuration of kind analog (`signoff/sc_network.toml`,
`signoff/bias_dist.toml`, `signoff/nonoverlap.toml`) with DRC, LVS, extraction, its area against
the plan's budget and one row on the block alone: Cs/Cint from an AC run of the extracted array and
its sigma over 30 mismatch samples, each bias current against its multiple of the 5 uA reference
in each mode, and the least non-overlap gap and the least lead of the early phases at every
corner.

### The macro

![drawn sc_integrator](doc/sc_integrator_layout.png)

`layout/sc_integrator.py` reads the four cells' GDS and places them as one macro, sc_integrator.
nonoverlap and sc_network stand side by side in a strip at the bottom, and the op amp and bias_dist
share a row above it. bias_dist is placed upside down, so that its outputs face down like the op
amp's pins. The nets between the cells run on straight straps in two channels, Metal3 vertically
and Metal4 horizontally, and no router is used.

| channel | where | tracks, from the strip outwards |
|---|---|---|
| phase | under the strip | p2e, p1, p1b, p1e, p1eb, p2, p2b, sr, srb, p2eb |
| strap | between the strip and the row above | vss, vg, vcm, vdd, out, vbpx, vbn, vbnc, vbp, vbpc, vabn, vabp, modeq, modeqb, off, offb |

The phase lines leave nonoverlap on its right edge, drop in a column each to their track under the
strip and rise to the switches' pins on the lower edge of sc_network, so no phase line comes near vg or
the op amp. p2e and p2eb, which open S4, take the two ends of the channel, each beside a line that is
still when they switch. Side by side they coupled 16 fF, which slowed the fall of p2e until it lagged
the rise of p2eb by 0.38 ns at ff_cold and S4 left 1.4 fC on Cint in every hold. vg sits between vss
and vcm in the strap channel, away from out and the mode and power-down lines. Every pin runs straight
to its own track. A net that rises from the strip takes a lower track than one that falls from the row
above, and the script stops when straps of two nets come closer than the metal spacing. The op amp is
read with whatever outline it has. It moves right only if its first pin would fall over nonoverlap, and
bias_dist moves past the supply and vbpx risers of sc_network only if one of its pins would land on
them.

| pin | edge | metal |
|---|---|---|
| vdd, vss | left and right | Metal4 |
| out | right | Metal4 |
| clk, mode, rst, pd | left | Metal2 |
| vin, vref, vcm | bottom | Metal3 |
| ibias | top | Metal3 |

The macro's LVS schematic (`build/netlist/sc_integrator.spice`) is the top level over the four
cells' netlists. Magic writes the LEF abstract
(`build/lef/sc_integrator.lef`). `signoff/sc_integrator_macro.toml` (configuration
sc_integrator_macro, kind analog) runs DRC, LVS, extraction and the LEF check on the whole macro
and row settle_fast at tt on its extraction.

The macro measures 247.5 x 121.3 um, 29,990 um2 against the plan's 30,000 um2 (figure
sc_integrator.area_um2 of configuration sc_integrator_macro), so there is no room for a supply ring.
The supplies enter on the Metal4 straps of vdd and vss, which run across the macro and end in pins
on its left and right edges. An xschem symbol, `xschem/sc_integrator.sym`, has the pins in the order
of the top level, so the macro can be placed in a chip's schematic. `tests/test_symbol.py` netlists
an instance of it and compares its nets with the `.subckt` line of `spice/sc_integrator.spice`.

## Mode changes

`mode` is latched by nonoverlap at the start of p1, so the bias and the Miller network change while the
integrator holds. The change must follow one rule: `mode` rises at least one low-power period (8 us)
before the clock speeds up to 1 MHz, and falls only after the clock has slowed to 125 kHz. The
integrate bench changes the mode both ways at exactly that margin, with the rising edge 20 ns after a
low-power p1 edge, and follows it with five fast transfers.

At the change the tail node of the input pair moves by about 80 mV, and the input device's gate
charge that follows it (about 3 fC) used to land on Cint, so the first transfer after the change read
0.139 % at tt. A 24 fF capacitor from `vg` to `vbpx`, a copy of the vbp diode in bias_dist that
moves the other way by about 1.5 times as much, now returns that charge (`xcomp` in
`spice/sc_network.spice`). Row mode_step holds the first transfer after each change to 0.1 %.

## Reset and power-down

Two pins beyond the specification make the integrator usable in a readout that resets its first
stage at every conversion and powers down unused channels. Their rows are our own and live in
`signoff/sc_integrator.toml`.

| pin | active | function |
|---|---|---|
| `rst` | high | latched with `mode` at the start of p1. While latched, Sr (three tgate units from `vg` to `out`) shorts Cint in both phases. Sr opens at the start of the first p1 that latches `rst` low, and stays closed through a p1 edge that changes the mode. |
| `pd` | high | at once: the reference path opens (series PMOS, pin pulled to vdd), every bias line goes to its off rail, both output devices are held off and `out` floats, and the clock is gated in the first gate that `clk` drives. The mode latch keeps its state, and the reset latch is set. |

After `pd` falls, the reset latch ignores `rst` for 4 p1 edges in fast mode and 2 in low power, and
a p1 that starts at once because `clk` is high as `pd` falls counts as the first of them. Reset is
therefore released 3.5 to 4.5 clock periods after `pd` falls in fast mode (3.5 to 4.5 us) and 1.5 to
2.5 periods in low power (12 to 20 us), at the clock's 50 % duty cycle. The counts come from the
wake bench at ss_cold, in which `pd` falls while `clk` is low: with the fast count at 2 the first
transfers read 50 %, at 3 they read 0.027 %, so 4 keeps one edge of margin. `doc/sequence_tt.png`
(`make sequence-plot`) shows a reset, a power-down and a wake-up in fast mode at tt.

Every deck that ties `rst` and `pd` low sets the reset latch open and the wake count full with
`.ic`. The power-down, reset and wake benches raise `pd` or `rst` in the transient, because with
`pd` high from the start the operating point has no solution.

## Slew-aware compensation

Settling time against Cc is a sawtooth, and its bare minimum sits near 45 degrees of phase margin. The
sweep (`benches/sweep_cc.py`) therefore keeps to sizes with at least 55 degrees at tt and 50 degrees at
every corner, in transfer and in hold, and takes the shortest settling time there whose next ring peak
is at most 70 % of the 0.1 % band at tt, ss_hot and ss_cold, where the model is compared with the
transistors. For each size it runs the settle bench at those three corners, the model bench at tt
and the loop bench at the five corners. The sweep runs every cell from its schematic
(`signoff sim --schematic`), because a point changes Cc in the schematic alone.

C1 and C3 are all of Cc in low power and were swept first. C2 and C4 are added in fast mode and were
swept with C1 and C3 at 750 fF. C2 and C4 are held at the rails in low power, so they load out there,
and the two sweeps depend on each other. The first sweep, with the fast-mode Rz at 26 and 22 um of
rppd, gave 700 fF per branch the shortest low-power settling time (ring 0.68 of the band at ss_cold).
A fast-mode sweep with 700 fF in C1 and C3 then wanted 100 fF more, and with that load the same
700 fF rang to 0.79 at ss_cold and was left out. We took 750 fF per branch in low power, which both
sweeps allowed and which sits clear of the notch, and the fast-mode sweep with it chose 50 fF more
per branch, 800 fF in all.

ff_hot sets both choices: its hold phase has the least margin, because the bcs capacitors raise
crossover and the hot output devices lose gm. Rz is 2 to 2.2 times 1/gm of its output device at tt in
both modes, so the Miller zero stays in the left half-plane there. On the extraction the wiring on
gp, gn, hp and hn took the fast-mode hold margin at ff_hot to 50.1 degrees, and R1 and R3 were
lengthened to 30 and 24 um, which gives 51.8 degrees with Cc unchanged.

The committed sweep is the rerun with R1 and R3 at 30 and 24 um and the model bench at each size.
The low-power sweep again chooses 700 fF (818 ns at tt, ring 0.56 at ss_cold), and 750 fF reads
859 ns with a ring of 0.20. The fast-mode sweep with C1 and C3 at 750 fF again chooses 50 fF more
(178 ns at tt). The fast-mode sweep with 700 fF in C1 and C3 was not rerun. The black curves are the
model bench at tt, the model (squares) and the transistors' own step timed from switch-on (dots).
Over the fast-mode sweep the model reads 2 to 5 % short, and in low power it lies within 9 % from
650 fF up. Below 650 fF, where the margin falls under 50 degrees and ring peaks come near the band,
it reads up to 21 % long. Both curves have their minimum among the allowed sizes at the same Cc in
each mode.

![fast-mode sweep](doc/sweep_cc_fast.png) ![low-power sweep](doc/sweep_cc_lp.png)

The tables are `doc/sweep_cc_fast.csv` and `doc/sweep_cc_lp.csv`.

## Model

`model/settling.py` is the nonlinear two-pole model of T. Fülöp, "Amplifier slew rate and frequency
dependent gain effects in switched-capacitor circuits": the slewing interval from eq. 23 (solved
with a bracketing root finder), the underdamped linear response of eq. 27, the hold transient of
eq. 42 and the finite-gain error, with k = C_I/(C_u + C_I) and the op amp's input capacitance in
parallel with C_u. It gives the paper's settling time (the first ring peak inside the band) and the
last exit from the band, which is the product figure. `model/noise.py` estimates the noise per
sample from the kT/C terms and the op amp's `.noise` density. `tests/test_model.py` holds both to
known answers and to Table I of the paper's Application example.

The command bench `model` (`model/bench.py`) takes every parameter from simulations of the netlist
that signoff hands it, at the corner of the run, so on the sign-off run it reads the extracted cells.
`benches/model_network.sp` gives Cs, Cint, the virtual-ground parasitics, the load, the switch
resistance and the Miller capacitors as drawn, `benches/model_ota.sp` the op amp's open-loop gain
and phase under two loads, its input admittance, its slew rate and its noise, and
`benches/model_step.sp` the transistors' own step in each mode, timed from switch-on.
`model/extract.py` turns them into parameters: I0 from the slew rate and Cc, gm1 from the
unity-gain frequency and Cc, and gm2 with the gp/gn capacitance from the second pole under 2 and
3 pF. That pole is the equivalent one that gives the measured phase at the transfer loop's
crossover, because the mirror pole on hp and the fold poles add lag that a two-pole model has no
other place for (see `doc/failures.rst`). Its extractions are held to known answers on small
circuits in `tests/test_model_bench.py`.

## Logic

The IP has no synthesised logic. The non-overlap generator, the mode and reset latches and the wake
count are transistor cells in `nonoverlap`, drawn and simulated from its extraction in every
integrator bench and guarded by their own planted faults, so there is no RTL, no gate-level netlist
and no OpenROAD flow.

## Not met or not built

On the drawn macro every row of the specification is built and met, and so is every row of our
own. `signoff/pending`, which CI prints, keeps one item of our own, wide_line_rules: the kit deck's
wide-line spacing rules run in signoff's DRC as written, with no check of ours beside them.

The known-answer tests hold listed misses, which do not fail CI:

- `tests/test_model_bench.py`, `test_output_stage`: on a plain Miller op amp the bench reads gm2 as
  the output conductance gm2 Cf / (Cf + C1) (441.5 against 500 uS) and C1 as the equivalent gp/gn
  capacitance at the transfer load (55.8 against 200 fF). The second pole that the model uses is
  within 0.4 % there.
- `tests/test_model.py`, the 5 pF row of Table I: the model's settling time is 2.200 us against the
  paper's 2.034 us (+8.2 %, past the 5 % that the other rows meet). At 5 pF successive ring peaks are
  1.1 us apart and the paper's figure falls between them.

Margins to watch: the fast-mode phase margin at ff_hot is 52.0 degrees against the sweep's 50, the
low-power ring at ff_hot is 0.71 of the band on the macro, where the 70 % rule does not apply, and
the macro's area is 10 um2 under its budget.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and symbols, and the macro's symbol for a chip's schematic |
| `spice/` | the ota, the switch network and the top level |
| `benches/` | the ngspice decks of every row, the Cc sweep, the crossings' configuration and the script that records the crossing and mismatch runs |
| `layout/` | one layout script for each drawn cell and one for the macro, Magic's script for the macro's LEF, the picture script, the LU.b measurement and the finger merge of the extractions |
| `signoff/` | the integrator's configuration, one for each drawn cell and one for the macro, the specification's limits (a copy of the locked file) and the pending list |
| `model/` | the settling and noise model, the model bench and its extractions |
| `tests/` | known-answer tests of the benches' measurements, of the model and of the scripts, their circuits in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, and the tables and plots of the outside-CI runs |
