thrift-settle datasheet
=======================

thrift-settle is the first-stage switched-capacitor integrator of a sensor readout chip on IHP
SG13G2. It samples ``vin`` on a 1 pF capacitor while ``clk`` is high and adds the charge to a 2 pF
integrating capacitor while ``clk`` is low, so ``out`` moves by half of ``vin - vref`` in every
cycle. It runs from 2.7 to 3.6 V over -40 to 125 C, in a fast mode at 1 MHz or a low-power mode at
125 kHz, and settles to 0.1 % in every charge transfer. The op amp is a PMOS-input folded cascode
with a class-AB output and a Miller network that switches with the mode.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 2.7 to 3.6 V
   * - ibias
     - input
     - 5 uA reference current, flowing into the pin from a source at vdd
   * - clk
     - input
     - high: sample ``vin`` (phase p1); low: charge transfer (phase p2); 1 MHz in fast mode,
       125 kHz in low-power mode, 50 % duty cycle
   * - mode
     - input
     - high: fast mode; low: low-power mode; latched at the start of p1
   * - rst
     - input
     - high: reset, latched at the start of p1 with ``mode``; Cint is shorted while it is latched
   * - pd
     - input
     - high: power-down, at once; overrides ``mode`` and ``rst``
   * - vcm
     - input
     - 1.2 V, the virtual ground and the op amp's common mode
   * - vin
     - input
     - signal, sampled on the bottom plate of Cs at the end of p1
   * - vref
     - input
     - reference, applied to the bottom plate of Cs in p2
   * - out
     - output
     - integrator output, 0.25 V to vdd - 0.25 V, for a next stage of 2 pF; high-impedance in
       power-down

``rst`` and ``pd`` swing from vss to vdd like ``clk`` and ``mode``. The testbenches drive all four
through 200 ohm with 2 ns edges.

Operation
---------

In p1 the bottom plate of Cs (1 pF) follows ``vin`` and its top plate sits at ``vcm``. The top-plate
switch opens first (``p1e``), so the charge is fixed by the top plate alone. In p2 the bottom plate
goes to ``vref`` and the top plate to the virtual ground, and the op amp moves the charge onto Cint
(2 pF). A non-overlap gap of a few nanoseconds separates the phases, and the transfer starts about
7 ns after the falling edge of ``clk``.

The output follows ``out[n] = out[n-1] + (Cs/Cint) (vin[n] - vref[n])``, where ``vin[n]`` is the
value at the end of p1 and ``vref[n]`` the value in the following p2. As a transfer function from
the sample instant to ``out`` at the end of p2 this is the non-inverting delayed integrator

.. math::

   H(z) = \frac{C_s}{C_{int}} \, \frac{z^{-1/2}}{1 - z^{-1}}, \qquad \frac{C_s}{C_{int}} = 0.5,

type D of Table 1 in "Analog models for analysis and design of some switch capacitor circuits"
(section 3), with the half-period delay between sampling and transfer. The DC gain of the op amp,
over 105 dB at every corner, moves the pole at z = 1 by less than 1e-5.

Mode changes
............

Each mode has its own bias currents and its own Miller capacitor and nulling resistor. The change
must follow one rule: ``mode`` rises at least one low-power period (8 us) before the clock speeds up
to 1 MHz, and falls only after the clock has slowed to 125 kHz. ``mode`` is latched at the start of
p1, so bias and compensation change while the op amp holds ``out``.

At a mode change the tail node of the input pair moves by about 80 mV, and the gate charge of
the input device that follows it (about 3 fC) would land on Cint and read 0.14 % on the first
transfer after the change. A 24 fF capacitor from ``vg`` to ``vbpx``, a copy of the vbp diode that
moves the other way by about 1.5 times as much, returns that charge. The integrate bench changes
the mode both ways at the margin of the rule, and the first transfer after each change reads
0.023 % at tt and at most 0.074 % (ff_cold) over the five corners on the extracted macro (row
mode_step, at most 0.1 %, in the sign-off run of ``signoff/sc_integrator.toml``).

Reset
.....

A readout resets the integrator at the start of every conversion. ``rst`` is latched at the start
of p1, together with ``mode``. While it is latched, the switch Sr across Cint (three tgate
units from ``vg`` to ``out``) is closed in both phases, and the op amp holds ``out`` at ``vg``.
Transfers still run, but their charge goes into the op amp's output. Sr opens at the start of the
first p1 that latches ``rst`` low, after S4 has opened, so Cint starts empty and the next p2 is the
first transfer of the new conversion. If that p1 edge also changes the mode, Sr stays closed for
one more cycle, so the charge of the mode change never lands on an open Cint. One clock period of
reset is enough from either end of the output range (row reset_settle).

Power-down
..........

``pd`` acts at once. A series PMOS opens the path from the ``ibias`` pin to the reference diode,
the pin is pulled to vdd behind it, and every bias line goes to the rail that turns its devices
off. The output devices are held off, so ``out`` is high-impedance. The clock is gated in the
first gate that ``clk`` drives, so both phases stay open and every latch keeps its state while
the clock runs. The mode latch keeps the mode, and the reset latch is set. The reference current
may stay on: it returns to vdd through the pin's pull-up.

Wake-up
.......

When ``pd`` falls, the bias lines charge from the reference, which takes about 1.2 us for vbn
and several microseconds for the cascode lines in low power. The IP enforces the wait itself.
After ``pd`` falls, the reset latch ignores ``rst`` for 4 p1 edges in fast mode and 2 in low
power, so reset is released on the fifth or the third p1 edge. If ``clk`` is high as ``pd`` falls,
a p1 starts at once and counts as the first of these edges. Reset is therefore released 3.5 to 4.5
clock periods after ``pd`` falls in fast mode (3.5 to 4.5 us) and 1.5 to 2.5 periods in low power
(12 to 20 us), at 50 % duty: latest when ``pd`` falls just after a falling ``clk`` edge, earliest
when it falls just before one. ``rst`` may be low the whole time. The first transfer after the
release belongs to the new conversion, as after a reset.

.. figure:: sequence_tt.png

   Integration, reset, power-down and wake-up in fast mode at tt, on the extracted op amp
   (``make sequence-plot``, sequence bench). ``out`` steps by 0.3 V each cycle, is held at ``vg``
   while Sr is closed, floats in power-down, and integrates again from ``vg`` on the fifth p1 edge
   after ``pd`` falls.

Characteristics
---------------

Every row is held at five corners: tt (3.3 V, 27 C), ss_hot (2.7 V, 125 C), ss_cold (2.7 V,
-40 C), ff_cold (3.6 V, -40 C) and ff_hot (2.7 V, 125 C), with the kit's worst-case resistor and
capacitor corners on the ss and ff corners. The figures come from one run of
``signoff run signoff/sc_integrator.toml``, in which every bench that instantiates the integrator
simulates the whole drawn macro, extracted with capacitance and with parallel fingers merged into one
device, and the loop, offset and noise benches simulate the op amp, sc_network and bias_dist from
their own extractions. A merged device draws its width and length errors once, as a multi-finger device of a
schematic does, which sets the offset sigma below. Min and max are over the corners that the
row names, and typ is tt.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 26

   * - row (bench figure)
     - limit
     - min
     - typ
     - max
     - corners, source
   * - step error, both modes and mode changes (integrate.worst_err_pct)
     - 0.25 %
     - 0.026
     - 0.026
     - 0.074
     - five, extracted macro
   * - settling error at the end of transfer, fast (settle_fast.err_pct)
     - 0.1 %
     - 0.0006
     - 0.0009
     - 0.0018
     - five, extracted macro
   * - settling error at the end of transfer, low power (settle_lp.err_pct)
     - 0.1 %
     - 0.0000
     - 0.0000
     - 0.0001
     - five, extracted macro
   * - DC gain, fast (openloop.a0_fast_db)
     - 75 dB min
     - 107.0
     - 116.6
     - 144.4
     - five, extracted cells
   * - DC gain, low power (openloop.a0_lp_db)
     - 75 dB min
     - 105.8
     - 126.0
     - 126.0
     - five, extracted cells
   * - least gain from 0.25 V to vdd - 0.25 V, fast / low power (openloop.amin_*_db)
     - 60 dB min
     - 104.8 / 113.8
     -
     -
     - ss_hot, extracted cells
   * - phase margin, lower of transfer and hold, fast (loop.pm_fast_deg)
     - 45 deg min
     - 52.0
     - 62.0
     - 69.7
     - five, extracted cells
   * - phase margin, low power (loop.pm_lp_deg)
     - 45 deg min
     - 52.7
     - 62.1
     - 68.1
     - five, extracted cells
   * - input offset, sigma of 30 samples, fast / low power (offset.vos_*_mv)
     - 3 mV max
     -
     - 1.47 / 1.36
     -
     - tt, extracted cells
   * - supply current, fast at 1 MHz (settle_fast.idd_ua)
     - 200 uA max
     -
     - 106.9
     -
     - tt, extracted macro
   * - supply current, low power at 125 kHz (settle_lp.idd_ua)
     - 45 uA max
     -
     - 19.9
     -
     - tt, extracted macro
   * - input noise at 10 kHz, fast (noise.vn_10k_nv), an estimate
     - 80 nV/rtHz (stretch)
     -
     - 56.0
     -
     - tt, extracted cells
   * - model against transistors on 0.1 % settling time, fast (model.fast_err_pct)
     - 15 % max
     - 0.69
     - 2.35
     - 2.35
     - tt, ss_hot, ss_cold; model, extracted macro and cells
   * - model against transistors, low power (model.lp_err_pct)
     - 15 % max
     - 0.36
     - 0.36
     - 5.17
     - tt, ss_hot, ss_cold; model, extracted macro and cells

The rows of our own for reset, power-down and every clock phase come from the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 26

   * - row (bench figure)
     - limit
     - min
     - typ
     - max
     - corners, source
   * - first transfer after each mode change (integrate.mode_step_pct)
     - 0.1 %
     - 0.011
     - 0.023
     - 0.074
     - five, extracted macro
   * - move of out through the hold (integrate.hold_step_pct)
     - 0.05 %
     - 0.010
     - 0.017
     - 0.036
     - five, extracted macro
   * - out after one period of reset, fast / low power (reset_*.settle_mv)
     - 1.2 mV
     - 0.001 / 0.001
     - 0.003 / 0.001
     - 0.022 / 0.008
     - five, extracted macro
   * - charge left on Cint after the release, fast / low power (reset_*.err_mv)
     - 2 mV
     - 0.011 / 0.093
     - 0.421 / 0.468
     - 0.758 / 0.812
     - five, extracted macro
   * - the same, release asked on a mode-change edge (reset_mode.err_mv)
     - 2 mV
     - 0.094
     - 0.468
     - 0.812
     - five, extracted macro
   * - the same, largest of 30 mismatch samples (reset_sample.err_mv)
     - 2 mV
     -
     - 0.449
     -
     - tt, extracted macro
   * - supply current in power-down, clock running (power_down.idd_pd_ua)
     - 0.1 uA at tt, 1 uA
     - 0.0007
     - 0.0010
     - 0.0151
     - five, extracted macro
   * - ibias pin from vdd in power-down (power_down.ibias_drop_mv)
     - 100 mV
     - 7.2
     - 11.0
     - 19.1
     - five, extracted macro
   * - first two transfers after wake-up, fast / low power (wake_*.err_pct)
     - 0.25 %
     - 0.018 / 0.017
     - 0.028 / 0.026
     - 0.045 / 0.046
     - five, extracted macro

Settling
--------

The step of the specification takes ``out`` from 0.6 V to 1.8 V (``vin`` 2.4 V, ``vref`` 0 V). The
0.1 % settling time is the last exit from a band of 1.2 mV around the settled value. The settle
benches time it from the falling edge of ``clk``, and the model bench from switch-on, about 7 ns
later. The op amp slews for about half of that time in fast mode and two thirds in low power.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - 0.1 % settling, from the clock edge
     - min
     - typ
     - max
     - transfer window
   * - fast mode (settle_fast.tsettle_ns)
     - 152 ns
     - 182 ns
     - 235 ns
     - 500 ns
   * - low-power mode (settle_lp.tsettle_ns)
     - 746 ns
     - 892 ns
     - 1116 ns
     - 4 us

These are the five-corner figures of the same sign-off run. The slowest corner leaves 53 % of the
fast-mode window and 72 % of the low-power window unused.

.. image:: model_transfer_tt.png

The plot shows the error of ``out`` in units of the 0.1 % band during the transfer at tt, from the
transistors (extracted cells) and from the model, both from the model bench at tt (configuration
sc_integrator, ``make model-plots``). The grey band is the 0.1 % band and the vertical lines mark
each last exit.

Compensation
............

Each mode's Miller capacitor was chosen on the settling curve, among sizes with at least 55 deg of
phase margin at tt and 50 deg at every corner, and with the next ring peak at most 70 % of the
band at tt, ss_hot and ss_cold. The sweeps below ran on the schematic (``make sweep-cc``). The black
curves are the model bench at tt: the model and the transistors' own step, both from switch-on.
The design uses 750 fF per branch in low power, one step above the low-power sweep's own choice,
because a fast-mode sweep with 700 fF in C1 and C3 rang past the 70 % rule at ss_cold, and 800 fF
per branch in fast mode. The fast-mode sweep holds C1 and C3 at 750 fF.

.. image:: sweep_cc_fast.png
.. image:: sweep_cc_lp.png

Model
-----

The model follows T. Fülöp, "Amplifier slew rate and frequency dependent gain effects in
switched-capacitor circuits" (sections "Op amp model for transient analysis" and "Transient
analysis"): a slewing interval from eq. 23, the underdamped linear response of eq. 27, the hold
transient of eq. 42 and the finite-gain error, with k = C_I/(C_u + C_I). Its parameters come from
simulations of the very netlists that the row compares, at the same corner. The second pole is the
equivalent pole that gives the open-loop phase at the transfer loop's crossover, read under two
loads, so it also carries the lag of the mirror pole and the nulling resistors. The model bench
(``model/bench.py``) prints both settling times, the slewing period and the ring ratios.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - model bench at tt, sign-off run
     - fast
     - low power
     - how it is read
   * - gm1
     - 134.9 uS
     - 32.9 uS
     - unity-gain frequency and Cc
   * - I0
     - 20.1 uA
     - 2.95 uA
     - slew rate and Cc
   * - gm2 (output conductance)
     - 425.6 uS
     - 124.2 uS
     - second pole under 2 and 3 pF
   * - C1 (equivalent gp/gn capacitance)
     - 458 fF
     - 506 fF
     - the same, at the transfer load
   * - Cc
     - 1600 fF
     - 1500 fF
     - Miller capacitors as drawn, by AC
   * - op amp input capacitance
     - 52.2 fF
     - 44.1 fF
     - input admittance at crossover
   * - slewing period (model)
     - 86.5 ns
     - 571.8 ns
     -
   * - 0.1 % settling: model / transistors
     - 167.6 / 172.9 ns
     - 863.5 / 868.3 ns
     - from switch-on

Cs, Cint, the virtual-ground parasitics (87.9 fF at tt on the extracted array) and the switch resistance (1.18 kohm in series with
Cs, with the 100 ohm of the ``vref`` source) come from an AC run of the switch network in charge
transfer.

.. image:: model_corners.png

The model agrees with the transistors within 3.9 % at tt, ss_hot and ss_cold against a limit
of 15 %. A sizing slip that the model's parameters do not follow parts the two: folding sinks at 1.2
times the tail nearly starve a cascode branch while the pair slews, and in fast mode the
transistors then settle 29 % (tt) and 39 % (ss_cold) later than the model predicts
(``tests/faults/sinks_low.patch``).

Noise
-----

Both figures are estimates. The ``.noise`` run of the noise bench gives 56.0 nV/rtHz at 10 kHz
referred to the input, in fast mode at tt. The model adds the sampling and transfer kT/C noise of
Cs and the op amp's input-referred density from ``.noise``, raised by the noise gain 1/k and
integrated over one closed-loop pole to ten times its bandwidth.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - rms per sample at ``out``, model bench at tt
     - fast
     - low power
   * - kT/C of sampling
     - 32.2 uV
     - 32.2 uV
   * - kT/C of transfer
     - 30.5 uV
     - 30.6 uV
   * - op amp
     - 251.0 uV
     - 244.2 uV
   * - total (referred to ``vin``)
     - 254.9 uV (510 uV)
     - 248.2 uV (496 uV)

Gain accuracy
-------------

The gain of one transfer is Cs/Cint, set by one MIM unit against two. The three units stand in one
row between two dummy units (dummy, Cint, Cs, Cint, dummy), so the ratio is common-centroid along
the row. The kit models the mismatch of cap_cmim (1 % over the square root of the area in um2, so
0.039 % for one 25.76 um unit). The cap_ratio bench drives ``vref`` of the extracted switch array
in charge transfer, with an ideal op amp holding ``vg``, and compares the charge that lands on
Cint with (Cs/Cint)(vin - vref) for a ratio of 0.5. A second run with S4 open takes out the
coupling from the bottom plate to ``vg``, whose charge returns in the next sampling phase. That is
the integrator's gain without the op amp's finite-gain term, which is systematic and part of the
integrate bench's step error.

.. list-table::
   :header-rows: 1

   * - figure (cap_ratio.err_pct)
     - limit
     - value
   * - systematic gain error, extracted array, tt / ss_hot / ff_cold
     - within 0.1 %
     - -0.018 % / -0.017 % / -0.020 %
   * - sigma over 30 fixed-seed mismatch samples, tt
     - at most 0.1 %
     - 0.044 %

These figures come from ``signoff run signoff/sc_network.toml`` (configuration sc_network).

Area
----

Every block is drawn, and each one's area is the ``area_um2`` figure of its own configuration
(``signoff run signoff/CELL.toml``). The macro that joins them is described below.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - budget (um2)
   * - ota
     - 11,669
     - 15,000
   * - sc_network
     - 5,944
     - 6,000
   * - bias_dist
     - 2,186
     - 2,500
   * - nonoverlap
     - 948
     - 1,500

Every cell is within its budget.

.. image:: ota_layout.png

.. image:: sc_network_layout.png

.. image:: bias_dist_layout.png

.. image:: nonoverlap_layout.png

Macro
-----

The integrator is delivered as one macro, ``sc_integrator``, of 247.46 x 121.29 um (29,990 um2
against a budget of 30,000 um2, figure ``sc_integrator.area_um2`` of
``signoff run signoff/sc_integrator_macro.toml``). ``layout/sc_integrator.py`` places the four cells
and joins them with straight Metal3 and Metal4 straps. nonoverlap and sc_network stand side by side
at the bottom over the channel of the phase lines, and the op amp and bias_dist share the row above,
so no phase line passes near ``vg`` or the input pair. ``make`` writes the LEF abstract
(``build/lef/sc_integrator.lef``) from the GDS with Magic, and ``xschem/sc_integrator.sym`` is the
symbol for a chip's schematic, with the pins in the order of the top level.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - metal
     - position (um from the lower-left corner)
   * - vdd
     - left and right
     - Metal4
     - y 51.16 to 52.16
   * - vss
     - left and right
     - Metal4
     - y 48.66 to 49.66
   * - out
     - right
     - Metal4
     - y 52.46 to 52.76
   * - clk
     - left
     - Metal2
     - y 9.15 to 9.35
   * - mode
     - left
     - Metal2
     - y 18.19 to 18.39
   * - rst
     - left
     - Metal2
     - y 22.23 to 22.43
   * - pd
     - left
     - Metal2
     - y 44.29 to 44.49
   * - vin
     - bottom
     - Metal3
     - x 34.60 to 34.90
   * - vref
     - bottom
     - Metal3
     - x 68.58 to 68.88
   * - vcm
     - bottom
     - Metal3
     - x 83.92 to 84.22
   * - ibias
     - top
     - Metal3
     - x 203.52 to 203.92

The chip's wiring should reach ``vdd`` and ``vss`` from both edges and keep its own lines off
Metal5 and TopMetal1 over the capacitors (the abstract marks them as obstructions).

Every bench above that instantiates the integrator (integrate, settle, power-down, reset and wake,
and the model's step) simulates this macro, extracted whole with capacitance by Magic through
signoff, in the run of ``signoff/sc_integrator.toml``, so the straps between the cells are in each
of those rows. The loop, open-loop, offset and noise benches simulate the op amp with sc_network and
bias_dist from their own extractions. The macro's own run,
``signoff run signoff/sc_integrator_macro.toml``, ends SIGNOFF PASS with the checks below.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the kit's KLayout deck
     - no errors
   * - LVS against ``build/netlist/sc_integrator.spice``
     - match, 11 ports in the order of the top level
   * - extraction, capacitance only
     - 1,989 fF of wiring (``sc_integrator.wiring_fF``)
   * - LEF abstract
     - 247.46 x 121.29 um, every pin on its net's metal, all metal under a pin or obstruction
   * - settle_fast at tt on the extraction
     - 0.0008 % (at most 0.1 %)
   * - area goal
     - 29,990 um2 (at most 30,000 um2)
   * - planted slip: p1e and p2e swapped where they leave nonoverlap
     - caught by LVS

.. image:: sc_integrator_layout.png
