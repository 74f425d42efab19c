# thrift-settle

thrift-settle is the first-stage switched-capacitor integrator of a multi-sensor readout chip, built on
IHP SG13G2 from sg13_hv MOS, cap_cmim and rppd. It runs from 2.7 to 3.6 V over -40 to 125 C and
settles to 0.1 % in every charge-transfer phase. The `mode` pin selects a fast mode (high, clock
1 MHz) or a low-power mode (low, clock 125 kHz). Cs is 1 pF, Cint is 2 pF, and the next stage loads
the output with 2 pF. In the specification's step, vin is sampled at 2.4 V against a 0 V reference,
and out moves from 0.6 V to 1.8 V with the virtual ground held at 1.2 V.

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
sc_integrator, kind models) at the five corners of the limits. The op amp is simulated from its
drawn layout, extracted by signoff with capacitance only, and the other cells (bias_dist, tgate,
nonoverlap) from their schematics with the estimated wire loads of `spice/sc_wires.spice`. The
source column says which. The bench that makes each figure is named in the first column. Offset is
the sigma of 30 fixed-seed mismatch samples at tt, as the row asks. On the extraction every finger
is a device of its own with its own mismatch sample, so offset reads lower there than on the
schematic (2.34 and 2.27 mV).

| row (bench.figure) | limit | source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| function, worst step error (integrate.worst_err_pct) | at most 0.25 % | extracted ota | 0.147 | 0.111 | 0.118 | 0.164 | 0.163 |
| settle_fast, error at end of transfer (settle_fast.err_pct) | at most 0.1 % | extracted ota | 0.0000 | 0.0000 | 0.0000 | 0.0001 | 0.0001 |
| settle_lp, error at end of transfer (settle_lp.err_pct) | at most 0.1 % | extracted ota | 0.0000 | 0.0000 | 0.0001 | 0.0000 | 0.0000 |
| gain_fast (openloop.a0_fast_db) | at least 75 dB | extracted ota | 116.6 | 113.3 | 116.5 | 144.4 | 107.0 |
| gain_lp (openloop.a0_lp_db) | at least 75 dB | extracted ota | 126.2 | 118.5 | 122.3 | 105.9 | 115.0 |
| swing_fast, 0.25 V to vdd - 0.25 V (openloop.amin_fast_db) | at least 60 dB at ss_hot | extracted ota | | 104.8 | | | |
| swing_lp (openloop.amin_lp_db) | at least 60 dB at ss_hot | extracted ota | | 113.9 | | | |
| pm_fast, lower of transfer and hold (loop.pm_fast_deg) | at least 45 deg | extracted ota | 61.9 | 61.0 | 69.6 | 61.7 | 51.8 |
| pm_lp (loop.pm_lp_deg) | at least 45 deg | extracted ota | 62.2 | 59.9 | 68.6 | 63.5 | 52.5 |
| offset_fast (offset.vos_fast_mv, sigma) | at most 3 mV | extracted ota | 1.83 | | | | |
| offset_lp (offset.vos_lp_mv, sigma) | at most 3 mV | extracted ota | 1.81 | | | | |
| idd_fast (settle_fast.idd_ua) | at most 200 uA at tt | extracted ota | 105.7 | | | | |
| idd_lp (settle_lp.idd_ua) | at most 45 uA at tt | extracted ota | 20.0 | | | | |
| noise_fast, stretch (noise.vn_10k_nv, a .noise estimate) | at most 80 nV/rtHz | extracted ota | 56.0 | | | | |
| idd_fast_stretch (settle_fast.idd_ua) | at most 120 uA | extracted ota | 105.7 | | | | |
| model_fast, model_lp | at most 15 % | not built | | | | | |

The same run printed these figures, which no row holds.

| figure (bench) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.1 % settling, fast (settle_fast.tsettle_ns) | 180 ns | 224 ns | 175 ns | 151 ns | 229 ns |
| 0.1 % settling, low power (settle_lp.tsettle_ns) | 873 ns | 1088 ns | 838 ns | 728 ns | 905 ns |
| next ring peak over the band, fast (settle_fast.ring_ratio) | 0.31 | 0.29 | 0.02 | 0.40 | 0.22 |
| next ring peak over the band, low power (settle_lp.ring_ratio) | 0.07 | 0.11 | 0.31 | 0.06 | 0.70 |
| largest fold-node move in the step, fast (settle_fast.fold_move_mv) | 130 mV | 115 mV | 131 mV | 135 mV | 112 mV |
| largest fold-node move in the step, low power (settle_lp.fold_move_mv) | 210 mV | 206 mV | 228 mV | 207 mV | 189 mV |
| step with vin = vref, injection and offset (integrate.inj_step_pct) | -0.026 % | 0.003 % | -0.002 % | -0.035 % | 0.041 % |
| phase margin in transfer / hold, fast (loop) | 66.5 / 61.9 | 66.7 / 61.0 | 73.3 / 69.6 | 66.0 / 61.7 | 58.7 / 51.8 |
| phase margin in transfer / hold, low power (loop) | 66.7 / 62.2 | 65.2 / 59.9 | 71.7 / 68.6 | 67.6 / 63.5 | 59.3 / 52.5 |

The drawn ota is signed off on its own by `signoff run signoff/ota.toml` (configuration ota, kind
analog), which ends SIGNOFF PASS: DRC in the kit's deck with no error, an LVS match, the extraction,
and its DC gain at out = 1.2 V from `benches/ota_gain.sp` (116.6 / 126.2 dB at tt, 113.3 / 118.5 dB at
ss_hot, 144.4 / 105.9 dB at ff_cold, fast / low power, against at least 75 dB). Its area
(`ota.area_um2`) is 33,083 um2.

Three planted faults were caught in those runs. `tests/faults/nonoverlap_no_lead.patch` (the early
transfer phase lagging its main phase) fails row function_tt, `tests/faults/miller_c1_to_vss.patch`
(C1 of the Miller network returned to vss instead of out, in the schematic and in the drawing) fails
row pm_lp, and `tests/faults/pair_finger_to_inp.patch` (one finger of the input pair's
common-centroid row drawn as the other device) fails lvs:ota.

### Outside CI

These runs were made once and are committed with the scripts that wrote them. The mismatch and
crossing runs below use the drawn ota, extracted, as the sign-off run does. The Cc sweep ran on the
schematic before the ota was drawn (see Slew-aware compensation).

| run | what it holds |
|---|---|
| `make mismatch` (`doc/mismatch.csv`) | offset over 300 fixed seeds at tt and ss_cold, both modes. The extracted ota reads 1.69 mV (fast) and 1.71 mV (low power) at tt. The schematic rows of the first circuit (2.55 and 2.48 mV) and of the five-corner circuit (1.86 and 1.81 mV) stay in the table. |
| `make crossings` (`doc/crossings.csv`) | settle_fast, settle_lp, loop, openloop and integrate on the extracted ota at ss/bcs/-40 C/2.7 V, ff/wcs/-40 C/3.6 V and ss/wcs/125 C/3.6 V, with each figure and its row's verdict. Every judged row is met. The least phase margin there is 58.8 deg (low power, ss_cold_bcs). |
| `make sweep-cc` (`doc/sweep_cc_*.csv`, `.png`) | the Cc sweep below, on the schematic |

## Running it

```
make sim     # the integrator at tt: integrate, settle_fast and settle_lp, with their figures
make test    # the netlists, the layout, the LU.b measurement and the known-answer tests
```

Both need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, KLayout with its
Python module, GNU make, patch and Python 3.11 or later. The sign-off tool `signoff` must be
installed as well, because the project's sign-off is `signoff run` on each configuration in
`signoff/`, which `.ci/run` calls after `make test` before it prints `signoff/pending`. Only a run
whose last line is SIGNOFF PASS is signed off. signoff/ota.toml ends SIGNOFF PASS, and
signoff/sc_integrator.toml ends SIGNOFF OPEN today, because the items in `signoff/pending` are still
open. `make sweep-cc` repeats the Cc sweep (about 25 minutes with 6 workers) and needs matplotlib.
`make mismatch` (about 5 minutes) and `make crossings` (about 5 minutes) write the two other tables
of the outside-CI runs.

`make` netlists the six leaf cells from `xschem/` into `build/netlist/`, joins the three op amp
leaves and `spice/ota.spice` into `build/netlist/ota.spice` (the schematic that LVS reads), and draws
the ota into `build/gds/ota.gds`. The leaf schematics are written by `xschem/op_amp.py` and
`xschem/nonoverlap_gen.py` from their device tables, and `tgate` is drawn by hand. The levels above
them (`spice/`) are hand-written. `make picture` renders `doc/ota_layout.png` from the GDS.

## Layout

![drawn ota](doc/ota_layout.png)

`layout/ota.py` draws fc_stage, ab_output and miller_net as one cell, ota, with the kit's SG13_dev
PCells in KLayout batch mode. Transistors stand in rows, each with its own tap strip, Metal2 tracks
for source and drain, and Metal1 gate buses above it. Each net has one vertical Metal3 trunk in the
channel left of the rows, where its port or probe label sits, and the Miller network lies left of the
channel. From the bottom up:

| rows | devices | drawn as |
|---|---|---|
| NWell of their own | tail (fc M1), input pair (fc M2, M3) | pair ABBAABBA, one finger each in one orientation, a dummy at each end |
| PWell | sinks (fc M10, M11), NMOS cascodes (fc M8, M9) | ABBAABBA in four rows, ABBAAB, two-finger units |
| PWell | floating NMOS and twin (ab M4, M6), output NMOS (ab M2), NMOS Miller switches | ABAB... one finger each |
| NWell | PMOS Miller switches, output PMOS (ab M1), floating PMOS and twin (ab M3, M5) | ABAB... one finger each |
| NWell | PMOS cascodes (fc M6, M7), top sources (fc M4, M5) | ABBAABBA, two-finger units |

The tail and the pair sit below the sinks so that the fold nodes stay short, and the trunks of gp,
gn, hp, hn, fg and fh have a supply or bias line on each side. Each Miller resistor is two equal rppd bars in
series, and each cap_cmim has its own Metal5 bottom plate on out, with its top plate (TopMetal1, the
first terminal) on the branch node. The two branches are drawn alike. The labels are the ports in
the schematic's order (vdd vss inp inn out modeq modeqb vbp vbpc vbn vbnc vabp vabn) and the inner
nets gp, gn, hp, hn, fg and fh that benches and the model probe.

The kit's LU.b check flags an N+ transistor only where it touches no 20 um zone around a tie, so
`layout/lu_b.py` measures the rule as written: the largest distance from any point of N+ Activ in
PWell to the nearest pSD-PWell tie, with the kit deck's derivations of both. The drawn ota reads
10.9 um against 20 um, and `make test` fails on a violation. The wide-line spacing rules (M1.e, M1.f,
Mn.e, Mn.f, TM2.bR) run in the kit's deck as written, so the project has no check of its own for
them. That stands under its own key, wide_line_rules, in `signoff/pending`.

## Mode changes

`mode` is latched by nonoverlap at the start of p1, so the bias and the Miller network change while the
integrator holds. The change must follow one rule: `mode` rises at least one low-power period (8 us)
before the clock speeds up to 1 MHz, and falls only after the clock has slowed to 125 kHz. The
integrate bench changes the mode both ways at exactly that margin, with the rising edge 20 ns after a
low-power p1 edge, and follows it with five fast transfers. The first transfer after each change is the
worst step of the bench (0.182 % at tt after the change to fast mode, 0.218 % at ff_hot after the
change to low power), because the input pair's gate charge moves with the tail current. The input
devices keep 25 um2 of gate each for that reason.

## Slew-aware compensation

Settling time against Cc is a sawtooth, and its bare minimum sits near 45 degrees of phase margin. The
sweep (`benches/sweep_cc.py`) therefore keeps to sizes with at least 55 degrees at tt and 50 degrees at
every corner, in transfer and in hold, and takes the shortest settling time there whose next ring peak
is at most 70 % of the 0.1 % band at tt, ss_hot and ss_cold, where the model will be compared with
the transistors. It runs the settle bench at those three corners and the loop bench at the five
corners for each size.

C1 and C3 are all of Cc in low power and were swept first. C2 and C4 are added in fast mode and were
swept with C1 and C3 at 750 fF. C2 and C4 are held at the rails in low power, so they load out there,
and the two sweeps depend on each other. The low-power sweep (run with 50 fF in C2 and C4) gives
700 fF per branch its shortest settling time, with a next ring peak of 0.68 of the band at ss_cold.
The fast-mode sweep with 700 fF in C1 and C3 then wants 100 fF more, and with that load the same
700 fF rings to 0.79 at ss_cold and is left out. We take 750 fF per branch in low power (862 ns at
tt, ring 0.27 at ss_cold), which both sweeps allow and which sits clear of the notch, and the fast-mode
sweep with it chose 50 fF more per branch, 800 fF in all (178 ns at tt).

ff_hot sets both choices: its hold phase has the least margin, because the bcs capacitors raise
crossover and the hot output devices lose gm. Rz is 2 to 2.2 times 1/gm of its output device at tt in
both modes, so the Miller zero stays in the left half-plane there. The sweep ran on the schematic,
before the ota was drawn, with the fast-mode Rz at 26 and 22 um of rppd. On the extraction the
wiring on gp, gn, hp and hn took the fast-mode hold margin at ff_hot to 50.1 degrees, and R1 and R3
were lengthened to 30 and 24 um, which gives 51.8 degrees with Cc unchanged. The sweep itself runs
every cell from its schematic (`signoff sim --schematic`), because a point changes Cc in the schematic
alone.

![fast-mode sweep](doc/sweep_cc_fast.png) ![low-power sweep](doc/sweep_cc_lp.png)

The tables are `doc/sweep_cc_fast.csv` and `doc/sweep_cc_lp.csv`.

## Not met or not built

All of these stand in `signoff/pending`, which CI prints.

- The Python model and its bench are not written, so rows model_fast and model_lp fail.
- The second circuit fault, which moves a model figure, is not planted yet.
- The datasheet is not written.

Margins to watch: the fast-mode phase margin at ff_hot is 51.8 degrees on the extraction against the
sweep's 50, and the low-power ring at ff_hot is 0.70 of the band, where the 70 % rule does not apply.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and symbols, and the two scripts that write most of them |
| `spice/` | the ota, the switch network, the wire loads and the top level |
| `benches/` | the ngspice decks of every row, the Cc sweep, the mismatch and crossing runs, and the crossings' configuration |
| `layout/` | the layout script of the ota, its picture script and the LU.b measurement |
| `signoff/` | the two configurations, the specification's limits (a copy of the locked file) and the pending list |
| `tests/` | known-answer tests of the benches' measurements and of the scripts, their circuits in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures, and the tables and plots of the outside-CI runs |
