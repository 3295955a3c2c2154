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
                 |          ladder, 11 x 750  |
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

Every figure below comes from one `bash .ci/run` on a clean clone (its
`signoff run signoff/schkomp.toml`), at alpha code 6. a1 and alpha_ladder are
drawn, and every bench simulates them from their extraction (capacitance
only), with the other blocks from their schematics and estimated wire loads
between the blocks. signoff calls such a mixed netlist "schematic" in its
report. "Extracted core" below means this netlist. Bias, A2 and the feedback
network are not drawn, so no figure is from a fully extracted circuit.

| Row | Limit | slow_cold | tt | fast_hot | From |
|---|---|---|---|---|---|
| gain_typical | 3.96 to 4.04 V/V | | 3.9970 | | extracted core |
| gain | 3.96 to 4.04 V/V | 3.9981 | 3.9970 | 3.9958 | extracted core |
| bandwidth | 10 MHz or more | 37.3 | 43.4 | 55.9 | extracted core |
| peaking | 1.5 dB or less | 0.88 | 0.99 | 0.98 | extracted core |
| settling | 200 ns or less | 135.0 | 121.1 | 98.1 | extracted core |
| offset | sigma 3 mV or less | 1.91 | 1.95 | 1.98 | extracted core, 30 mismatch samples |
| power | 1.6 mW or less | | 1.045 | | extracted core |
| pd_current | 2 uA or less | | 0.599 | | extracted core, clock gate at transistor level |
| wake | 2000 ns or less | 1027 | 990 | 967 | extracted core, sequencer RTL in d_cosim |
| pm_a1 | 55 deg or more | 101.7 | 98.4 | 97.9 | extracted a1 |
| pm_a2 | 55 deg or more | 86.0 | 78.2 | 74.1 | schematic A2, extracted ladder at its input |
| pm_composite | 45 deg or more | 68.7 | 64.1 | 61.1 | extracted core |
| bias_start | 500 ns or less | 42.5 | 38.9 | 36.4 | schematic bias |
| model_bandwidth | 15 % or less | | not built | | pending |
| logic_bench | 0 failures | | 0 | | RTL in Icarus |
| logic_reset | 0 unknowns | | 0 | | RTL in Icarus |
| flow_violations | 0 | | not built | | pending |
| slack_slow | 0 ns or more | | not built | | pending |
| slack_fast | 0 ns or more | | not built | | pending |
| noise (stretch) | 25 nV/rtHz or less | 21.6 | 22.1 | 23.0 | extracted core, estimated from .noise |
| bandwidth_ratio (stretch) | 2 or more | 16.6 | 17.3 | 17.6 | extracted core |

The project adds rows of its own from the plan's budgets, all met in the same
run:

| Row | Limit | slow_cold | tt | fast_hot | From |
|---|---|---|---|---|---|
| ready_settled | 0 ns or more | 43.2 | 80.0 | 102.6 | extracted core, sequencer RTL in d_cosim |
| ready_settled_code1 | 0 ns or more | 421.6 | 618.3 | 787.0 | extracted core, sequencer RTL in d_cosim |
| settling_slow_cold | 180 ns or less | 135.0 | | | extracted core |
| offset_systematic | -0.5 to 0.5 mV, no mismatch | 0.227 | 0.139 | 0.031 | extracted core |
| pm_composite_code11 | 55 deg or more | 68.7 | 64.1 | 61.1 | extracted core |
| omega_ratio | 0.0733 to 0.0827 | 0.0808 | 0.0753 | 0.0751 | extracted a1, schematic A2 |
| a1_second_pole | 30 times A1's gain-bandwidth or more | 39.9 | 36.5 | 31.7 | extracted a1 |
| a2_gbw_slow_cold | 120 MHz or more | 129.4 | | | schematic A2, extracted ladder at its input |
| a2_tail_margin | 30 mV or more | 37.6 | | | schematic A2, extracted ladder at its input |
| a2_pair_inversion | 12 to 19 S/A | 12.1 | | | schematic A2, extracted ladder at its input |
| tap_pole | 10 omegaT or more | 11.0 | 13.9 | 13.3 | extracted ladder |
| output_source_saturated | 0 mV or more | 112.8 | 203.0 | 293.0 | extracted core |
| a1_latchup_ties, alpha_ladder_latchup_ties | 20 um or less | | 10.8, 1.4 | | layout, scripts/layout_rules.py |
| a1_wide_spacing, alpha_ladder_wide_spacing | 0 places | | 0, 0 | | layout, scripts/layout_rules.py |

The verdict of that run is SIGNOFF OPEN: the four rows that the real-number
model and the sequencer's flow still owe stand in
[signoff/pending](signoff/pending) with their reasons, and .ci/run prints that
list. In the same CI run `signoff run signoff/a1.toml` and
`signoff run signoff/alpha_ladder.toml` end SIGNOFF PASS (zero DRC errors, LVS
match, extracted netlist simulated at the three corners): a1 is 104.4 by
56.6 um (5,911 um2, 201 fF of wiring) with a1_pm at 97.9 deg or more, and
alpha_ladder is 59.9 by 13.7 um (819 um2, 118 fF of wiring) with its tap
ratio at code 6 within 0.001 % of 6/11.

Outside CI, `make crossings` ran each block's shortest bench at the five
crossings of the corners ([doc/crossings.rst](doc/crossings.rst)). Every
locked row holds there. Six figures fall outside a project row, a budget of
the plan or the noise stretch row at slow_hot, slow_bcs or fast_wcs, and each
is listed in signoff/pending with its reason.
`make wake-sweep` ran the wake at all eleven codes over the three corners,
and ready rose after the output settled at every code (the least margin is
19 ns, at code 5 and slow_cold).

## Use

The sign-off command `signoff` is a required tool. It is installed on the
project's machines and is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | builds the sequencer's d_cosim object from source and runs every bench of the whole circuit at the typical corner, printing each figure and its row |
| `make test` | builds, runs `signoff run` whole on each configuration in signoff/, then the project's own tests |
| `make layout` | writes build/gds/a1.gds and build/gds/alpha_ladder.gds from the KLayout scripts in layout/ (part of `make build`) |
| `make wake-sweep` | the wake bench at all eleven codes over the three corners, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the corners, outside CI, writing doc/crossings.rst |
| `make pictures` | redraws the datasheet curves from the last sign-off run and the layout pictures from the GDS |

Also needed: ngspice 45 with d_cosim, Icarus Verilog, KLayout, Python 3 with
NumPy, pytest and the klayout module, and the IHP SG13G2 kit under
`$PDK_ROOT`. `scripts/plots.py`
(with matplotlib) redraws the datasheet curves from the last run.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: a1, a2, bias, alpha_ladder, feedback, and the macro schkomp |
| rtl/ | the wake sequencer, its d_cosim wrapper and their build rules |
| layout/ | the KLayout scripts that draw a1 and alpha_ladder from the kit's PCells |
| benches/ | the ngspice decks, one a row, the measurement code they share, and the crossings configuration |
| scripts/ | the layout rule measurement, the layout and datasheet pictures, the wake sweep and the crossings table |
| signoff/ | the sign-off configurations (the whole circuit, and a1 and alpha_ladder drawn), the locked limits and the pending list |
| tests/ | tests of the measurement code, the RTL testbenches, and planted faults |
| doc/ | datasheet, design review, design failures |
