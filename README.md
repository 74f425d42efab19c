# thrift-settle

thrift-settle is the first-stage switched-capacitor integrator of a multi-sensor readout chip, built on
IHP SG13G2 from sg13_hv MOS, cap_cmim and rppd. It runs from 2.7 to 3.6 V over -40 to 125 C and
settles to 0.1 % in every charge-transfer phase. The `mode` pin selects a fast mode (high, clock
1 MHz) or a low-power mode (low, clock 125 kHz). Cs is 1 pF, Cint is 2 pF, and the next stage loads
the output with 2 pF. In the specification's step, vin is sampled at 2.4 V against a 0 V reference,
and out moves from 0.6 V to 1.8 V with the virtual ground held at 1.2 V.

The op amp is a PMOS-input folded cascode with a class-AB output stage and a Miller network that
switches with the mode. Each mode has its own Cc, chosen on the settling curve by a sweep (slew-aware
compensation, below), and its own rppd nulling resistor of about twice 1/gm of the output device in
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
sc_integrator, kind models) on the schematic netlists with estimated wire loads, at the five corners
of the limits. No layout exists yet, so the rows that name the extracted op amp are judged on the
schematic. The bench that makes each figure is named in the first column. Offset is the sigma of 30
fixed-seed mismatch samples at tt, as the row asks. The 300-sample runs are in `doc/mismatch.csv`.

| row (bench.figure) | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function, worst step error (integrate.worst_err_pct) | at most 0.25 % | 0.182 | 0.153 | 0.152 | 0.210 | 0.218 |
| settle_fast, error at end of transfer (settle_fast.err_pct) | at most 0.1 % | 0.0001 | 0.0003 | 0.0043 | 0.0001 | 0.0002 |
| settle_lp, error at end of transfer (settle_lp.err_pct) | at most 0.1 % | 0.0000 | 0.0001 | 0.0000 | 0.0000 | 0.0000 |
| gain_fast (openloop.a0_fast_db) | at least 75 dB | 116.6 | 113.3 | 116.5 | 144.4 | 107.0 |
| gain_lp (openloop.a0_lp_db) | at least 75 dB | 126.2 | 118.5 | 122.3 | 105.9 | 115.0 |
| swing_fast, 0.25 V to vdd - 0.25 V (openloop.amin_fast_db) | at least 60 dB at ss_hot | | 104.8 | | | |
| swing_lp (openloop.amin_lp_db) | at least 60 dB at ss_hot | | 113.9 | | | |
| pm_fast, lower of transfer and hold (loop.pm_fast_deg) | at least 45 deg | 60.2 | 59.6 | 67.6 | 59.8 | 50.7 |
| pm_lp (loop.pm_lp_deg) | at least 45 deg | 62.8 | 60.7 | 69.0 | 63.9 | 53.5 |
| offset_fast (offset.vos_fast_mv, sigma) | at most 3 mV | 2.34 | | | | |
| offset_lp (offset.vos_lp_mv, sigma) | at most 3 mV | 2.27 | | | | |
| idd_fast (settle_fast.idd_ua) | at most 200 uA at tt | 105.7 | | | | |
| idd_lp (settle_lp.idd_ua) | at most 45 uA at tt | 20.0 | | | | |
| noise_fast, stretch (noise.vn_10k_nv, a .noise estimate) | at most 80 nV/rtHz | 56.2 | | | | |
| idd_fast_stretch (settle_fast.idd_ua) | at most 120 uA | 105.7 | | | | |
| model_fast, model_lp | at most 15 % | not built | | | | |

The same run printed these figures, which no row holds.

| figure (bench) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.1 % settling, fast (settle_fast.tsettle_ns) | 178 ns | 221 ns | 194 ns | 149 ns | 228 ns |
| 0.1 % settling, low power (settle_lp.tsettle_ns) | 862 ns | 1074 ns | 835 ns | 721 ns | 896 ns |
| next ring peak over the band, fast (settle_fast.ring_ratio) | 0.51 | 0.44 | 0.00 | 0.66 | 0.29 |
| next ring peak over the band, low power (settle_lp.ring_ratio) | 0.06 | 0.09 | 0.27 | 0.06 | 0.59 |
| largest fold-node move in the step, fast (settle_fast.fold_move_mv) | 143 mV | 117 mV | 153 mV | 159 mV | 117 mV |
| largest fold-node move in the step, low power (settle_lp.fold_move_mv) | 275 mV | 255 mV | 300 mV | 289 mV | 237 mV |
| step with vin = vref, injection and offset (integrate.inj_step_pct) | -0.025 % | 0.004 % | -0.001 % | -0.034 % | 0.041 % |
| phase margin in transfer / hold, fast (loop) | 65.2 / 60.2 | 65.7 / 59.6 | 71.6 / 67.6 | 64.5 / 59.8 | 57.8 / 50.7 |
| phase margin in transfer / hold, low power (loop) | 67.2 / 62.8 | 65.9 / 60.7 | 72.0 / 69.0 | 67.8 / 63.9 | 60.2 / 53.5 |

Two planted faults were caught in that run: `tests/faults/nonoverlap_no_lead.patch` (the early
transfer phase lagging its main phase) by row function_tt, and `tests/faults/miller_c1_to_vss.patch`
(C1 of the Miller network returned to vss instead of out) by row pm_lp.

### Outside CI

These runs were made once on the same circuit and are committed with the scripts that wrote them.

| run | what it holds |
|---|---|
| `make mismatch` (`doc/mismatch.csv`) | offset over 300 fixed seeds at tt and ss_cold, both modes, for the first circuit and this one. This one reads 1.86 mV (fast) and 1.81 mV (low power) at tt, against 2.55 and 2.48 mV for the first circuit. |
| `make crossings` (`doc/crossings.csv`) | settle_fast, settle_lp, loop, openloop and integrate at ss/bcs/-40 C/2.7 V, ff/wcs/-40 C/3.6 V and ss/wcs/125 C/3.6 V, with each figure and its row's verdict. Every judged row is met. The least phase margin there is 57.6 deg (fast, ss_cold_bcs). |
| `make sweep-cc` (`doc/sweep_cc_*.csv`, `.png`) | the Cc sweep below |

## Running it

```
make sim     # the integrator at tt: integrate, settle_fast and settle_lp, with their figures
make test    # the netlists and the known-answer tests of the measurements
```

Both need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, GNU make,
patch and Python 3.11 or later. The sign-off tool `signoff` must be installed as well, because the
project's sign-off is `signoff run` on each configuration in `signoff/`, which `.ci/run` calls after
`make test` before it prints `signoff/pending`. Only a run whose last line is
SIGNOFF PASS is signed off. The run ends SIGNOFF OPEN today, because the items in `signoff/pending`
are still open. `make sweep-cc` repeats the Cc sweep (about 25 minutes with 6 workers) and needs
matplotlib. `make mismatch` (about 5 minutes) and `make crossings` (about 5 minutes) write the two
other tables of the outside-CI runs.

`make` netlists the six leaf cells from `xschem/` into `build/netlist/`. The leaf schematics are
written by `xschem/op_amp.py` and `xschem/nonoverlap_gen.py` from their device tables, and `tgate` is
drawn by hand. The levels above them (`spice/`) are hand-written.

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
crossover and the hot output devices lose gm. Rz is about twice 1/gm of its output device at tt in
both modes, so the Miller zero stays in the left half-plane there.

![fast-mode sweep](doc/sweep_cc_fast.png) ![low-power sweep](doc/sweep_cc_lp.png)

The tables are `doc/sweep_cc_fast.csv` and `doc/sweep_cc_lp.csv`.

## Not met or not built

All of these stand in `signoff/pending`, which CI prints.

- The Python model and its bench are not written, so rows model_fast and model_lp fail.
- The ota is not drawn. There is no layout, DRC, LVS or extraction, and every row runs on the schematic
  with estimated wire loads, including the rows that name the extracted op amp.
- The layout fault and the second circuit fault, which moves a model figure, are not planted yet.
- The datasheet is not written.

Margins to watch: the fast-mode phase margin at ff_hot is 50.7 degrees against the sweep's 50, and
the worst step of the integrate bench is 0.218 % at ff_hot against 0.25 %. Extraction will take some
of both.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and symbols, and the two scripts that write most of them |
| `spice/` | the ota, the switch network, the wire loads and the top level |
| `benches/` | the ngspice decks of every row, the Cc sweep, the mismatch and crossing runs, and the crossings' configuration |
| `signoff/` | the configuration, the specification's limits (a copy of the locked file) and the pending list |
| `tests/` | known-answer tests of the benches' measurements and of the scripts, their circuits in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures, and the tables and plots of the outside-CI runs |
