Design failures
===============

Each entry is a failure met while the integrator was brought up on transistors,
with the run that showed it, its cause and the fix that stands in the design.

Operating point lost without ``noopiter``
-----------------------------------------

With ``method=gear reltol=1e-4`` alone, the benches' operating point failed in
Newton iteration and ngspice fell back to a transient operating point. That
point left ``out`` at 1.74 V instead of the 0.6 V set by ``.ic``, so the settle
and integrate benches stopped at their 5 mV pre-step check. The fix is
``noopiter`` in ``[spice] options``, which goes straight to gmin and source
stepping and reaches the right point at every corner run so far.

Loop bench with 10 Gohm alone
-----------------------------

The loop bench first closed the DC path from ``out`` to ``vg`` with 10 Gohm
alone. Newton iteration found no operating point with it, and the fallback
again gave a saturated op amp. The path is now 1 kohm in series with 1 MH,
which is a plain short at DC and over 6 Gohm above 1 kHz, so the loop gain
near crossover is unchanged. The bench checks that ``out`` is 1.2 V within
10 mV in each mode and phase before each AC run.

Early phases lagging their main phases
--------------------------------------

The first nonoverlap cell took ``p1e`` and ``p2e`` from a point after the main
phase buffers, so the early phases opened the top-plate switches a few
nanoseconds after the bottom-plate switches had moved. While the top plate
floated the bottom plate moved, and the integrate bench at tt gave 1.8 %
error on the +1.2 V steps. The early phases are now buffered from the latch
stage ahead of the main phases, so they lead ``p1`` and ``p2`` on both edges.
The planted fault ``tests/faults/nonoverlap_no_lead.patch`` brings this back
for ``p2e`` and is caught by row function_tt (2.80 % in that run).

Removing the non-overlap gap alone is not caught
------------------------------------------------

A first planted fault made the two phases overlap by taking ``p2e`` from the
clock's complement. The integrate bench at tt moved by only 0.20 %, under
the 0.25 % limit, because bottom-plate sampling tolerates S1/S3 and S2/S4
overlapping for a few nanoseconds. The planted fault was changed to the
lagging early phase above, which the function row catches. The design was
not changed for it.

Step at every mode change from input-pair gate charge
-----------------------------------------------------

The first input pair (50/1, body on the tail) moved its gate-channel charge
when the mode switched the tail current from 25.7 to 4.4 uA. That charge
reached ``vg`` and put a 7.7 mV jump on ``out`` at each mode change, so the
first step after a change was the worst one of the integrate bench. The pair
is now 50/0.5 with its body on ``vdd``, which takes the jump to 1.7 mV. The
first fast transfer after the change back is still the worst step of the
integrate bench (0.171 % at tt in the sign-off run of the README).
Shorter pairs gave less (40/0.5, 1.5 mV and 24/0.5, 1.1 mV) but cost offset,
which is 2.69 mV sigma at tt with the 50/0.5 pair against the 3 mV limit.

rppd body on a global substrate net
-----------------------------------

The kit's rppd symbol names its body ``sub!``. That global net had no source
in the benches and left the resistors floating in the netlist. The Miller
resistors now tie their body to ``vss`` through the cell's port.

S2 on-resistance out of its window at ff_cold
---------------------------------------------

The S2 unit was sized for 10 to 20 kohm so that it injects little charge. A
deck of the unit alone, run at the four corners while it was sized and not
kept, read 4.75 kohm at ff_cold and 18.9 kohm at ss_hot, so it misses the
low end of the window at ff_cold. Its injection there was at most 0.14 fC,
under the 1.2 fC budget, so the unit stands for now. The integrate bench
prints ``inj_step_pct`` at every corner to watch it.

S2 was kept as it is, and the 10 to 20 kohm window no longer stands as a
requirement of its own. What the window was for is the injection budget of
0.05 % of the step, and ``inj_step_pct`` stays inside it at the five corners
(largest 0.041 % at ff_hot, -0.034 % at ff_cold, in the sign-off run of the
README) and at the three crossings (largest -0.036 % at ss_hot_hv, in
``doc/crossings.csv``).

Switch element open in the loop test's AC run
----------------------------------------------

The known-answer circuit of the loop bench first switched its extra
capacitor with a voltage-controlled switch (S element). In the AC run that
switch stayed open whatever its control, so the transfer network read like
hold. The capacitor now hangs on a B source whose current follows the phase.

Settle bench start at ss_cold
-----------------------------

With the Miller network changed so that low power has the smaller Cc, the
settle_fast bench at ss_cold stopped at its pre-step check (out at 0.561 V).
The ``.ic`` on ``vg`` opens the loop at the operating point, so the op amp's
inner nodes sit at a rail and ``out`` drops to 20 mV within 2 ns of the
start. The mode latch powered up in low power there, and the op amp had not
pulled ``vg`` back to 1.2 V when the first p1 edge came at 0.5 us, so Cint
kept the difference. The first p1 edge now comes at 2 us. The same run then
gave 161.6 ns and 0 % error at ss_cold.

Settled value taken along a leakage ramp
----------------------------------------

The settle_lp bench at ss_hot read 0.13 % error and a settling time of
10.6 us. Junction leakage of S4 and its dummies (about 0.13 nA on ``vg`` at
ss, 125 C) ramps ``out`` by 1.6 mV over the stretched transfer, and the bench
took the end of that transfer as the settled value. The settled value now
follows the ramp back to the end of the normal transfer, measured between
the middle and the end of the stretched one, and the band follows the same
line. With the Miller network of that time, the same corner then gave
847 ns and under 0.0001 %.

Hold-phase margin at ff_hot
---------------------------

The fifth corner (ff, 2.7 V, 125 C, bcs passives) read 46.2 deg (fast) and
47.5 deg (low power) in the hold phase on the first circuit, against 50 deg in
the budget. Three things add up there. The bcs capacitors lower Cc, so
crossover moves up. The hot output devices lose gm, so 1/gm2 grows, while the
bcs rppd shrinks, so Rz of each branch fell to about 1/gm of its device and
the Miller zero left the left half-plane. The NMOS cascodes also sat at the
edge of triode (0.174 V across them against a VDS,sat of 0.176 V). Raising
Rz alone in fast mode to 1.8 times its value bought 5 deg at every corner but
left ff_hot 8 deg under tt, so the corner gap is the capacitors' and is paid
with Cc. Rz is now about twice 1/gm of its output device at tt in both modes,
the vbnc diode is wider (1.3/20) so the cascodes keep 0.05 V at ff_hot, and
Cc was swept again on five corners.

Offset set by the input devices' length
---------------------------------------

The 300-sample offset run of the first circuit gave 2.55 mV (fast) at tt,
where hand sums over the kit's Vt mismatch gave 1.7 mV. A run that moved
one device at a time showed the missing part: the kit draws L of every device
with 3 nm sigma, and at L = 0.5 um 3 nm of L moves the input device's Vt by
about 1 mV through the short-channel roll-off. That alone put the pair at
2.3 mV, so no change of the sinks and top sources could reach the 2 mV
budget with the 50/0.5 pair. The same run gave 0.66 mV for 3 nm at L = 0.7
and 0.37 mV at L = 1.

Wider pair brought the mode-change step back
--------------------------------------------

A 50/1 pair (50 um2 of gate) cut the pair's offset to 1.04 mV, but the first
fast transfer after the change back from low power read 0.345 % in the
integrate bench at tt, over the 0.25 % limit, because twice the gate charge
moves when the tail current changes. The input devices are now 36/0.7, with
the 25 um2 of gate that 50/0.5 had, and the same step reads 0.182 %.

Fold node moves in slewing
--------------------------

With each sink at about the whole tail, the fh fold node moved by 844 mV in
the fast step at tt (settle_fast, ``fold_move_mv``, run on the first circuit
with today's bench), because the slewing pair left the sink short of current
and the cascode cut off. The sinks now carry 1.5 times the tail and the same
figure reads 143 mV. Larger sinks then asked for more top-source
current (the tail's worth per side), so the floating class-AB sources went
from 3 to 5 fingers to keep their share and the output quiescent current.

Low-power current with the larger sinks
---------------------------------------

Sinks at 1.5 times the tail raised the folded stage's current by half. In
fast mode the tail went from 24 to 20 units to stay under 120 uA, but low
power would have reached about 22 uA against 20.8 uA. The low-power ratio of
the bias mirrors is now 1/7 (30 more units on the vbn diode), which gives
20.0 uA at tt. Rz in low power follows the output devices' lower gm.

Integrate bench start at ss_cold and ff_hot
-------------------------------------------

With the low-power tail down to 3 uA, the integrate bench stopped at its
pre-step check at ss_cold and ff_hot (out at 0.43 V and 0.42 V) and at the
crossing ss_cold_bcs (0.47 V). It is the start seen earlier in the settle
benches: the mode latch powers up in low power, the op amp's inner nodes
start at a rail after the release of ``.ic``, and the first p1 edge at
0.5 us came before the slow low-power stage had pulled ``vg`` back. Every
time of the bench's stimulus now comes 1.5 us later, so the first p1 edge is
at 2 us as in the settle benches, and the bench's tests moved with it.

The two Cc sweeps alternating
-----------------------------

C2 and C4 are held at the rails in low power, so the fast-mode extra loads
``out`` in low power too. With 50 fF there, the low-power sweep chose 700 fF
per branch (ring 0.68 of the band at ss_cold). With 700 fF in C1 and C3 the
fast-mode sweep chose 100 fF, and with that load 700 fF rang to 0.79 at
ss_cold, so the low-power sweep went back to 750 fF, where the fast-mode
sweep chooses 50 fF again. The design takes 750 fF and 50 fF, which both
sweeps allow, with the low-power ring at 0.27 of the band at ss_cold rather
than on the edge of a notch.

PCell width taken per finger
----------------------------

The first drawing of the ota gave every multi-finger device a tenth or a
twentieth of its width, and the kit's DRC flagged the contact stripes of
those devices for M1.d (minimum area). The SG13_dev transistor PCells take
``w`` as the total width over all fingers, as the schematic does, while the
layout script passed the width of one finger. The script now passes the
finger width times ``ng``.

nBuLay bred by an NWell notch
-----------------------------

With the tail and the input pair drawn in an NWell of their own, each row
drew its own NWell rectangle, and the two rows differ in width. The kit's
deck grows nBuLay from NWell shrunk by 1.495 um and grown by 0.495 um, so the
step between the two rectangles left two nBuLay pieces closer than NBL.b
allows. One rectangle now covers each group of adjacent PMOS rows.

Via pads wider than their trunk
-------------------------------

The trunks were 0.3 um wide and the Via2 and Via3 landing pads 0.4 um, so
two connections to the out trunk 0.5 um apart left a 0.1 um notch in Metal3
(M3.b). The trunks are now 0.4 um wide, as wide as the pads.

Miller resistors left open at their pads
----------------------------------------

The first LVS of the drawn ota found one rppd end missing on gp and gn. The
resistor pads were stacked up to Metal3, but the line to the trunks runs on
Metal4, so the stack needed Via3 as well. The stack now goes from Metal1 to
Metal4.

Phase margin spent by the first floorplan
-----------------------------------------

The first floorplan put the input pair and the tail at the top of the PMOS
rows, so the fold nodes ran the whole height of the cell, and the trunks of
gn and hp were neighbours. On that extraction the loop bench read 49.7 deg
(fast mode, hold, ff_hot) against 50.7 deg on the schematic. Removing the
extracted capacitances by groups in the same deck showed about 1.3 deg on
the fold nodes, 1.1 deg on gp and gn and 1.0 deg on hp and hn, of which the
gn to hp coupling alone was 0.4 deg. The tail and the pair now sit in an
NWell of their own below the sinks, the sink rows carry vss between the fh
and fg tracks, and quiet trunks (bias lines) separate gp, gn, hp, hn, fg
and fh. The same bench reads 50.2 deg.

Fold-node probes lost on the extraction
---------------------------------------

The settle benches probed ``v(xdut.xota.xfc.fh)``. On the extracted ota
that net is ``xfc_fh`` inside ``xdut.xota``, two levels below the bench,
and signoff did not map the probe, so every settle run stopped with "no
such vector". fc_stage now has ``fg`` and ``fh`` as ports, so the fold nodes
are nets of the ota itself, named the same on the schematic and on the
extraction, and they are labelled in the top cell.

Mode latch powering up in low power
-----------------------------------

On the extracted ota the mode latch of nonoverlap came out of the operating
point in low power in settle_fast at tt. The first p1 edge at 2 us set fast
mode, but the bias was still ramping at the step 0.5 us later, and the
bench read 81.8 uA and a settling error of 0.0097 %. The latch powers up
either way, and which way depends on the whole netlist. The settle benches
now start the latch's slave node ``sl`` in the mode under test with
``.ic``, and settle_fast reads 105.7 uA again.

Circuit fault hidden by the layout
----------------------------------

Once the ota was simulated from its extraction, the planted Miller fault
(C1 returned to vss in the schematic) no longer reached any row, because
the rows simulate the drawing. The fault now makes the same slip in the
layout script and in the schematic, so LVS still matches and pm_lp sees it.

Layout script failing with exit code 0
--------------------------------------

KLayout in batch mode exits 0 when the script raises ``SystemExit`` with a
message, so a failed check in the layout script would have let make go on
with no GDS. The script raises ``RuntimeError`` instead, which makes KLayout
exit 1.

Hold margin at ff_hot thin on the extraction
--------------------------------------------

With the second floorplan and a Metal5 bottom plate of its own for each
Miller capacitor (so that a plate can be moved in a planted fault), the
whole run read 50.06 deg in fast-mode hold at ff_hot, against 52.6 deg
with every extracted capacitance removed. Lengthening the fast-mode Rz on
the extracted deck moved that figure by about 1 deg per 2 um of R1 and R3.
R1 = 30 um with R3 = 26 um gave 52.3 deg, but the fast step at ss_cold then
rang to 0.88 of the band (tsettle 152 ns), past the 70 % rule. R1 = 30 um
with R3 = 24 um gives 51.8 deg, and the rings stay at 0.31, 0.29 and 0.02
of the band at tt, ss_hot and ss_cold. Cc is unchanged.

Model fast by a quarter with the output pole alone
--------------------------------------------------

The first model bench took the second pole from the output admittance of the
op amp under two loads, the pole of the output node with the inputs at AC
ground. On the extracted ota at tt that pole sits near 27 MHz, and the model
settled the fast step in 129 ns against 172 ns on the transistors (about
-25 %), and the low-power step in 740 ns against 866 ns. The transistors
overshoot once and then creep into the band over some 40 ns, which points at
the pole of the current mirror on hp (its top sources carry 288 um2 of gate
each) and at the fold poles, none of which the two-pole model holds. The loop
bench's 66.5 deg in transfer against the 72.6 deg that the output pole alone
gives says the same. The bench now takes the second pole as the equivalent
pole that gives the measured open-loop phase at the transfer loop's
crossover, under 2 and 3 pF, and the model agrees within 4 % at tt, ss_hot
and ss_cold.

Miller form of the two-load fit
-------------------------------

Fitting 1/w2 = (CL (1 + C1/Cf) + C1) / gm2 to the equivalent pole at two
loads gave C1 of 5.4 pF (fast) and 27 pF (low power) at tt, because most of
the extra lag does not scale with the load, and with one Miller resistor
shorted the fit asked for a negative gm2 and stopped the bench. The fit is
now w2 = gm2 / (CL + Cx), which holds on every netlist tried, and C1 is the
gp/gn capacitance that gives the same pole at the transfer load (455 fF fast,
504 fF low power at tt). gm2 then reads the output conductance gm2 Cf /
(Cf + C1) of a plain Miller stage, a listed miss of the bench tests.

Planted Rz slip followed by the model
-------------------------------------

The circuit slip first planned for the model rows was one Miller branch's Rz
shorted. With the equivalent second pole the model follows the lost phase:
with R1 shorted on the extracted ota the transistors settle the fast step in
204 ns and the model in 228 ns, 11.8 % apart, inside the 15 % row. The slip
taken instead starves the folded cascode in slewing, a large-signal effect
that no small-signal parameter carries. Sinks of 20 units, like the tail,
stopped the low-power step at ss_cold on the extraction (``out`` sat at
1.78 V before the step), so the bench gave no figure there. Sinks of
24 units, 1.2 times the tail, run at every corner: the fast step then takes
222 ns against the model's 173 ns at tt (22.3 %) and 198 ns against 143 ns
at ss_cold (28.0 %), and the planted fault fails row model_fast.

Model noise integrated past crossover
-------------------------------------

The op amp's input-referred density from ``.noise`` climbs above crossover as
the open-loop gain falls (42 uV/rtHz at 1 GHz in low power). Integrated over
one closed-loop pole to 1 GHz it gave 3.9 mV rms per sample in low power.
The closed loop does not shape the output stage's noise by that pole, so the
bench integrates only to ten closed-loop bandwidths, which gives 248 uV.

Slew run stalled on the schematic ota
-------------------------------------

The op amp deck holds its DC loop with 1 Gohm and 1 F, which keeps the loop
open down to 0.1 Hz. The transient of the slew rate then stopped at its first
step ("timestep too small") on the schematic ota, though not on the extracted
one. The slew run lowers the capacitor to 1 pF, because in 3 us the servo node
still moves by under 10 mV.

Mode change charged onto Cint
-----------------------------

The first transfer after a mode change read 0.139 % (low power to fast,
step 9) and 0.108 % (fast to low power, step 5) in the integrate bench at tt
on the extracted ota, against about 0.02 % for the other steps. The bias was
still moving 0.5 us after the latch (vbn 14 mV, vbpc 77 mV and vbnc 52 mV
short of their fast-mode levels), but most of the error is a charge that a
faster bias would only have moved earlier. In the hold where the latch
changes, ``out - vg`` moved by -1.24 mV (to fast) and +1.59 mV (to low
power), about 3 fC on Cint, and stayed there. With ``vg`` held, the input
device's gate follows the tail node, which moves by 80 mV between the modes
(about 36 fF of gate). The fold node's 111 mV move adds about 0.3 fC through
the drain overlap.

The charge is now returned by a 24 fF MIM capacitor (``xcomp`` in
sc_network) from ``vg`` to ``vbpx``, a copy of the ``vbp`` diode in bias_dist
(one 4/1 PMOS unit fed by one unit of ``vbn``). ``vbp`` moves the other way by 1.42
to 1.60 times the tail's move at the five corners, so the two charges track.
The capacitor first went straight to ``vbp``. That gave the same steps, but
the transfer's swing on ``vg`` then reached the tail through ``vbp``, and the
fold-node move in the step rose from 130 to 332 mV (fast) and from 210 to
560 mV (low power) at tt. The copy costs 1.0 uA in fast mode and 0.14 uA in
low power. Steps 9 and 5 now read 0.019 % and 0.013 % at tt, 0.005 % and 0.016 % at
ss_cold and 0.078 % and 0.012 % at ff_hot. The bench's first step, which follows the
power-up latch in low power and the start from ``.ic``, still reads 0.138 %
at tt.

Hold move after the change to low power
---------------------------------------

In the integrate bench at tt, ``out`` moved by 1.59 mV in the low-power hold
after the +1.2 V transfer at 14 us, against 0.02 to 0.12 mV in the other
holds. That hold is the one in which the latch changes to low power, and the
move is the mode-change charge above. S4's opening moves ``out`` by under
0.1 mV there, and the rest follows the tail node over the next 0.5 us. With
``xcomp`` the same hold moves 0.13 mV. Holds without a mode change stay under
0.35 mV at tt and ss_cold. At ff_hot the low-power holds move 0.64 mV (after
+1.2 V) and 0.59 mV (after -1.2 V), of which S4's opening is about 0.39 mV
and the rest a ramp of about 0.06 mV/us from about 0.12 nA of leakage on
``vg``. That missed the 0.6 mV of hold_step.

With S2 at four units (below) the figure stayed at 0.058 % at ff_hot. The part at S4's opening is
the charge that the dummies do not take back at 2.7 V and 125 C, so the dummy count was varied
(integrate bench, ff_hot, hold_step): five units 0.080 %, six 0.058 %, seven 0.038 %. Seven were
kept. At the other corners seven read 0.009 % (tt), 0.026 % (ss_hot), 0.009 % (ss_cold) and
0.031 % (ff_cold), and inj_step_pct stays within 0.013 %.

Operating point in power-down
-----------------------------

The first power-down bench started with ``pd`` high and stopped at its operating point ("Transient
op failed, timestep too small") at tt, with every node at nan. In power-down most nodes of the op
amp and the bias float between off devices, so the matrix has no solution without a shunt. With
``.option rshunt=1e12`` the point was found, which shows the cause. The power-down, reset and wake
benches now start with ``pd`` low, the latches set by ``.ic``, and raise ``pd`` in the transient,
which is also the order in which a chip powers a channel down.

Top plate above vdd after the reset release
-------------------------------------------

The reset_fast bench read ``err_mv`` of 3.19 mV at ss_hot and 2.0 mV at
ff_hot (both 2.7 V, 125 C), against 0.37 mV at tt, 0.73 mV at ff_cold and
0.006 mV at ss_cold, with ``out - vg`` negative at both hot corners. Sr opens
on rising ``a1``, about 3 ns before ``p1`` rises. When S1 then closes, the
bottom plate of Cs goes from vref (0 V) to vin (2.4 V) in about 2 ns, and the
single S2 unit cannot hold the top plate, which rose from 1.18 V to 3.11 V at
ss_hot. S4's PMOS has its gate at vdd, so with the top plate 0.41 V above vdd
it conducts from the top side. In the 3 ns before the top plate fell back
below about 2.85 V, ``out - vg`` moved by -2.9 mV (about 6 fC on Cint), and
it ended at -3.19 mV. Charge that reaches ``vg`` after Sr has opened stays
on Cint.

Scratch copies of the ss_hot deck told the suspects apart. With S4's PMOS
removed, ``out - vg`` moved by +0.09 mV over the same interval. With vcm
driven ideally instead of through 100 ohm, the result was still -3.07 mV, so
the +17 mV glitch on vcm is not the cause. Sr opened alone in mid-p1 had
left only -0.16 mV.

The attempts, with ``err_mv`` at tt, ss_hot, ss_cold, ff_cold and ff_hot in
mV (figures not run are left blank, and the sign is that of ``out - vg``):

.. list-table::
   :header-rows: 1
   :widths: 44 11 11 11 11 12

   * - change
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - none (S2 one unit, Sr three units)
     - 0.37
     - -3.19
     - 0.006
     - 0.73
     - -2.0
   * - Sr as two units of NMOS 1/0.45 and PMOS 1/0.4
     -
     - -2.1
     -
     -
     -
   * - Sr NMOS 2/0.45
     -
     - -0.8
     -
     - +5.4
     -
   * - six stages in the p1 delay chain (``ND``)
     -
     - no change
     -
     -
     -
   * - S2 two units (scratch deck, top plate at most 2.83 V)
     -
     - -0.117
     -
     -
     -
   * - S2 eight units (scratch deck, top plate at most 2.07 V)
     -
     - -0.114
     -
     -
     -
   * - S2 four units (top plate at most 2.43 V in the scratch deck)
     - 0.370
     - -0.115
     - -0.002
     - 0.729
     - -0.218

S2 is now four units. The residue at ss_hot (-0.11 mV) is the same for two,
four and eight units, so once the top plate stays near vdd the PMOS path is
gone. Four units were kept rather than two for the headroom, 0.27 V below vdd
at ss_hot against 0.13 V above it. A sample of vin = 0 V after vref = 2.4 V
drives the top plate below vss instead, where S4's NMOS (gate at vss) would
conduct in the same way. The integrate bench takes such a sample at 5 us. S2's own
injection grows four times, from 0.14 fC for one unit at ff_cold to about
0.6 fC, inside the 1.2 fC budget.

Time step in the low-power wake deck
------------------------------------

The low-power reset, mode-release and wake decks were first run with a largest time step of
10 ns instead of 4 ns, which took a fifth off their time and gave the same figures at tt. In the
sign-off run the wake deck then stopped at ff_cold on "timestep too small" at the release edge
(node ibias, 20.0006 us). With 4 ns it runs at every corner (0.014 % at ff_cold), so the wake deck
keeps 4 ns. The reset and mode-release decks ran at every corner with 10 ns.

bias_dist over its area budget
------------------------------

The first drawing of bias_dist took 4,854 um2 against a budget of 2,500 um2. Every 4/6 unit had a
diffusion of its own, M3 alone was thirty such units, every row ended in two 4/6 dummies, and the
PMOS row and the row of long vbnc diodes left much of the 74 um width empty. Only M3's current
ratio to M2 sets the low-power currents, so M3 is now 72.9/3 um in 18 fingers, a quarter of its
former gate, with the width trimmed until the low-power error is even between ff_cold (7.6 %) and
ss_cold (7.1 %). Units that meet on a source stripe now share it, which takes a 4/6 unit from
7.28 um of row to 6.38 um, and an output of one unit ends its diffusion where it stands. M3 is one
14-finger chain in a row of its own and four fingers beside the mirror's units. The row-end dummies
are 1 um long. The long M10 and M19 with their switches and pulls set one NMOS row of about 54 um,
M8 and M17 with the vbp mirror set the single PMOS row, and the cell is four NMOS rows in two pairs
under that PMOS row. The sign-off run of the bias_dist configuration gives 2,186 um2.

PMOS gates off their NMOS gates in shared diffusion
---------------------------------------------------

The first nonoverlap layout drew each multi-input gate as one diffusion chain
per side. The HV NMOS steps 0.83 um from gate to gate and the HV PMOS 0.78 um,
so each PMOS gate sat 0.05 um further off its NMOS gate along the chain, and
the poly contacts of the three- and four-input gates came within 0.145 um of
the stripe pads beside them (M1.b, nine places). The same chains left a 0.015 um
pSD gap between neighbouring gates (pSD.b) and 0.3 um stripes on the inner
nodes too small for M1.d. Multi-input gates are now drawn one device per
column at a common pitch, with NMOS and PMOS on one centre line and the inner
nodes bridged in Metal1.

pSD of the substrate tap too close to the NMOS gates
----------------------------------------------------

With the NMOS activ 0.5 um above the tap line, the pSD of the ptap ended
0.32 um from every NMOS gate, against 0.40 um for pSD.j1 inside
ThickGateOx (92 places). The NMOS activ now starts 0.6 um above the tap line.

Cs over Cint low on the first drawing of sc_network
---------------------------------------------------

The first drawing of the capacitor row and the switch array gave Cs/Cint 0.1 % low at ff_cold
(cap_ratio, -0.106 %), and on the integrator the steady steps read 0.1 % low as well, which took
mode_step to 0.123 % at tt. Extracting the row and the array apart with Magic showed that each
MIM unit carries about 1.9 fF of its own from the top plate's metal to the bottom plate, which
does not move the ratio, while another 2 fF sat across Cint. Most of it (1.6 fF in the array
alone) came from Sr, whose out and vg stripes ran side by side down to their two Metal2 tracks
below the active, and about 0.2 fF from out's Metal3 line in the channel beside vg's line. vg now
runs on TopMetal1 over the array, out on Metal4 below it, and Sr takes out on a track above its
active, so its stripes meet vg's only over the channel.

The bench first drove ``vref`` with S3 and S4 closed, which counts the coupling from the bottom
plate to vg as part of Cs. That charge returns in the next sampling phase, so the integrator does
not see it, and the bench now subtracts a second run with S4 open. On that measure the ratio was
still 0.05 % low, from the fringe that Sr keeps across Cint. A device held off across Cs (Sr's
twin) adds the same kind of fringe on Cs's side. Two tgate units read 0.1 % high and one unit
0.06 % high, so the twin is one PMOS finger, and the ratio reads -0.01 %. With the twin as a
tgate unit, mode_step read 0.121 % at ss_hot, because the hot corners' step errors are positive.

The extraction also showed p2e coupling to vg 0.15 fF more than p2eb, from the PMOS dummies' wide
fingers. Evening the two with a Metal3 spur of p2eb over vg's track took hold_step at ff_hot from
0.052 % to 0.070 %, so the residue of S4's opening there had the other sign. The spur now carries
p2e instead (p2e 1.25 fF, p2eb 0.99 fF), and hold_step reads 0.038 % at ff_hot. The coupling from
the bottom plate to vg (0.5 fF at first), which moves out while S1 samples, came down to 0.26 fF
with vg's line starting clear of S1 and S3 and 3.6 um between the bottom plates of Cs and Cint.
These figures are from the integrate bench at five corners (``signoff sim``, configuration
sc_integrator) and from cap_ratio (configuration sc_network).

Wake count one edge short on the drawn nonoverlap
-------------------------------------------------

With every cell extracted, the first sign-off run released reset on the fourth p1 edge after
``pd`` fell instead of the fifth at tt, ss_hot and ff_hot (wake_err_fast 0.39 to 0.64 %), while
the cold corners and the schematic were right. a1b, the clock of every latch's master, was driven
by the first delay inverter D11 (0.3/1.5 um NMOS) and carries about 60 fF as drawn. It fell so
late after a1 rose that the reset latch's master still passed ``rd`` while the last wake stage's
slave had already cleared ``busy``. D11 is now three times wider (0.9 and 1.8 um), and the release
is on the fifth edge at every corner run (tt, ss_hot and ff_hot with the drawn cell).

Operating point of the power-down bench at ss_cold
--------------------------------------------------

With the extracted switch array and bias cell, the power-down bench found no operating point at
ss_cold for the low-power latch state, after gmin and source stepping and the transient fallback.
The mode latch's slave now starts from ``.ic`` in the state that the mode pin asks for, and the
run converges (0.69 nA in power-down).

Time step of the mode-release deck on the extracted cells
---------------------------------------------------------

With every cell extracted, reset_mode stopped at ff_cold on "timestep too small" at node
``ibias_up`` (14 us and 18 us in two runs) with a largest step of 10 ns. A 1 pF capacitor on the
bench's ibias pins made it stop earlier (4 us). With 4 ns, as in the low-power wake deck, it runs
(0.58 mV at ff_cold).

First step of the integrate bench at tt
---------------------------------------

Once the benches simulated the merged extraction (``make reduced``), integrate read a worst step
error of 0.125 % at tt, against 0.034 % before, while the other corners moved by less than
0.02 %. The operating point had found the mode latch in low power. The first p1 edge latched fast
mode, and out was still moving when the bench took its reference level at 2.49 us, so step 0
read 1.5 mV short although its end value was within 0.2 mV of 1.8 V. The mode latch's slave now
starts from ``.ic`` in the state of the mode pin, as in every other bench, and the worst error
reads 0.036 % at tt and 0.031 % at ss_cold (``signoff sim``, configuration sc_integrator).

Time step of the low-power reset deck with the smaller M3
---------------------------------------------------------

With M3 at 72.9/3 um and the smaller drawing of bias_dist, reset_lp stopped at ff_cold on
"timestep too small" at node ``ibias``, on the first clock edge at 4 us, with a largest step of
10 ns. The same deck ran with the earlier bias_dist. With 4 ns, as in the mode-release and
low-power wake decks, it runs at all five corners, and reset_err_lp reads 0.575 mV at ff_cold
against 0.576 mV with the earlier cell. These runs simulated each finger of the extraction. The
merged extraction that the sign-off simulates had run the deck at ff_cold with 10 ns (0.571 mV),
and the deck keeps 4 ns there too.

Concurrent KLayout runs in the fault builds
-------------------------------------------

In the first CI run on the merged extractions, the build of the miller_c1_to_vss fault stopped in
the kit's PCell library with "No such file or directory: /tmp/via_stack_code_pre.py". The library
writes each preprocessed PCell module to one fixed name in the temporary folder and deletes it once
loaded, and the three fault builds ran KLayout at the same moment. Every KLayout run of the
Makefile now has a temporary folder of its own under ``build/tmp``.

Phase margin spent by the compacted ota
---------------------------------------

The first compaction of the ota (8,754 um2) put the Miller capacitors over the sinks and the
Miller resistors at the top of the right column, and laid the gp, gn, hp and hn tracks side by
side at 0.65 um pitch. The loop bench at ff_hot read 49.3 deg (fast mode, hold) and 50.1 deg
(low power) against 51.9 and 52.8 deg on the first drawing. We took the extracted capacitances
out of the merged netlist in groups, and put the first drawing's in their place net by net, with
the same bench. The couplings of gp, gn, hp and hn to one another and to their neighbours cost
the most, then the fold nodes, out, vbp and the Miller branch nodes.

A Metal4 plate on vss under the capacitors kept out off the sinks but loaded out with 94 fF,
which alone cost 0.65 deg. The capacitors now stand over bare field left of the sinks, with the
resistors under them, so that the gp, gn and branch-node trunks end near the middle of the
channel. The g and h tracks never lie beside each other, the gate buses have a pitch of 0.8 um,
the lower rows are aligned to their top for short gate poly, the tail and the pair sit at the
bottom next to the port pins, and the floating sources stand in ABBA pairs. On the cell as
committed (11,669 um2) the loop bench reads 52.0 deg in fast mode and 52.7 deg in low power at
ff_hot.

The macro over its area budget
------------------------------

The macro's floorplan stacks two rows: nonoverlap and sc_network over the phase channel, and the op
amp and bias_dist over the strap channel. The wider row sets the macro's width, so the area depends
on the op amp's shape as much as on its area. Around the first drawing of the op amp the macro
measured 247.4 x 237.1 um (58,639 um2), and the same script around a made-up op amp of 150 x 100 um
with its pins near its left edge measured 233.2 x 160.0 um (37,306 um2), against 30,000 um2. The op
amp was then compacted into a wide, low cell (190.6 x 61.2 um) with its pins in the middle of its
bottom edge, so its row is only 20 um taller than the strip and no strap has to turn past
nonoverlap. The macro now measures 247.5 x 121.3 um (29,990 um2). That leaves 10 um2, so a cell
that grows must be placed again before it is merged.

S4's charge in the hold on the macro's phase straps
---------------------------------------------------

The first sign-off run of the integrator on the macro's extraction missed hold_step at ff_cold: out
moved 0.98 mV (0.082 %) through the hold after a -1.2 V transfer, against 0.023 % with estimated
straps. The ten phase lines ran side by side in the phase channel, each beside its complement, and
p2e and p2eb coupled 16 fF along their whole length. A scratch copy of the bench at ff_cold that
saved the phases showed p2e falling 0.38 ns after p2eb rose (0.21 ns with estimated straps), with
0.29 ns edges. S4's NMOS then opened alone, and 1.4 fC stayed on Cint. Moving that one coupling to
ground in the netlist halved the move. p2e and p2eb now take the two ends of the channel, beside p1
and srb, which are still at that edge.
