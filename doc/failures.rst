Design failures
===============

Each failure met while the circuit was built and revised, with its cause and
its fix. The figures come from ``signoff sim`` runs of the bench named, at
the corner named.

Amplifiers
----------

A2 gain-bandwidth at slow_cold
   With a fixed 5 uA reference, A2 reached 118 MHz at slow_cold. On the real
   bias the unit current there is 58 % of its typical value, the pair ran at
   gm/Id 16.6 and the gain-bandwidth fell to 90 MHz. The pair was narrowed
   and lengthened to 22.4u/0.7u (gm/Id 13.8 at slow_cold) and Cc cut to
   340 fF, which gives 107 MHz (``loop_a2`` with a plain unity loop).

A1 right-half-plane zero at fast_hot
   With Rz below 1/gm6 at fast_hot, A1's zero at gm6/Cc sat near its own
   gain-bandwidth and the phase fell past -135 degrees at 22 to 97 MHz. The
   output device was moved to weak inversion for more gm, and Rz is held at
   1.06 to 1.25 times 1/gm6 over the corners.

A1 offset
   A plain 3u/1u mirror gave an offset sigma of 2.4 mV over 300 samples. The
   mirror was enlarged to 12u/2.5u with 3.2 kOhm source resistors and the
   pair lengthened to 0.7u, giving 1.39 mV.

A1 mirror degeneration too large
   9.4 kOhm source resistors pushed the output-side mirror device into
   triode at fast_hot, because o1 sits near 0.35 V. The loop gain fell to
   8 dB. The resistors were cut to 3.2 kOhm.

A1 systematic offset
   A wide second-stage device held o1 0.15 V below d1, giving -5 to -7 mV of
   systematic offset. It was narrowed to 4u/0.3u.

A2 second pole at fast_cold
   The second-pole estimate was only 1.67 times the gain-bandwidth at
   fast_cold, because the phase sat near -135 degrees from 300 to 800 MHz.
   Rz was raised from 0.85 to 1.37 kOhm, giving 4.5 times.

A1 gain-bandwidth read too close to its dominant pole
   A1 has only 39 dB of DC gain into the 22 kOhm ladder, so reading the loop gain times frequency at
   a twentieth of the crossing read low. The loop benches read it a decade
   below the crossing.

A1 offset from its output source
   With the first revision of A1 its output source (the tail source's
   twin) sat at 0.85 V against the tail's 0.3 V and carried 5 to 15 % more
   current, so the offset read +0.83 to +1.07 mV with no mismatch, and no
   finger count held over the corners. A cascode at the pair's current
   density with its gate on inp puts the source's drain at the tail
   voltage, and the currents agree at every corner.

A1 second pole at fast_hot
   With the mirror and replica at 0.5 um, A1's second pole reached only 28
   to 31 times its gain-bandwidth at fast_hot, limited by the capacitance
   on o1. At 0.4 um with Rz at 2.0 kOhm it is 34.5 times.

A1 noise with a narrow mirror
   A 10 um mirror gave 25.1 nV/rtHz at tt, from its flicker noise and the
   weak gain of the degenerated second stage. 24 um gives 24.3.

Tap pole with 1 kOhm units
   1 kOhm ladder units put the tap pole at 415 MHz at fast_hot, only 10.7
   omegaT. Narrower gates raise the resistance and wider ones add junction
   capacitance, so the gates stay at 2 um and the units are 750 Ohm.

Bias
----

Start-up latched as running from 0 V
   A start-up with a latched sense node failed the start from 0 V, because
   the sense PMOS drain junction pulled the node up with the supply. The
   sense now reads ng through an NMOS against a weak PMOS pull-up and does
   not latch.

Start-up stuck on
   A sense pull-down stronger than the sense mirror kept the start-up on and
   held the unit current at 19 uA at tt. The sense was replaced as above.

Slow start from power-down
   The start from power-down took 570 ns at tt against 500 ns, because the
   core converged slowly against about 2.4 pF on pg. The core mirror was
   cut to 10u/2u, sensing moved to the NMOS side, and the start-up pulls pg
   down directly, which gives 135 to 153 ns over the corners.

Start-up injection stalled at slow_cold
   Injecting current into nc through a source follower stalled at slow_cold
   and took 337 ns. The start-up pulls pg down instead.

Supply drift of the unit current
   Without cascodes the unit current moved 19 % between 1.08 and 1.32 V.
   NMOS cascodes on every ng-gated drain cut the core's share to 2 %.

Unstable operating point
   A PMOS diode on the unit branch of the beta multiplier made the normal
   operating point unstable, and it latched in triode at 56 uA. The standard
   arrangement is kept.

Unit current mismatch
   1u/1u core devices gave a unit-current sigma of 9 %. 2u/2u devices give 5
   to 6 %.

Bias gm tracking
   With an NMOS-pair core, A2's input-pair gm moved 1.44 times between
   slow_cold and fast_hot and its gain-bandwidth 1.83 times. The core was
   rebuilt as a PMOS-pair beta multiplier at the pairs' current density
   (the entries below).

Uncascoded PMOS-pair core
   The unit current rose 14.5 % from 1.08 to 1.32 V at tt, because the
   mirror device's drain followed the supply, and A2's gain-bandwidth
   spread 1.72 times. A cascoded NMOS mirror holds the rise to 3 %.

Stacked cascode at slow_cold
   A diode-stacked NMOS cascode left xc2 11 mV above saturation at
   slow_cold, with a knee in the unit current just below 1.08 V. A
   wide-swing cascode replaced it.

Resistor level shift for the cascode gate
   The I R shift grew 1.9 times from slow_cold to fast_hot while the
   cascode's gate-source voltage fell, so xc1 went 76 mV into triode at
   fast_hot and the current rose 17.6 % over the supply range there. A
   separate narrow diode (xcb) now sets the cascode gate.

Plain line diodes
   A2's tail source got 10 % less than its share at slow_cold, where it has
   0.15 to 0.17 V across it against the line diode's 0.5 V, and the spread
   was 1.64. Each line diode now sits behind a pair-density device whose
   gate is the reference vr, which holds its drain near the tail sources'.

Exact replica
   With vr at the inputs' level the spread was 1.57 and A2 reached 117 MHz
   at slow_cold. vr sits 0.09 V above the inputs at slow_cold, which gives
   the tail 73 uA there instead of 65 uA. The cost is at the slow_hot
   crossing, where the tail sources run 67 mV into triode (97 uA with an
   exact replica, 12 mV into triode); every row still holds there
   (doc/crossings.rst).

A2 current after the replica
   A2 drew 634 uA at tt, because its output source's drain sits well above
   the line diode's. The output source went from 100 to 94 units.

Bias noise at slow_cold
   The noise stretch row read 25.4 nV/rtHz at slow_cold, half of it from
   the bias core through pbias1 (at 1 MHz pbias1 reaches the output with a
   gain of 0.163 over four, pbias2 with 0.0015). A core four units wide at
   the same current density halves the core's share, and the row reads
   21.5 nV/rtHz there. An RC filter in the lines was rejected by estimate,
   because a time constant short enough for bias_start leaves 85 % of the
   noise at 1 MHz.

Wide resistor for the wider core
   One rppd body 4 um wide in place of four 1 um units left the tails 2 %
   short, because a wide body is not a quarter of the narrow unit. Four
   separate units restore the currents.

vr at the slow crossings
   A reference diode that holds vr at slow_cold also raises it at slow_hot
   and with bcs passives, where the line replicas then push the tail
   sources further into triode. A short diode (1.4u/0.5u) lets vr fall with
   temperature and halves the excursion at slow_hot (67 to 24 mV into
   triode) without moving slow_cold. With bcs passives at -40 C no diode
   geometry helps, because the unit current is 38 % higher there (see
   doc/crossings.rst).

Operating point at slow_cold
   With the first bias, nine benches found their operating point at
   slow_cold only through ngspice's transient fallback. Seeded with the
   fallback point of loop_a2, Newton converged at once within 0.43 uV of
   it, and seeded with the bias nodes alone, gmin stepping reached the same
   point within 1.9 uV, so the point was a true solution that the homotopy
   missed. The first bias converged alone, and A2 with an ideal pbias2
   converged too. The one-unit PMOS-pair core converged directly at every
   corner, but the four-unit core that the noise needs brings the fallback
   back at slow_cold in ac, step, offset, noise, ratio, power, loop_a1,
   loop_a2, loop_composite and tap (with the one-unit core and the same a1,
   offset and ac converge directly; with the four-unit core and the first
   a1 they fall back). It is the solver again: with every node voltage of
   the fallback point given as a .nodeset, Newton converges at once in the
   ac and loop_a2 decks with a1 and the ladder extracted, and the converged
   point lies within 3.3 uV of the fallback point on every node (0.01 uV
   on the summing node, 0.11 uV on vout) once the floating rppd body nodes
   of the extraction are left out (scratch copies of the decks). The
   fallback points of the other decks agree with a second fallback run
   within 5 nV. The four-unit core is kept for its noise.

Layout
------

Metal2 landing under its minimum area
   The kit's via_stack from Metal1 to Metal3 draws a 0.29 by 0.20 um Metal2
   landing, under the 0.144 um2 of M2.d. Each tap stack of alpha_ladder has
   a 0.29 by 0.5 um Metal2 pad.

Floating inverter source
   The vdda rail of alpha_ladder ended 0.3 um short of the last inverter,
   whose PMOS source LVS then found open. The rail runs to the inverter's
   strip.

Tap wiring of alpha_ladder
   The first drawing put 12.4 fF on the tap, and the tap pole at slow_cold
   fell to 10.8 omegaT. The select route and a gate contact crossed the tap
   drain strip and the select pads sat under the tap bus. With the tap on
   the outer strips and the bus moved clear, the tap carries 10.5 fF and
   the ratio is 11.0 (``tap`` with the extracted ladder).

Wire loads left in the a1 schematic
   LVS refused the first a1 because its schematic still held the estimated
   wire loads, which cannot be drawn. They were removed, and the extraction
   now carries 17 to 25 fF on o1, d1, tail and n7 where the estimates had 5
   to 10 fF.

Small via pads in a1
   Lone via pads on the gate contacts of the tail and output sources were
   under the 0.09 um2 of M1.d (21 places). Each has a 0.5 by 0.21 um Metal1
   pad.

Buried layer beside a widened N-well
   The kit's deck draws its own buried layer under an N-well wider than
   about 3 um. The well extension of a1's enable switches did so 0.16 um
   from an ntap1's buried layer (NBL.b). That ntap sits inside the
   generated region now.

Notch under the vdda rail
   A 0.175 um notch between a source stub and an ntap1's Metal1 broke M1.b
   twice. The rail extends 0.1 um down over it.

Coupling between d1 and o1
   Adjacent d1 and o1 tracks coupled 9.2 fF, which cost about 1 in A1's
   second pole over its gain-bandwidth at fast_hot, about three times the
   effect of the same capacitance to ground because the mirror feeds it
   back. The out track runs between them and the coupling is 2.1 fF.

GDS written to a temporary name
   KLayout could not guess the format of a file ending in .part. The
   scripts set GDS2 explicitly.

Probe by device name on an extracted cell
   ``loop_a1`` read A1's tail margin from ``@n.xdut.xm5``, and every run
   with the extracted a1 stopped, because extraction renumbers the devices.
   The probe was removed; A1's tail source is a copy of A2's, whose margin
   ``loop_a2`` prints.

Sequencer and wake bench
------------------------

Kit cell library in Icarus
   Icarus rejects the kit's cell file ("ifnone with an edge-sensitive
   path"). The build cuts the clock-gate cell alone out of it into the build
   folder.

Reset seen only by an edge
   The clear was a continuous assignment of rst_n and en, and an always_ff
   with an asynchronous clear does not react to a clear that is low from
   time zero. With rst_n and en both low from power-up, and with a reset
   given while en was low, every output stayed unknown in RTL simulation.
   The clear is now an always_comb, which runs once at time zero after the
   flops are waiting, and the reset test covers both cases on the RTL and on
   the synthesised netlist.

Tap loaded from the raw pins
   sel and alpha_err were loaded from the alpha pins at the edge that
   entered LATCH, while LATCH compared the sample, so sel was non-zero in
   LATCH and could differ from the agreed code. Both are now loaded from the
   agreed sample when LATCH ends.

Testbench that copied the design
   The first testbench took its counts from the design's own table and ran
   three codes, so a wrong count at code 3, a zero count at code 9 and code
   12 accepted all passed it. Its expectations now come from the
   datasheet's settling table through ``scripts/settle_table.py``, over all
   sixteen codes, and each of the three slips is a planted fault that
   ``logic_bench`` catches (3, 30 and 54 failed checks).

Second transient with d_cosim
   ngspice hangs on a second transient after ``reset`` with d_cosim on
   Icarus. Both wake starts run in one transient, the start from 0 V first.

Ready before settling at code 1
   At code 1 and slow_cold, ready rose 33 ns before the output was within
   0.5 mV with the first SETTLE_CYCLES value of 48, taken from the plan's
   estimate. See the table of SETTLE_CYCLES in the datasheet for the
   values now in the sequencer.

Flow and gate-level sequencer
-----------------------------

Synthesised netlist under another name
   The flow script first checked for 1_synth.v, which this ORFS does not
   write, and failed after a clean run. It checks 1_2_yosys.v, 6_final.v and
   the routed files, and that the kit clock gate is still in 6_final.v.

Flops undriven without their specify blocks
   With the specify blocks stripped from the kit's cell models for Icarus,
   the flops' delayed_* nets, which only the timing checks drive, were left
   floating and every flop read unknown. ``scripts/strip_specify.py`` ties
   each to its pin.

Gate-level wake run time
   A 500 ns segment of the wake with the routed sequencer took 354 s with
   gear integration and 262 s with trapezoidal integration and KLU.
   trtol=20 or reltol=3e-4 cut it further to about 200 s but moved the
   settled output by 0.2 to 0.3 mV, so neither is used. Trapezoidal
   integration stopped with "timestep too small" during the supply ramp of
   the start from 0 V at slow_cold, so the single deck that ran both starts
   used gear and took about 33 minutes at slow_cold.

CI wall time
   That deck made the whole CI run take 37 min 48 s on 8 cores, against
   the 30 minutes aimed at. The two starts are now the benches ``wake`` and
   ``wake_pd``, which run side by side. The start from 0 V has the supplies
   up from t = 0 and the bias and amplifier nodes at 0 V by initial
   condition, so no supply ramp is simulated, and both benches use
   trapezoidal integration with KLU at every corner. The clean-clone CI run
   then took 24 min 13 s, with ``wake`` at 10.0 to 10.8 minutes and
   ``wake_pd``, which also simulates the 1 us of en low, at 14.1 to 16.4
   minutes a corner.

Real-number model
-----------------

Bare two-pole amplifiers
   With each amplifier a gain-bandwidth and a second pole, the model's
   bandwidth at code 6 came out 10 % below the transistors'. A1's nulling
   zero near 55 MHz and A2's gain-bandwidth sagging 10 % between 10 and
   60 MHz are not in that form. Each amplifier now carries a pole and a zero
   fitted to its loop response from omegaT/3 to 5 omegaT, and the model
   agrees within 2.1 % at every corner (``model``).

Settling after the clamp release
   The sequencer's counts should come from the model's sweep with 20 %
   margin, but after the clamp release the model settles faster than the
   transistor wake at slow_cold (transistor 778, 157 and 121 ns at codes 1,
   6 and 11). Three attempts were made.

   1. The amplifiers' output kick at enable, when each Miller capacitor
      keeps its powered-down charge, measured by ``benches/model_enable.sp``
      and carried in the model: code 1 went from 412 to 687 ns, code 6 was
      138 ns and code 11 78 ns.
   2. A2's bias droop after a rising output, measured by
      ``benches/model_release.sp`` (at slow_cold the tail current falls
      1.165 times per volt of rise and recovers in 151 ns, because the
      output step couples into the bias gate through the output source's
      gate-drain capacitance): code 1 716 ns, code 6 123 ns, codes 9 to 11
      131, 126 and 120 ns against 121, 119 and 121 ns. This is kept.
   3. Start delays of 37 and 45 ns for A1 and A2, read off a transistor
      trace at code 1: code 1 773 ns but code 6 still 121 ns. Not kept,
      because no bench measures the delays.

   The cause at code 6 is not found. The sequencer keeps the counts of the
   transistor wake sweep, which are at or above the model's at every code,
   and ``make sweep`` shows ready after settling on the model at every code
   and corner (doc/sweep.rst). The entry ``settle_cycles_from_model`` in
   ``signoff/pending`` stays open.

Measurement
-----------

Settling window ran into the next edge
   The settling extractor first took each step's window up to the middle of
   the next input edge, where the output has already begun to move, and
   found no settled end. The window now stops 2 % of the step period short
   of the next edge.

Tap bench holding the summing node with a capacitor
   A 1 F capacitor that held the summing node of the tap bench was left at
   0 V by the transient fallback at slow_cold and gave a false 42 MHz pole.
   The bench now holds the node with a source that copies a closed-loop
   copy of the circuit.

Half power against 3 dB
   A test of the bandwidth extractor against a known second-order response
   first used the half-power frequency, 0.2 % away from the -3 dB one that
   the extractor reports. The test now solves for -3 dB.

Ladder and gain units
---------------------

Ladder returns in series with the units
   Each midpoint of alpha_ladder ran back on a nested Metal1 return 0.2 um
   wide and (2k - 1) x 2.36 um long, which carries the ladder current.
   Extracted with resistance the returns grew from 5.9 to 35 Ohm, the
   code-6 ratio read 0.54033 and the worst tap 1.97 % off (``ladder_ratio``
   at tt), where the capacitance-only extraction showed 0.00009 %. Every
   unit now has a level of its own under the row, with Metal1 drops under
   both heads, Metal2 out to a turn and Metal3 back, and four-cut via rows.
   The turns of the deeper units sit further right to make up for their
   longer drops, so every return extracts at 26.3 to 26.5 Ohm and the worst
   tap is 0.06 % off (code 1). The cell grew from 819 to 975 um2, and the
   tap pole at slow_cold went from 11.0 to 10.8 omegaT.

Parallel halves in the ladder schematic
   A try that was never run redrew each ladder unit in the schematic as two
   parallel 1 by 5.5 um resistors. It changed the units that the layout and
   the tap pole are set by, no longer matched the drawn series halves, and
   left the returns as drawn, so it was reverted.

Gain units too small to match
   Rin of one 1 by 9.46 um unit and Rf of four spread the gain by 0.60 %
   (sigma, 30 samples at tt, ``transfer``), with four samples below 3.96.
   Each unit is now two 3 by 14.21 um halves in series, and the gain
   spreads by 0.19 % at each corner in the CI run. The network puts 17 fF on the summing
   node at fast_hot where it put 3 fF, and pm_composite at code 11 fell
   from 61.1 to 59.7 degrees there.

Supply rejection and power
--------------------------

Bias lines following the supply at slow_cold
   With vr at 0.44 V at slow_cold, 0.09 V above the inputs, the line
   diodes xp3 and xp4 ran 35 mV into triode, so pbias1 and pbias2 moved
   1.21 times vdda at 10 kHz (1.01 at tt) and the tail sources' current
   followed the supply. ``psrr`` gave 37.8, 18.4 and 4.8 dB from vdda to
   the output at 100 kHz, 1 MHz and 10 MHz at slow_cold, against 66.4,
   43.7 and 11.8 dB at tt. With pbias held at a fixed drop below vdda the
   circuit still gave only 27.5 dB at 1 MHz, and with a1 on a clean supply
   50.6 dB (scratch copies of the deck). A wider reference diode puts vr
   within 20 mV of the inputs at slow_cold (0.37 V at 8.4u/0.5u), so each
   line replica sees its tail's drain voltage, and pbias moves 1.03 times
   vdda. With the diode alone (11.2u in that trial) the rejection at 1 MHz
   rose only to 29.0 dB.

A1's bias switch at slow_cold
   The rest was a1's own bias switch. With pbias at 0.57 V at slow_cold,
   the nmos half has 0.51 V of gate drive against a threshold of 0.57 V,
   and the pmos half 0.57 V against 0.61 V, so the 2 um transmission gate
   was 62 kOhm. Against the gates of the tail and output sources, pg then
   lagged pbias by 2 degrees at 1 MHz and fell 1.3 % short of it, which
   the output source turns into current. Shorting the switch gave 42.9 dB
   at 1 MHz. The pmos half widened to 10 um (five fingers) gives 37.3 dB.
   Widening a2's switch as well added 0.2 dB and was not kept.

Reference diode width
   A 2.8u reference diode (vr about 0.40 V at slow_cold) kept a2 at 124
   MHz but gave 30.5 dB at 1 MHz, and a 5.6u one 36.4 dB at 122.5 MHz. The
   8.4u diode gives 37.3 dB at 122.1 MHz. The near-exact replica costs a2
   the current that the raised vr gave it at slow_cold (66 against 73 uA),
   so a2_gbw_slow_cold is down from 129.4 to 122.1 MHz. With vr below the
   inputs at tt, the tt rejection at 1 MHz is 39.1 dB against 43.7 dB
   before.

Power at fast_hot
   The power read 1.6035 mW at fast_hot (1.215 mA of analog current), over
   1.6 mW. A2's output source, 55 % of the current there, went from 94 to
   88 units, and the power is 1.542 mW at fast_hot. The new vr alone saved
   4 uA there, because at fast_hot and tt the tail sources are well
   saturated and the lines hold their current.

Shorter wake
------------

Wake of 700 ns
   BIAS_CYCLES and AMP_CYCLES were first cut to 3 and 25, each phase 1.5
   times the slowest over the three corners of what ``wake_phases``
   measured: the bias lines within 0.5 % of final 35 ns after en_bias, and
   the clamped output within 0.5 mV of final 322 ns after en_amp, both at
   slow_cold (174 and 134 ns at tt and fast_hot). The gate-level wake then
   took 760 ns at tt and 766 ns at slow_cold against the 700 ns aimed at.
   At slow_cold, 200 ns after en_amp, the bias lines were within 0.05 % of
   final while the clamped output was still 8.5 mV away and closing with a
   time constant near 36 ns, so the tail was the clamped loop's own. The
   bias repairs for the supply rejection (the reference diode and a1's
   bias switch) cut the clamped output's settling at slow_cold to 266 ns,
   and ``make wake-phases`` set AMP_CYCLES to 20 (margin 1.50). The wake is
   then 666, 661 and 637 ns at slow_cold, tt and fast_hot from 0 V
   (``wake`` in the CI run), within 700 ns.

Model against the counts of the shorter wake
   With the clamped output settled at the release, the transistors settle
   after it faster than before, most at the high codes at slow_cold (88 and
   76 ns at codes 8 and 9, against 128 and 121 ns with the old AMP phase).
   The model did not follow (120 ns at both), so with counts of 6 and 5
   cycles ``make sweep`` showed ready 0.3 and 19.7 ns before the model's
   output was within 0.5 mV at those codes. On the repaired circuit with
   AMP_CYCLES = 20 the transistors take 121 and 125 ns there again, the
   wake sweep gives 8 cycles at both codes, and ``make sweep`` shows ready
   after the model's settled output at every code and corner (least 9.7 ns,
   code 5 at slow_cold).

Operating point of two mismatch samples at slow_cold
   With the repaired bias, the equal-return ladder extracted with
   resistance and the larger gain units, the CI run's ``offset`` sample 15
   and ``transfer`` sample 1 at slow_cold found no operating point: gmin
   stepping, source stepping and the transient fallback all stopped with
   "timestep too small", and the spec check ended in error. The kit's OSDI
   MOS models add no gmin of their own, and at ss and -40 C a node between
   two off devices has almost no conductance, as in the gate-level wake.
   ``rshunt=1e12`` in the [spice] options of ``signoff/schkomp.toml`` (1 pA/V
   from every node to ground) made all 30 samples of both benches converge
   at slow_cold without the transient fallback, with the gain at 3.9981 and
   the systematic offset at 0.197 mV there as before.
