Design review
=============

The plan was read against ordinary operation, limits and mode changes, and the
budgets, before any transistor was drawn. The findings below come from reduced
two-pole models and hand estimates, so each one names the bench, row or make
target that settles it on the circuit. No limit was eased. Where the cover is
still to come, the entry says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Cc taken at the bare settling minimum lands near 45 deg of phase margin,
       under 45 deg at ss_hot, because the settling curve is flat below the
       damping where overshoot takes over.
     - serious
     - Sweep Cc only where the loop bench gives at least 55 deg at tt and
       50 deg at every corner, in both phases, and take the minimum there.
     - ``make sweep-cc``; rows pm_fast, pm_lp, settle_fast, settle_lp
   * - R2
     - Phase margin checked in charge transfer alone. In hold beta rises from
       0.61 to 0.87 and the load falls, so crossover moves up and margin drops
       4 to 6 deg.
     - serious
     - The loop bench runs both static phases and reports the lower margin,
       with each phase printed apart.
     - loop bench (``pm_*_transfer_deg``, ``pm_*_hold_deg``); rows pm_fast, pm_lp
   * - R3
     - With the phases static, vg touches only capacitors, gates and off
       switches, so the op amp rails out and the probe measures a saturated
       stage.
     - serious
     - The bench builds both networks from the IP's own cells, adds a DC path
       from out to vg, and stops unless out is 1.2 V within 10 mV at the
       operating point of each mode and phase. The path is 1 kohm in series
       with 1 MH (over 6 Gohm above 1 kHz), because 10 Gohm alone left the
       operating point without a solution.
     - loop bench
   * - R4
     - A top-plate NMOS sized for 2 kohm at ss_cold injects about 9 fC at
       ff_cold, which puts 0.37 % on every step.
     - serious
     - S2 is four units, which keep the top plate 0.27 V below vdd at ss_hot
       when the bottom plate moves by 2.4 V. S4 has seven dummy units on
       its vg side, clocked by the complementary early phase. Budget 1.2 fC
       (0.05 %) at ff_cold.
     - integrate bench (rows function_tt, function); its vin = vref cycle
       prints ``inj_step_pct`` at every corner
   * - R5
     - The clock speeding up on the same edge that ``mode`` rises leaves the
       next transfer on low-power bias. Falling ``mode`` before the clock slows
       fails the same way.
     - serious
     - The datasheet states the order of the two changes. The integrate bench
       changes mode both ways at exactly that margin.
     - integrate bench (rows function_tt, function)
   * - R6
     - Rz = 1/gm2 in each of the two Miller branches leaves a right-half-plane
       zero, because gp and gn move together, and costs 4 to 7 deg.
     - moderate
     - Each branch gets 1/gm of its own output device, switch on-resistance
       included, so the two in parallel give 1/gm2.
     - loop bench; the phase-margin column of ``make sweep-cc``
   * - R7
     - The sweep's minimum sits just right of a notch, so a few percent of gm2
       moves the 0.1 % time by a ring period.
     - serious
     - Cc moves to the settled side of the notch, so that the next ring peak is
       at most 70 % of the band. Settle benches and the model use the same
       last-exit settling time.
     - ``make sweep-cc`` and ``ring_ratio`` of the settle benches;
       ``ChosenPointTest`` of ``tests/test_model.py``, in which 5 % of gm2
       moves the model's settling time by under 5 % in both modes, on the
       parameters that the model bench reads on the extracted ota at tt
   * - R8
     - The model leaves out the op amp's input capacitance, the gp/gn node
       capacitance and the switch resistance, and reads 20 to 26 % fast.
     - moderate
     - The model takes these three from the same simulations as the rest:
       the input capacitance from the admittance at inn at crossover
       (52 fF fast at tt), the gp/gn capacitance from the second pole
       under two loads, and the switch resistance from an AC run of the
       network in charge transfer (1.18 kohm with the 100 ohm source).
     - ``ParasiticsTest`` of ``tests/test_model.py`` (dropping either
       capacitance moves the settling time); rows model_fast, model_lp
   * - R9
     - The settle benches start from an undefined state: charge on Cint, vg and
       the mode latch are left to the operating point.
     - moderate
     - ``.ic`` on out (0.6 V) and vg (1.2 V), clock low at the start so that a
       p1 edge latches the mode first, and an error unless out is within 5 mV
       of 0.6 V before the step.
     - settle_fast, settle_lp, integrate benches; refused in the bench tests
   * - R10
     - Closing the DC loop through an inductor moves the input common mode with
       the output, and the PMOS pair cuts off above about 1.65 V at 2.7 V.
     - moderate
     - inp stays at 1.2 V and a bench source in the feedback path sets out.
     - openloop bench (rows swing_fast, swing_lp)
   * - R11
     - The slewing budgets of 80 ns and 0.6 us clash with the top of the Cc
       ranges.
     - moderate
     - Budgets of 100 ns and 0.7 us, and Cc ranges of 1.0 to 1.7 pF (fast) and
       1.2 to 1.8 pF (low power). The sweep then chose 1.8 pF (fast) and
       1.5 pF (low power), both branches together. Low power wanted the
       smaller Cc, so C2 and C4 are added in fast mode.
     - ``make sweep-cc``
   * - R12
     - The integrate bench ended on the change back to fast mode, so no
       transfer followed it. A ``mode`` edge that rises just after a
       low-power p1 edge is latched on the first 1 MHz edge, which leaves the
       bias and the Miller network about 480 ns before the first fast transfer.
     - serious
     - ``mode`` rises 20 ns after a low-power p1 edge and the clock speeds up
       with the next edge. Five fast cycles follow, starting with a 1.2 V step,
       and count in ``worst_err_pct``.
     - integrate bench (rows function_tt, function)

Review of the first circuit
---------------------------

The whole integrator on transistors was then read once more: every leaf netlist, every bench, the
fast settling waveform at tt with the fold nodes, a clean-clone CI run, the crossings on a scratch
configuration and a 300-sample offset run. The entries below come from that reading, and each
names the run that now covers it. Figures are from the sign-off run of the README unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The four corners missed the least phase margin. At ff, 2.7 V, 125 C
       with bcs passives the hold phase read 46.2 deg (fast) and 47.5 deg
       (low power). The bcs capacitors raise crossover, and the hot output
       devices' 1/gm grows past the bcs rppd, so each Miller branch lost
       its left-half-plane zero.
     - serious
     - ff_hot is a fifth corner. Rz is now about twice 1/gm of its output
       device at tt in both modes, so the zero stays in the left half-plane
       at ff_hot, and the vbnc diode is wider so that the NMOS cascodes
       stay out of triode there. Cc was swept again on five corners, and
       ff_hot now reads 50.7 deg (fast) and 53.5 deg (low power) in hold.
     - rows pm_fast and pm_lp at ff_hot; ``make sweep-cc``
   * - R14
     - The offset rows could flip with no design change (2.69 mV over 30
       samples against 3 mV). The 300-sample run gave 2.55 mV. A sensitivity
       run showed the largest term to be the input pair's length: 3 nm of
       L moves Vt by about 1 mV at L = 0.5 um, so the pair alone gave 2.3 mV.
     - serious
     - Input devices 36/0.7 with 4 fingers (same 25 um2 of gate as 50/0.5,
       so the mode-change step does not grow), sinks and top sources with
       long channels and about 300 to 800 um2 each. The 300-sample sigma
       at tt is now 1.86 mV (fast) and 1.81 mV (low power).
     - ``make mismatch`` (``doc/mismatch.csv``); rows offset_fast, offset_lp
   * - R15
     - A folded branch cut off while the pair slewed. Each sink carried
       about the whole tail, and the fh fold node moved by 844 mV in the
       fast step at tt.
     - moderate
     - Sinks carry 1.5 times the tail in both modes, with 6 um channels.
       The fold nodes now move by 117 to 159 mV in the fast step and
       237 to 300 mV in the low-power step at the five corners.
     - ``fold_move_mv`` of settle_fast and settle_lp (no row); the planted
       ``tests/faults/sinks_low.patch`` (sinks of 24 units), which the
       model does not follow and which fails row model_fast
   * - R16
     - The model cannot read operating points on the extracted ota, because
       extraction renumbers devices.
     - serious
     - Every model parameter comes from node voltages and currents of the
       netlist that is compared, and gp, gn, hp and hn are labelled in the
       ota's top cell, with fg and fh, which fc_stage now brings out as
       ports so that the settle benches reach them on the extraction.
     - the labels: LVS of the drawn ota (``signoff run signoff/ota.toml``,
       item lvs:ota) and the settle benches' fold-node probes on the
       extraction; the model bench (``model/bench.py``) with the known
       answers of ``tests/test_model_bench.py``; rows model_fast and
       model_lp, met at tt, ss_hot and ss_cold on the extraction
   * - R17
     - The 70 % ring rule held at tt alone. Away from tt a ring peak that
       crosses the band moves the last exit by half a ring period.
     - serious
     - The sweep runs the settle benches at tt, ss_hot and ss_cold and keeps
       only sizes whose next ring peak is at most 70 % of the band at all
       three.
     - ``make sweep-cc``; the model bench prints the ring ratio of the model
       and of the transistors in each mode (``*_model_ring``,
       ``*_transistor_ring``)
   * - R18
     - Table I of "Amplifier slew rate and frequency dependent gain effects
       in switched-capacitor circuits" (Application example) cannot be met with the last
       exit, and the stored text of its eq. 23 and 26 has errors.
     - moderate
     - The model computes the paper's figures with the corrected equations
       and keeps the last exit as the product figure.
     - ``TableITest`` of ``tests/test_model.py``: T_s within 2 % in every
       row, T_set within 5 % at C_f = 1 to 4 pF, and the 5 pF row (+8.2 %)
       a listed miss; the last exit lies within half a ring period below
       the paper's settling time
   * - R19
     - The planted circuit fault first planned, the fast-mode Rz switch on
       the wrong phase, costs about 4 deg and escapes the rows.
     - serious
     - C1 returned to vss instead of out is planted. It costs 17 to 21 deg
       in low power at every corner, and fails pm_fast as well.
     - ``[[fault]]`` on row pm_lp (``tests/faults/miller_c1_to_vss.patch``)
   * - R20
     - The kit's LU.b check passes a long N+ area that reaches past 20 um
       from a tie.
     - moderate
     - ``layout/lu_b.py`` measures the largest distance from any point of
       N+ Activ in PWell to the nearest pSD-PWell tie, with the kit deck's
       own derivations of both. The drawn ota reads 10.6 um against 20 um.
       The wide-line spacing rules run in the kit's deck as written, so
       there is no script of our own for them.
     - ``make test`` (``tests/test_lu_b.py``: the drawn ota, a 25 um strip
       that must fail, and known answers drawn at run time)
   * - R21
     - An input device of 5 fingers cannot be drawn common-centroid.
     - moderate
     - Each input device has 4 fingers of 9 um (36/0.7 in all), drawn as
       ABBAABBA in one row with a dummy at each end and every finger in
       one orientation.
     - LVS of the drawn ota (``signoff run signoff/ota.toml``, item
       lvs:ota); rows offset_fast and offset_lp on the extraction; the
       planted ``tests/faults/pair_finger_to_inp.patch``, caught by lvs:ota
   * - R22
     - A mode change moves out once by 1.5 to 2 mV, so the first transfer
       after a change reads up to about 0.2 % against 0.02 % elsewhere.
     - minor
     - The input devices keep 25 um2 of gate. The datasheet states the
       step with the mode-change rule.
     - integrate bench (rows function_tt, function); ``doc/datasheet.rst``
   * - R23
     - The second piece of work as first drafted held more than one step.
     - serious
     - Split into the closure of corners and mismatch on the schematic (with
       the circuit fault), the drawing and extraction (with the layout
       fault), then the model and datasheet.
     - the order of the work

Review of the modes and the macro
---------------------------------

The signed-off integrator was read once more before reset and power-down were added: a clean-clone
CI run, the extracted ota's netlist, the integrate waveform at tt with vg, modeq and vbn, and the
low-power step at ff_hot. The plan for reset, power-down and the drawn macro was then read against
the same three classes of fault. The rows named below are the project's own, in
``signoff/sc_integrator.toml``. Figures come from ``signoff sim`` runs of the named bench on the
extracted ota unless another source is named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - Low-power wake-up takes 5 to 8 us at ss_cold, because vbnc and vbpc charge from a small
       share of the reference once vbn is up. A low ``rst`` would also release reset on the
       first p1 edge after ``pd`` falls, before vbn is up.
     - serious
     - The reset latch ignores ``rst`` for a count of p1 edges after ``pd`` falls: 4 in fast
       mode and 2 in low power (the busy multiplexer of ``nonoverlap`` taps stage 4 or stage 2
       of the wake count). With the fast count at 2 the first transfers read 50 %
       at ss_cold, at 3 they read 0.027 % at ss_cold and 0.10 % at ff_hot, so 4 keeps one
       edge of margin. The low-power count gives at least 1.5 clock periods (12 us).
     - wake_fast and wake_lp benches (rows wake_err_fast, wake_err_lp) with ``rst`` low
       throughout and ``pd`` falling while ``clk`` is low; the planted
       ``tests/faults/wake_count_fast_tap.patch``
   * - R25
     - Steering the bench current to a rail fails idd_pd: to vss it takes 5 uA from vdd, to
       vdd it leaves the reference diode on.
     - serious
     - A series PMOS (M21 in bias_dist) opens the path from the pin to the diode, M22 pulls
       the pin to vdd and M23 pulls vbn to vss. The bench source stays on vdd.
     - power_down bench (rows idd_pd_tt, idd_pd, pd_ibias_pin)
   * - R26
     - reset_err taken as out - vcm holds the offset, the charge of a mode change latched on
       the releasing edge, and Sr's own injection.
     - moderate
     - reset_err is out - vg. Sr stays closed through a p1 edge that changes modeq. The
       release first left -3.2 mV on Cint at ss_hot and -2.0 mV at ff_hot, which was not Sr's
       own charge (R31).
     - reset_fast, reset_lp and reset_mode benches (rows reset_err_fast, reset_err_lp,
       reset_err_mode), and reset_sample on 30 mismatch samples at tt (row reset_err_samples)
   * - R27
     - The reset latch starts unknown in the existing benches, and a set latch discharges Cint
       before the first step.
     - moderate
     - Every deck that ties ``rst`` and ``pd`` low sets the reset latch open (``rq``) and the
       wake count full (``ws1`` to ``ws4``) with ``.ic``. The power-down, reset and wake
       benches raise ``pd`` in the transient, because with ``pd`` high from the start the
       operating point has no solution.
     - settle_fast at tt with ``rq`` forced set by ``.ic`` stops at its guard (out 1.20 V
       before the step, not 0.6 V); with the ``.ic`` as committed it reads as before
   * - R28
     - The macro misses 30,000 um2 with a supply ring.
     - moderate
     - A per-block area table in the plan. As drawn, sc_network is 5,886 um2 (budget 6,000),
       bias_dist 2,186 um2 (2,500), nonoverlap 948 um2 (1,500) and the ota 11,669 um2
       (15,000).
     - the area figure of each cell's configuration (``signoff/sc_network.toml``,
       ``signoff/nonoverlap.toml``, ``signoff/bias_dist.toml`` and ``signoff/ota.toml`` hold it
       to the table as a goal), and of the macro's (``signoff/sc_integrator_macro.toml``, 29,990
       um2 against 30,000 with no supply ring)
   * - R29
     - The first fast transfer after a mode change read 0.139 % at tt. The cause is a charge
       of about 3 fC that the input pair's gate moves onto Cint as the tail node moves 80 mV
       between the modes, not the slow bias alone.
     - serious
     - 24 fF from vg to vbpx, a copy of the vbp diode that moves the other way by about 1.5
       times the tail node, returns the charge (``xcomp`` in ``spice/sc_network.spice``).
     - integrate bench (row mode_step, steps 5 and 9)
   * - R30
     - In low power out moved by 1.6 mV in a hold at tt.
     - serious
     - That hold was the one with the change to low power, so the fix of R29 mends it. The
       ordinary low-power holds at ff_hot then still moved about 0.7 mV, mostly at S4's
       opening. S4 now has seven dummy units instead of six, which gives 0.038 % there.
     - integrate bench (row hold_step at five corners)
   * - R31
     - Found while closing R26. When S1 closes at the start of p1 the top plate of Cs jumped
       from 1.2 V to 3.11 V at ss_hot (vin 2.4 V after vref 0 V), because one S2 unit could not
       hold it, and S4's PMOS, with its gate at vdd, conducted from the top side. Sr released
       at that edge left that charge on Cint. In ordinary operation the same charge reaches
       vg in every such sample.
     - serious
     - S2 is four tgate units, so the top plate stays at or below 2.43 V. The release then
       leaves -0.115 mV at ss_hot and -0.218 mV at ff_hot.
     - reset_fast at five corners (row reset_err_fast); ``doc/failures.rst``, "Top plate above
       vdd after the reset release"
   * - R32
     - Wake-up time stated for ``pd`` falling while ``clk`` is low alone; with ``clk`` high an
       immediate p1 is the first wake edge.
     - minor
     - Documents state 3.5 to 4.5 periods (fast), 1.5 to 2.5 (low power).
     - no row holds it
