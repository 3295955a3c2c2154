# Schkomp

Schkomp is an inverting gain-of-four ADC driver for IHP SG13G2, built on the
1.2 V sg13_lv devices. Two PMOS-input Miller amplifiers form a composite
operational amplifier, a constant-gm bias feeds both, an eleven-unit rppd
ladder sets the composite's Q from four alpha pins, and a wake sequencer
powers the circuit up for each burst of conversions. It drives the next
stage's sampling switch and 2 pF from 1.08 to 1.32 V and -40 to 85 C, with
signal ground at the 0.35 V reference and the output swinging from 0.35 to
0.85 V.

```
              Rf = 4 x 2.5 k
        +-----/\/\/\----+----------------------+
        |   clamp gate  |                      |
        +------||-------+                      |
 vin --/\/\/-----+ sum                         |
      Rin 2.5 k  |                             |
                 +---(-) A1 ---+ v1            |
        vref ----|---(+)       |               |
                 |          ladder, 11 x 2 k   |
                 |          foot at vref       |
                 |             | tap alpha     |
                 |          gate (sel alpha)   |
                 |             |               |
                 +---------(-) A2 (+)          |
                               +---------------+---- vout --- sampling switch --- 2 pF

 bias (constant gm) --> pbias1 (A1), pbias2 (A2)
 wake_seq --> en_bias, en_amp, clamp, sel[11:1], ready
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the review of the
plan [doc/design_review.rst](doc/design_review.rst) and the design failures
met on the way [doc/failures.rst](doc/failures.rst).

## Results

Every figure below comes from `signoff run signoff/schkomp.toml` (run by
`make test`) on the schematic with estimated wire loads, at alpha code 6. No
block is drawn yet, so no figure is from an extracted layout. "Met at" lists
the corners of the row at which the figure holds.

| Row | Limit | tt | Met at | From |
|---|---|---|---|---|
| gain_typical | 3.96 to 4.04 V/V | 3.9986 | tt | schematic |
| gain | 3.96 to 4.04 V/V | 3.9986 | tt, slow_cold, fast_hot | schematic |
| bandwidth | 10 MHz or more | 37.0 MHz | tt, slow_cold, fast_hot | schematic (the row asks for extracted: pending) |
| peaking | 1.5 dB or less | 1.32 dB | tt, slow_cold, fast_hot | schematic |
| settling | 200 ns or less | 113 ns | tt, slow_cold, fast_hot | schematic (the row asks for extracted: pending) |
| offset | sigma 3 mV or less | 1.24 mV | tt, slow_cold, fast_hot | schematic, 30 mismatch samples |
| power | 1.6 mW or less | 0.868 mW | tt | schematic |
| pd_current | 2 uA or less | 0.596 uA | tt | schematic |
| wake | 2000 ns or less | 981 ns | tt, slow_cold, fast_hot | transistors with the sequencer in d_cosim |
| pm_a1 | 55 deg or more | 88.2 deg | tt, slow_cold, fast_hot | schematic |
| pm_a2 | 55 deg or more | 73.9 deg | tt, slow_cold, fast_hot | schematic |
| pm_composite | 45 deg or more | 62.1 deg | tt, slow_cold, fast_hot | schematic |
| bias_start | 500 ns or less | 143 ns | tt, slow_cold, fast_hot | schematic |
| model_bandwidth | 15 % or less | not built | none | pending |
| logic_bench | 0 failures | 0 | tt | RTL in Icarus |
| logic_reset | 0 unknowns | 0 | tt | RTL in Icarus |
| flow_violations | 0 | not built | none | pending |
| slack_slow | 0 ns or more | not built | none | pending |
| slack_fast | 0 ns or more | not built | none | pending |
| noise (stretch) | 25 nV/rtHz or less | 28.7 nV/rtHz | none | schematic, estimated from .noise |
| bandwidth_ratio (stretch) | 2 or more | 16.0 | tt, slow_cold, fast_hot | schematic |
| ready_settled (own) | 0 ns or more | 88.8 ns | tt, slow_cold, fast_hot | transistors with the sequencer in d_cosim |
| ready_settled_code1 (own) | 0 ns or more | 553 ns | tt, slow_cold, fast_hot | transistors with the sequencer in d_cosim |

The verdict of that run is SIGNOFF OPEN: every failing item stands in
[signoff/pending](signoff/pending) with its reason, and .ci/run prints that
list.

## Use

The sign-off command `signoff` is a required tool. It is installed on the
project's machines and is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | builds the sequencer's d_cosim object from source and runs every bench of the whole circuit at the typical corner, printing each figure and its row |
| `make test` | builds, runs `signoff run` whole on each configuration in signoff/, then the project's own tests |
| `make wake-sweep` | the wake bench at all eleven codes over the three corners, outside CI |

Also needed: ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy
and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `scripts/plots.py`
(with matplotlib) redraws the datasheet curves from the last run.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: a1, a2, bias, alpha_ladder, feedback, and the macro schkomp |
| rtl/ | the wake sequencer, its d_cosim wrapper and their build rules |
| benches/ | the ngspice decks, one a row, and the measurement code they share |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, the RTL testbenches, and planted faults |
| doc/ | datasheet, design review, design failures |
