Schkomp datasheet
=================

Schkomp is an inverting amplifier with a gain of four that drives the
sampling switch and 2 pF capacitor of an ADC. It is built on the 1.2 V
sg13_lv devices of IHP SG13G2 and runs from 1.08 to 1.32 V between -40 and
85 C. It is meant for a sensor interface that powers it up for each burst of
conversions, and a wake sequencer brings it from power-down to a settled
output in about 1 us.

Signal ground is the 0.35 V reference vref. The output swings from 0.35 to
0.85 V, so the input runs from 0.35 V down to 0.225 V.

Operation
---------

Two PMOS-input Miller amplifiers form a composite operational amplifier. A1
senses the summing node against vref and integrates the error. Its output v1
drives an eleven-unit rppd ladder whose foot is vref, and the transmission
gate of the selected tap passes alpha/11 of (v1 - vref) to the non-inverting
input of A2. A2's inverting input is also on the summing node, and A2 drives
the output, the load and the feedback resistor. No current flows in the tap
path, so the gate's resistance sets no ratio.

With gain-bandwidths omega1 and omega2 and a feedback factor of 1/5, the
closed loop has a pole pair at sqrt(a omega1 omega2 / 5), with a = alpha/11,
and Q^2 = r = 5 a omega1 / omega2. A2 alone sets the damping term
omegaT = omega2/5, and so the bandwidth and the settling. A1 and the tap set
Q, the loop gain at low frequency and the offset, which is A1's alone. A1 is
a scaled replica of A2's input stage on the same bias, so omega1/omega2 is a
ratio of currents and capacitors.

A constant-gm beta multiplier biases both amplifiers. Its NMOS core runs near
the inversion level of the input pairs, it starts from the zero-current
state through a start-up device, and it draws no current when en_bias is low.

The gain resistors are rppd units of 2.5 kOhm: Rin is one unit and Rf four in
series. A clamp gate across Rf, closed by the clamp pin, runs the composite
at unity feedback with the output at the summing node while the amplifiers
start.

The on-chip bias and the matched-unit ladder replace the discrete bias
resistors and the programmable resistance network of the original composite
amplifier chip. There, resistor error gave excess Q and made the composite
unstable above alpha 8 (Crowell, Digitally Programmable Composite
Operational Amplifier Applications, Chapter V.B.1, with the recommendations
of Chapter VII). Here every tap ratio is a ratio of matched units and Q does
not depend on any absolute resistance.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin of schkomp
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 1.08 to 1.32 V
   * - vddd, vssd
     - supply
     - control buffers and sequencer, same range
   * - vref
     - input
     - 0.35 V signal ground
   * - vin
     - input
     - signal input, into Rin
   * - vout
     - output
     - 0.35 to 0.85 V into the sampling switch and 2 pF
   * - en_bias, en_amp
     - input
     - bias and amplifier enables, high is on
   * - clamp
     - input
     - high closes the gate across Rf
   * - sel1 to sel11
     - input
     - one-hot tap select

.. list-table::
   :header-rows: 1

   * - Pin of wake_seq
     - Direction
     - Function
   * - clk
     - input
     - 50 MHz, may run in power-down
   * - rst_n
     - input
     - chip reset, asynchronous, low active
   * - en
     - input
     - burst enable, asynchronous
   * - alpha[3:0]
     - input
     - code 1 to 11, stable before en rises
   * - en_bias, en_amp, clamp, sel[11:1]
     - output
     - to schkomp
   * - ready
     - output
     - the output is within 0.5 mV of its value
   * - alpha_err
     - output
     - the latched code was 0 or 12 to 15, and code 6 is used

Wake sequence
-------------

A low en or rst_n puts the sequencer in OFF at once. The kit's clock gate
sg13g2_lgcp_1, enabled by en, stops the clock in OFF, and en is synchronised
by two flops behind it. LATCH samples the alpha pins until two consecutive
samples agree. Codes 0 and 12 to 15 select code 6 and raise alpha_err. Pin
changes during a burst take effect at the next burst. sel is all zero in OFF.

.. list-table::
   :header-rows: 1

   * - State
     - en_bias
     - en_amp
     - clamp
     - ready
     - Leaves after
   * - OFF
     - 0
     - 0
     - 1
     - 0
     - synchronised en
   * - LATCH
     - 0
     - 0
     - 1
     - 0
     - two equal samples of alpha
   * - BIAS
     - 1
     - 0
     - 1
     - 0
     - 30 cycles
   * - AMP
     - 1
     - 1
     - 1
     - 0
     - 10 cycles
   * - SETTLE
     - 1
     - 1
     - 0
     - 0
     - SETTLE_CYCLES of the code
   * - READY
     - 1
     - 1
     - 0
     - 1
     - en low

SETTLE_CYCLES was taken from ``make wake-sweep``, which runs the wake bench
on the transistor circuit with the sequencer in d_cosim at every code and at
tt, slow_cold and fast_hot. Each count is the slowest settling after the
clamp release, to within 0.5 mV, plus 20 %, in 20 ns cycles. Slow_cold was
the slowest corner at every code.

.. list-table::
   :header-rows: 1

   * - Code
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
   * - Settling after release at slow_cold (ns)
     - 992
     - 501
     - 312
     - 212
     - 151
     - 155
     - 159
     - 148
     - 137
     - 126
     - 118
   * - SETTLE_CYCLES
     - 60
     - 31
     - 19
     - 13
     - 10
     - 10
     - 10
     - 9
     - 9
     - 8
     - 8

Alpha code
----------

The datasheet code is 6. From the gain-bandwidths that ``loop_a1`` and
``loop_a2`` print in ``signoff run signoff/schkomp.toml``, omega1/omega2 is
0.0780 at tt, 0.0834 at slow_cold and 0.0773 at fast_hot, within 7 % of the
designed 0.0788. Code 6 then gives r = 0.213, 0.227 and 0.211, inside the
window of 0.20 to 0.23, while codes 5 and 7 give 0.18 and 0.25 at tt.

Characteristics
---------------

The figures come from ``signoff run signoff/schkomp.toml`` on the schematic
with estimated wire loads, at code 6. The offset is the sigma of 30
mismatch samples. Noise is estimated from .noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - tt
     - fast_hot
     - Limit
   * - gain (V/V)
     - 3.9990
     - 3.9986
     - 3.9979
     - 3.96 to 4.04
   * - -3 dB bandwidth (MHz)
     - 25.6
     - 37.0
     - 50.1
     - 10 or more
   * - peaking (dB)
     - 1.19
     - 1.32
     - 1.30
     - 1.5 or less
   * - settling of a 0.5 V step to 0.5 mV (ns)
     - 187
     - 113
     - 87
     - 200 or less
   * - offset sigma at the summing node (mV)
     - 1.19
     - 1.24
     - 1.37
     - 3 or less
   * - wake from en to 0.5 mV (ns)
     - 1025
     - 981
     - 955
     - 2000 or less
   * - phase margin of A1, A2, composite at code 11 (deg)
     - 86, 80, 67
     - 88, 74, 62
     - 89, 71, 61
     - 55, 55, 45
   * - bias start (ns)
     - 152
     - 143
     - 135
     - 500 or less
   * - noise at 1 MHz, output over four (nV/rtHz)
     - 27.6
     - 28.7
     - 30.6
     - 25 (stretch)
   * - bandwidth over A1 alone
     - 14.7
     - 16.0
     - 16.2
     - 2 (stretch)

Active power is 0.868 mW at tt with the output at mid-swing, and the
powered-down current is 0.596 uA at tt, almost all of it the clock gate's
clock pin with the 50 MHz clock running.

.. image:: ac_response.png

.. image:: step_response.png

The curves are drawn by ``scripts/plots.py`` from the same run.

Limitations
-----------

The following are known and open. Each has its entry in ``signoff/pending``.

- Bandwidth and settling are judged on the schematic. The specification
  holds them to the circuit with a1 and alpha_ladder drawn and extracted,
  and the settling figure at slow_cold (187 ns) leaves little room.
- A1 has a systematic offset that moves with the corner: the mean of the 30
  offset samples is +1.76 mV at slow_cold, -0.37 mV at tt and -3.85 mV at
  fast_hot, which moves the output by five times as much. It comes from the
  second stage of A1, whose gate-source voltage does not track the
  degenerated mirror over the corners. The offset row judges the sigma only.
- The bias core does not hold the input pairs' gm to 1/R closely enough, so
  A2's gain-bandwidth moves 1.83 times from slow_cold to fast_hot, against
  the plan's 1.5 times. The margins and the ratio omega1/omega2 hold at every
  corner because both amplifiers share the same law.
- The tap gates were sized against 50 fF on the tap, while A2's pair device
  has about 113 fF of gate, so the tap pole at fast_hot is likely below the
  plan's 10 omegaT. It is not measured on its own yet. The peaking and the
  composite margin at fast_hot include it.
- At slow_cold, and for some benches at tt, ngspice reaches the operating
  point of the whole circuit only through source stepping or its transient
  operating point, after gmin stepping fails. The figures there are taken
  about that point.
- The output noise over four is 27.6 to 30.6 nV/rtHz at 1 MHz against the
  25 nV/rtHz stretch goal. The resistors alone give 7.2 nV/rtHz.
