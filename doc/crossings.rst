Runs outside CI
===============

Three make targets run benches that CI does not: ``make loop-full``, ``make lead-step`` and
``make crossings``. They use ``benches/extra.toml``, which includes ``signoff/pll.toml`` and adds
the crossing corners and the benches loop_full and loop_lead. The figures below come from the
runs named with them. The pump is the extracted layout in every run, and the other blocks are
schematics.

Whole loop on transistors
-------------------------

The loop bench in CI takes the specification's two-run form: a settling run of 150 reference
cycles with an oscillator and divider stand-in, then 16 cycles of the whole core on
transistors from the lock point. ``make loop-full`` runs the single-run form that it replaces:
the whole core on transistors for 60 reference cycles from the controller's preset with the
feedback lagging by 1.25 ns, and the model compared over the same 60 cycles
(``benches/loop_full.py``). The runs below were made on commit 6c0e593, whose loop code is that
of the CI run, at each corner (runs build/signoff/loop_full_tt, loop_full_ss_hot and
loop_full_ff_cold, one CPU each). They predate the ring's thermometer band, the wider
calibration window and obuf's duty-cycle restorer, and were not repeated on commit 05983e9.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit of the row
   * - Codes (band, icp)
     - 4, 1
     - 7, 4
     - 0, 0
     -
   * - Phase error at the start
     - 1237.7 ps
     - 1239.8 ps
     - 1224.2 ps
     - 1000 ps or more
   * - Largest error over the last ten cycles
     - 73.6 ps
     - 56.5 ps
     - 14.2 ps
     - 150 ps or less
   * - Count error over the last ten cycles
     - 0
     - 0
     - 0
     - 0
   * - Sign of the first correction
     - right (1)
     - right (1)
     - right (1)
     - 1
   * - Supply power
     - 2.33 mW
     - 1.96 mW
     - 2.80 mW
     - 14 mW or less (tt)
   * - Model against transistors (step_error_pct)
     - 6.4%
     - 4.9%
     - 7.8%
     - 20% or less
   * - Loop gain fitted to model and transistors
     - 4.8%
     - 7.0%
     - 10.6%
     - 20% or less
   * - CPU time
     - 25.2 min
     - 21.8 min
     - 29.2 min
     -

After 60 cycles the error is still on the tail of the overshoot (-48 ps at cycle 55 at tt,
against a settled -75 ps in the settling run), which is why the specification's settling run
goes on for 150 cycles. On transistors alone those would take about 30 CPU-minutes a corner.
About 12 of the minutes above are the 60 transistor cycles, 6 to 9 the characterisation for the
model, and the rest the codes, the bias cell's settling and the free run.

Lead step
---------

The lead step was run on the working tree of commit 7931c5f, before obuf gained its oscillator
path release and its duty-cycle restorer, before the ring's thermometer band, and before the loop
bench took its two-run form.

The loop bench starts with the feedback lagging by 1.25 ns. ``make lead-step`` runs the same
bench at tt with the feedback leading by 1.25 ns instead (``benches/loop_lead.py``), which
places the first down pulse about 1.25 ns before ref_pfd, close to the end of the C_prop reset
(run build/signoff/lead_step, 18.1 minutes wall, 25.8 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Lead step
     - Lag step (CI of 7931c5f)
     - Limit of the lag rows
   * - Phase error at the start
     - -1257.4 ps
     - 1238.4 ps
     - 1000 ps or more in magnitude
   * - Largest error over the last ten cycles
     - 40.1 ps
     - 100.8 ps
     - 150 ps or less
   * - Count error over the last ten cycles
     - 0
     - 0
     - 0
   * - Sign of the first correction
     - right (1)
     - right (1)
     - 1
   * - Model against transistors (step_error_pct)
     - 6.6%
     - 10.0%
     - 20% or less
   * - Loop gain fitted to model and transistors
     - 1.6%
     - 19.6%
     - 20% or less
   * - Supply power
     - 2.33 mW
     - 2.32 mW
     - 14 mW or less

The error falls from -1257 ps to -213 ps in ten cycles, overshoots to 260 ps at cycle 25 and
settles through zero near cycle 58. The model stays within 6.6% of the step from the
transistors at every cycle. The
proportional path therefore keeps its charge for a 1.25 ns lead, which is the case that the
first plan lost (review item R4).

Crossings
---------

``make crossings`` runs the shortest bench of each block once at four corners that cross the
specification's ranges: the pump bench (nocg, pfd, pump, cint, vset), the vco bench (bias,
vccs, ring, with the obuf as load), the divider bench (dmc23, divctl) and the gate bench (obuf).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - -40 °C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - ff_passives_high
     - ff
     - 1.89 V
     - -40 °C
     - high
   * - ss_passives_low
     - ss
     - 1.71 V
     - 125 °C
     - low

The runs are build/signoff/crossing_CORNER, made by ``make crossings`` on commit 05983e9 (vco,
pump, divider and gate benches at each corner, all blocks schematic except the extracted pump).

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold
     - ff_hot_low
     - ff_passives_high
     - ss_passives_low
     - Limit
   * - static_phase (pump bench, extracted pump)
     - 96.9 ps
     - 34.8 ps
     - 29.3 ps
     - 33.6 ps
     - 150 ps or less
   * - range_low
     - 233.3 MHz
     - 499.9 MHz
     - 222.2 MHz
     - 457.5 MHz
     - 600 MHz or less
   * - range_high
     - 940.6 MHz
     - 1525.8 MHz
     - 1320.7 MHz
     - 1171.9 MHz
     - 800 MHz or more
   * - band_overlap
     - 32.2%
     - 12.2%
     - 59.2%
     - 11.3%
     - 3% or more
   * - cal_low (project)
     - 250.0 MHz
     - 547.4 MHz
     - 271.5 MHz
     - 484.5 MHz
     - 600 MHz or less
   * - cal_high (project)
     - 869.0 MHz
     - 1475.7 MHz
     - 1287.1 MHz
     - 1138.6 MHz
     - 800 MHz or more
   * - cal_overlap (project)
     - 14.52%
     - 4.91%
     - 25.04%
     - 4.48%
     - 3% or more
   * - divider_count (project)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - gate_min_pulse (project)
     - 0.582 ns
     - 0.603 ns
     - 0.601 ns
     - 0.598 ns
     - 0.5 ns or more
   * - bypass (project)
     - 0
     - 0
     - 0
     - 0
     - 0

Every row holds at every crossing. The calibration window now covers 600 to 800 MHz there as
well: band 0 at the low tap runs at 547.4 MHz at ff_hot_low, where it ran at 691.1 MHz on the
binary band at 0.75 V, and the least overlap of adjacent windows is 4.48% at ss_passives_low
and 4.91% at ff_hot_low, against 0.28% and 0.84% before.
