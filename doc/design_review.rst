Design review
=============

The plan was reviewed by reading and calculation before design work, and a
second reading of the plan and the specification added two cases (SR1 and
SR2). The first cut was then measured at the three corners and some
crossings (FR1 to FR7), and the revision of the plan that followed was
reviewed by calculation (RR1 to RR5). Each finding below has its failing
case, its severity, the fix that the design carries or the reason for none,
and the bench, row or run that covers it. Where that bench is not built yet,
the entry in ``signoff/pending`` is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - At slow_cold and code 6, with the composite damping term at 14 MHz,
       r = 0.25 settles in 215 ns with slewing and r = 0.28 peaks at 1.51 dB,
       so the first window for r failed at both ends.
     - A2 gain-bandwidth (gm/Cc with its load) of 100 MHz or more at
       slow_cold, and r centred on 0.215 in a window of 0.20 to 0.23, which
       fixes omega1/omega2 at 0.0788 within 7 %.
     - ``step`` and ``ac`` at slow_cold, and the row model_r (``model``
       prints r at each corner, 0.2205 at slow_cold).
   * - DR2
     - high
     - At code 6 with r = 0.27 and an A2 held only to 55 degrees, peaking
       reaches 1.55 dB, because the response table assumed a second pole at
       1.74 omega2.
     - A2's second pole at 1.75 times its gain-bandwidth or more at every
       corner. The row pm_a2 stays at 55 degrees.
     - ``loop_a2`` at the three corners prints pm_deg, gbw_mhz and p2_mhz.
   * - DR3
     - high
     - At fast_hot the ratio of A2's second pole to its gain-bandwidth falls
       to 0.44 to 0.75 of its slow_cold value, so 60 degrees at slow_cold
       becomes 38 to 52 degrees.
     - A2's margin is budgeted at fast_hot, and the bias core runs at the
       inversion level of the input pairs so that their gm follows 1/R.
     - ``loop_a2`` at the three corners, and at the crossings fast_cold and
       fast_hot at 1.08 V (73.4 and 77.4 degrees, doc/crossings.rst).
   * - DR4
     - high
     - At code 6 with r = 0.265 to 0.27, the summing-node pole, A1's second
       pole and the tap RC, left out of the response table, take peaking to
       1.6 to 1.7 dB.
     - Rin and Rf halved to 2.5 and 10 kOhm, summing-node pole of 15 omegaT
       or more, A1's second pole of 30 omega1 or more, ladder units low
       enough for a tap pole of 10 omegaT or more (750 Ohm since FR4).
     - ``ac`` at the three corners with a1 and alpha_ladder extracted, and the
       rows tap_pole and a1_second_pole.
   * - DR5
     - high
     - With omega1 = omega2/11, codes 5, 6 and 7 give r = 0.21, 0.25 and
       0.29, and adjacent codes are 17 % apart, so no code can correct a
       ratio error.
     - omega1/omega2 is a designed ratio of currents and capacitors, with A1
       a scaled replica of A2's input stage on the same bias.
     - ``loop_a1`` and ``loop_a2`` print both gain-bandwidths at each corner.
       ``make sweep`` runs all eleven codes on the model (doc/sweep.rst).
   * - DR6
     - high
     - At slow_cold and code 1 or 2, ready rises 400 ns after the clamp
       opens while the output needs about 790 ns or 460 ns.
     - SETTLE_CYCLES is a table with one count a code, the transistor
       wake sweep's slowest settling after the clamp release plus 20 %
       (doc/settling.rst). The model settles faster than the transistors
       after the release, so it checks the counts rather than setting them
       (pending ``settle_cycles_from_model``).
     - ``wake`` at code 6 and ``wake_code1`` at code 1, each printing
       ready_margin_ns, which the rows ready_settled and ready_settled_code1
       hold at zero or more. ``make sweep`` shows ready after settling on
       the model at every code and corner, and ``logic_bench`` checks the
       counts against doc/settling.rst.
   * - DR7
     - high
     - In OFF with the clock running, two kit flops draw about 3 uA from
       their clock pins, above the 2 uA row, and the pd bench with the
       sequencer in d_cosim cannot show it.
     - The kit clock gate sg13g2_lgcp_1, enabled by en, stops the clock in
       OFF, and the synchroniser sits behind it.
     - ``pd`` carries the routed sequencer on the kit's transistor-level
       cells with a running 50 MHz clock and sums vdda and vddd (0.65 uA at
       tt). ``wake`` runs the same netlist at every corner.
   * - DR8
     - medium
     - A bias start from every node at 0 V passes without any start-up
       device, because the PMOS gates at 0 V are fully on.
     - bias_start starts from the powered-down state and from 0 V and
       prints the worse, and also restarts after 40 ns low. ``wake`` starts
       from 0 V and ``wake_pd`` from the powered-down state (SR-1).
     - ``bias_start``, ``wake`` and ``wake_pd``, and the planted fault
       bias_without_startup, which removes the start-up device and must fail
       bias_start. The case held: without the device the start from 0 V
       still passes, and only the start from power-down fails.
   * - DR9
     - medium
     - An A2 input pair in weak inversion slews at about 23 V/us at
       slow_cold, below the 38 to 57 V/us that the linear response needs.
     - A2's input pair at gm/Id of 12 to 15 S/A at slow_cold, slew rate of
       80 V/us or more.
     - ``step`` at slow_cold.
   * - DR10
     - medium
     - With 15 % overshoot the rising step reaches 0.92 V, leaving 0.15 V on
       A2's output PMOS at ff, 85 C, 1.08 V with bcs passives.
     - Output PMOS sized for about 0.1 V of saturation voltage at slow_cold.
     - ``step`` at the three corners with the row output_source_saturated,
       and at the crossing ff, 85 C, 1.08 V, bcs (53 mV above saturation at
       the settled 0.85 V, doc/crossings.rst).
   * - DR11
     - medium
     - BIAS_CYCLES = 25 waits exactly the 500 ns that bias_start allows.
     - BIAS_CYCLES = 30.
     - ``wake``, and the constant in the sequencer. Superseded by SR-6.
   * - DR12
     - low
     - alpha changing 40 to 60 ns after en rises can be latched as a mix of
       old and new bits with no alpha_err.
     - LATCH samples until two consecutive samples agree.
     - The self-checking sequencer testbench (row logic_bench) changes alpha
       from 0110 to 1001 at each of eight cycle offsets after en rises and
       requires one code or the other.
   * - DR13
     - low
     - Gain taken at the 50 Ohm source reads 3.957 with bcs passives, at the
       3.96 limit.
     - Gain and every input-referred figure are taken at the vin pin.
     - ``transfer`` measures at the pin.
   * - SR1
     - high
     - At code 1 and slow_cold, A1 corrects v1 with a 222 ns time constant
       during a 200 ns AMP state, so an offset of v1 at turn-on adds to the
       slow term of the step and ready can rise with 0.85 mV left.
     - The case held: with the first count of 48, ready rose 31 ns early at
       slow_cold. SETTLE_CYCLES now comes from a transistor sweep of the
       whole wake at every code and corner plus 20 % (60 at code 1), and
       ready is judged at code 1 as well as code 6.
     - ``wake_code1`` with the row ready_settled_code1 at the three corners,
       and ``make wake-sweep`` for every code.
   * - SR2
     - medium
     - The bandwidth and settling rows could pass on schematic figures,
       while the specification holds them to the extracted circuit, and
       leaf-cell extraction alone gives no closed-loop figure.
     - ``ac.bw_mhz`` and ``step.settle_ns`` are taken from schkomp with the
       extracted a1 and alpha_ladder netlists in place of their schematics,
       ``ac.peaking_db`` from the schematic, and a missing extraction fails
       the bench.
     - Every bench of ``signoff/schkomp.toml`` simulates a1 and alpha_ladder
       from their extraction, peaking included, and a bench fails when an
       extraction is missing (tried with the ladder's GDS removed: ``tap``
       reported the missing file and gave no value).

First cut and revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FR1
     - high
     - Settling took 187 ns at slow_cold against 200 ns, and A2's
       gain-bandwidth moved 1.83 times between slow_cold (105 MHz) and
       fast_hot (191 MHz), because an NMOS-pair bias core does not hold the
       PMOS pairs' gm to 1/R.
     - The bias core is a PMOS-pair beta multiplier whose unit runs at the
       input pairs' current density, with a cascoded NMOS mirror and replica
       line references. A2's gain-bandwidth spreads 1.49 times (124 to
       184 MHz in ``loop_a2``).
     - Rows a2_gbw_slow_cold (120 MHz or more) and settling_slow_cold
       (180 ns or less, extracted), ``loop_a2`` at the three corners.
   * - FR2
     - medium
     - Noise was 28.7 nV/rtHz at tt against the 25 stretch row, 85 % of it
       from A1, because below omegaZ the summing node follows A1.
     - A1 carries A2's tail source and pair, its Miller capacitor grows to
       4.6 pF to hold omega1/omega2, and its mirror degeneration halves. The
       bias core is four units wide, which halves its share of the noise
       through A1's tail and output sources.
     - Stretch row noise at the three corners (21.6 to 23.0 nV/rtHz), row
       omega_ratio.
   * - FR3
     - high
     - With no mismatch the offset was -3.98 mV at fast_hot and +1.55 mV at
       slow_cold, because o1 and d1 drifted 155 mV apart.
     - A1's second stage is its mirror device at twice the width with its
       degeneration, both 0.4 um long, and the output source carries a
       cascode at the pair's density so that it matches the tail source.
     - Rows offset_systematic (within 0.5 mV, no mismatch), a1_second_pole
       (30 times A1's gain-bandwidth or more) and pm_composite_code11
       (55 degrees or more).
   * - FR4
     - medium
     - The tap pole was 217 MHz at fast_hot against 383 MHz (10 omegaT),
       set by the ladder's Thevenin resistance into A2's gate.
     - Ladder units of 750 Ohm (two 375 Ohm halves). 1 kOhm units gave
       10.7 omegaT, too little for the extraction.
     - Row tap_pole on ``tap``, which drives v1, holds the summing node and
       prints the pole, omegaT and their ratio.
   * - FR5
     - low
     - A2's output PMOS reached its saturation voltage on the crest of a
       rising step at slow_hot and entered triode by 1.2 mV at ff, 85 C,
       1.08 V, while both still settled.
     - None. Its saturation voltage cannot fall below about 4 kT/q at
       85 C (RR4).
     - Row output_source_saturated (``step`` at the settled 0.85 V), the
       crossings run (doc/crossings.rst) and the row a2_tail_margin.
   * - FR6
     - medium
     - At slow_cold nine benches found their operating point only through
       ngspice's transient fallback.
     - The cause is the solver's homotopy, not the circuit. The one-unit
       PMOS-pair core converged directly, and the four-unit core kept for
       noise brings the fallback back at slow_cold in ten benches. Seeded
       with the fallback point, Newton converges at once to within 3.3 uV
       of it on every node and 0.11 uV on vout (doc/failures.rst).
     - The run logs of every bench.
   * - FR7
     - high
     - The sequencer testbench copies the design's own count table and runs
       three codes, the reset test exits 0 by itself, and sel is loaded from
       the raw pins when LATCH is entered.
     - Expectations generated from the datasheet's settling table over all
       sixteen codes with en dropped in every state, a reset test that
       exits non-zero on any unknown output and covers a reset with en low
       and power-up with both low, on the RTL and the routed netlist, and
       sel loaded from the agreed sample when LATCH ends.
     - Rows logic_bench and logic_reset; the planted faults
       settle_count_code3, settle_count_zero and code12_accepted, each
       caught only by ``logic_bench``.
   * - RR1
     - high
     - A second-stage replica at 2.5 um has a transit frequency below
       30 omega1.
     - Mirror and replica are 0.4 um long.
     - Row a1_second_pole, ``loop_a1`` at the three corners.
   * - RR2
     - medium
     - With the tap pole at its budget, r = 0.23 peaks at 1.52 dB.
     - omega1/omega2 held within +5 % and -7 % of 0.0788.
     - Rows omega_ratio and peaking.
   * - RR3
     - medium
     - At slow_cold a pair at gm/Id 12 to 15 leaves its tail source 0.07 to
       0.11 V across it against its own 0.10 V saturation voltage.
     - gm/Id window 12 to 19, tail source kept 30 mV or more above
       saturation at slow_cold.
     - Rows a2_tail_margin and a2_pair_inversion.
   * - RR4
     - medium
     - An output PMOS saturation voltage of 0.12 V at 85 C is below the
       4 kT/q floor, and a device ten times wider costs A2 its margin.
     - The crest rule is dropped, saturation is checked at the settled
       0.85 V.
     - Row output_source_saturated, crossings run.
   * - RR5
     - low
     - A1 at A2's tail current raises its current and Miller capacitor.
     - Current and area budgets restated.
     - Row power at tt, the drawn a1's area (``signoff/a1.toml``).

Crossings of the revised circuit
--------------------------------

``make crossings`` ran each block's shortest bench at the crossings with a1
and alpha_ladder extracted (doc/crossings.rst). Every locked row holds
there. The cases below fall outside a project row, a budget or the noise
stretch row, and each stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CX1
     - low
     - Slow devices with bcs passives at -40 C: the tap pole is 5.7 omegaT,
       because the tap gate's NMOS is weakest there while A2's
       gain-bandwidth is at its highest (229 MHz).
     - None yet. Peaking is 0.80 dB and settling 97 ns there, and a wider
       gate adds junction capacitance on the tap at the other corners.
     - ``tap`` in the crossings run (``crossing_tap_pole``).
   * - CX2
     - low
     - Same crossing: A1's second pole is 28.5 times its gain-bandwidth.
     - None yet. pm_a1 is 106 degrees and the composite margin holds.
     - ``loop_a1`` in the crossings run (``crossing_a1_second_pole``).
   * - CX3
     - low
     - Fast devices with wcs passives at 85 C: omega1/omega2 is 0.0720,
       below 0.0733, which puts r at 0.196.
     - None. The ratio spans 0.0720 to 0.0816 over the eight corners, wider
       than the window, so no Miller capacitor fits both ends. Peaking is
       0.88 dB and settling 146 ns there.
     - ``loop_a1`` in the crossings run (``crossing_omega_ratio``).
   * - CX4
     - medium
     - At slow_hot and with slow devices and bcs passives at -40 C, the tail
       sources of A1 and A2 run 24 and 64 mV into triode, where the line
       replicas raise the tail current.
     - Halved at slow_hot by a reference diode that lets vr fall with
       temperature. The rest costs the slow_cold gain-bandwidth or A1's
       current (doc/failures.rst).
     - ``loop_a2`` in the crossings run (``crossing_tail_headroom``).
   * - CX5
     - low
     - At slow_hot the noise reads 27.0 nV/rtHz against the 25 nV/rtHz
       stretch goal, mostly from A1's pair.
     - None. The stretch row gates nothing and holds at the three corners.
     - ``noise`` in the crossings run (``crossing_noise``).
   * - CX6
     - low
     - At slow_hot (tails in triode) and with vddd below vdda (power-down
       PMOS partly on), the vdda rejection at 1 MHz falls below 32 dB.
     - None; no locked row limits rejection.
     - Not run; ``psrr`` runs at three corners (``crossing_psrr``).

After the repairs of SR-2 to SR-5 and SR-8 below, ``make crossings`` ran
again (doc/crossings.rst). CX1 now reads 8.7 omegaT, CX2 holds (32.9 times),
CX3 reads 0.0723 at fast_wcs and 0.0837 at slow_bcs, CX4 7 mV into triode at
slow_hot and 11 mV above saturation at slow_bcs, and CX5 26.1 nV/rtHz. The
entries in ``signoff/pending`` carry these figures, and the one for CX2 is
removed.

Review of the signed-off design
-------------------------------

The signed-off design was reviewed by reading its netlists, layout scripts
and benches and by running further cases. Its findings are named SR-1 to
SR-8. They are not the same findings as SR1 and SR2 above, which came from
the second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR-1
     - medium
     - The clean-clone CI took 37 min 48 s on 8 cores against 30 minutes.
       One gate-level wake deck simulated both starts in 3.7 us and took
       over 2,000 s at slow_cold, and a comment said the wake ran first,
       while signoff orders its runs by the locked rows.
     - The wake is split into ``wake`` (start from 0 V, the supplies up and
       the bias and amplifier nodes at 0 V by initial condition, checked at
       t = 0) and ``wake_pd`` (1 us of en low after a settled burst), one
       start each with trapezoidal integration, side by side in the run.
     - The rows wake and wake_powered_down. The clean-clone CI then took
       24 min 13 s on 8 cores, 16.4 minutes of it the slowest ``wake_pd``
       run.
   * - SR-2
     - high
     - With resistance extracted, the ladder's Metal1 returns added 5.9 to
       35 Ohm in series with the units, the code-6 ratio read 0.54033 and
       the worst tap 1.97 % off.
     - Every unit has a return of its own level with the same length of
       Metal1, Metal2 and Metal3 (26.3 to 26.5 Ohm each), and the ladder is
       extracted with resistance in both configurations.
     - Rows tap_ratio_error (``signoff/alpha_ladder.toml``),
       ladder_tap_error and tap_gain_error, each 0.2 % or less.
   * - SR-3
     - medium
     - Rin and Rf of 1 by 9.46 um units spread the gain by 0.60 % over 30
       mismatch samples at tt, four of them below 3.96, while no gain row
       took samples.
     - Each 2.5 kOhm unit is two 3 by 14.21 um halves in series, each
       instance drawn apart (0.19 % at every corner).
     - Row gain_mismatch, 30 samples at every corner.
   * - SR-4
     - high
     - At slow_cold 10 mV of vdda ripple moved the output by 1.29 mV at
       1 MHz (17.8 dB), because the line replicas of the bias ran in triode
       and a1's bias switch was barely on, so the bias followed the supply.
     - A wider reference diode holds vr within 20 mV of the inputs at
       slow_cold, and the PMOS half of a1's bias switch is 10 um wide.
     - ``psrr`` at the three corners and row psrr_vdda (32 dB or more at
       1 MHz).
   * - SR-5
     - medium
     - The power was 1.6035 mW at fast_hot, while the locked row holds it
       at tt only.
     - A2's output source is 88 units where it was 94.
     - Row power_corners (1.6 mW or less at every corner).
   * - SR-6
     - medium
     - The bias settles in about 40 ns, but BIAS_CYCLES = 30 and AMP_CYCLES
       = 10 made half of the 1,000 ns wake a wait, and the clamped output
       was still moving when the clamp opened at slow_cold.
     - ``wake_phases`` measures both phases at both starts, and the
       counts are set from it with a margin of 1.5 (BIAS_CYCLES = 3,
       AMP_CYCLES = 20, ``make wake-phases``). This replaces the fix of DR11.
     - Rows bias_phase_margin and amp_phase_margin (1.5 or more, read
       against the RTL's counts), wake_short and wake_short_powered_down
       (700 ns or less).
   * - SR-7
     - low
     - The documents disagreed: the model's least ready margin, the wake's
       integration method and run time, the composite against A2 alone,
       and the damping term that the relations use.
     - One measured figure each, with the run that made it, below and in
       the datasheet.
     - This document, the datasheet and ``signoff/pending``.
   * - SR-8
     - medium
     - vref has no tolerance in the specification, and at 0.36 V A2's tail
       source was 28.3 mV above saturation at slow_cold, against 30 mV.
     - The datasheet states vref within 10 mV of 0.35 V. The new vr gives
       both tail sources 11.6 mV more headroom at slow_cold.
     - Rows a2_tail_margin and a1_tail_margin at slow_cold with vref at
       0.34 and 0.36 V. A1's tail is read from a copy of one tail finger
       in ``loop_a1``, held at the drawn a1's gate and tail voltages.

Composite against A2 alone
--------------------------

``signoff sim signoff/schkomp.toml a2_alone ac step --corner
tt,slow_cold,fast_hot`` builds A2 alone at the same gain, source and load.
The composite gives 1.24 to 1.27 times its bandwidth (43.8 against 35.2 MHz
at tt) and settles 1.6 to 2.7 times slower (122 against 49 ns at tt),
because of the slow term near omegaz. The specification's "about 2.2 times a
single amplifier's" is not reached against A2 alone. A1 is made slow on
purpose to set Q, so the stretch row bandwidth_ratio compares the composite
with A1, where it gives 17 to 18 times. The composite buys loop gain and an
offset that is A1's alone. The specification names the connection C2OA-3
and describes the one that the thesis calls C2OA-4, and the described
connection is built.
