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
drawn, and every bench simulates them from their extraction (a1 with
capacitance only, alpha_ladder with wire resistance and capacitance), with
the other blocks from their schematics and estimated wire loads between the
blocks. signoff calls such a mixed netlist "schematic" in its
report. "Extracted core" below means this netlist. Bias, A2 and the feedback
network are not drawn, so no figure is from a fully extracted circuit.
"Routed sequencer" means the sequencer's routed netlist on the kit's
transistor-level cells.

| Row | Limit | slow_cold | tt | fast_hot | From |
|---|---|---|---|---|---|
| gain_typical | 3.96 to 4.04 V/V | | 3.9970 | | extracted core |
| gain | 3.96 to 4.04 V/V | 3.9981 | 3.9970 | 3.9959 | extracted core |
| bandwidth | 10 MHz or more | 35.1 | 43.8 | 57.2 | extracted core |
| peaking | 1.5 dB or less | 0.93 | 1.02 | 1.01 | extracted core |
| settling | 200 ns or less | 135.2 | 122.4 | 98.1 | extracted core |
| offset | sigma 3 mV or less | 1.63 | 1.61 | 1.58 | extracted core, 30 mismatch samples |
| power | 1.6 mW or less | | 0.992 | | extracted core |
| pd_current | 2 uA or less | | 0.648 | | extracted core, routed sequencer with the clock running |
| wake | 2000 ns or less | 666 | 661 | 637 | extracted core, routed sequencer, start from 0 V |
| wake_powered_down | 2000 ns or less | 666 | 661 | 637 | extracted core, routed sequencer, start after 1 us of en low |
| pm_a1 | 55 deg or more | 99.5 | 98.0 | 97.8 | extracted a1 |
| pm_a2 | 55 deg or more | 84.3 | 77.2 | 73.2 | schematic A2, extracted ladder at its input |
| pm_composite | 45 deg or more | 67.8 | 62.5 | 59.4 | extracted core |
| bias_start | 500 ns or less | 33.7 | 39.3 | 36.1 | schematic bias |
| model_bandwidth | 15 % or less | 1.28 | 1.13 | 2.54 | real-number model against the extracted core |
| logic_bench | 0 failures | | 0 | | RTL in Icarus |
| logic_reset | 0 unknowns | | 0 | | RTL and routed netlist in Icarus |
| flow_violations | 0 | | 0 | | ORFS routed, KLayout DRC (density left to the chip) |
| slack_slow | 0 ns or more | | 0.293 | | ORFS, 1.08 V 125 C Liberty, 5 % derate |
| slack_fast | 0 ns or more | | 0.123 | | ORFS, 1.32 V -40 C Liberty, 5 % derate |
| noise (stretch) | 25 nV/rtHz or less | 20.6 | 22.0 | 23.0 | extracted core, estimated from .noise |
| bandwidth_ratio (stretch) | 2 or more | 16.5 | 17.6 | 18.0 | extracted core |

The project adds rows of its own from the plan's budgets and the review of
the signed-off design, all met in the same run:

| Row | Limit | slow_cold | tt | fast_hot | From |
|---|---|---|---|---|---|
| ready_settled, ready_settled_powered_down | 0 ns or more | 34.7, 34.6 | 39.0, 39.0 | 62.6, 62.6 | extracted core, routed sequencer |
| ready_settled_code1 | 0 ns or more | 148.6 | 356.5 | 518.4 | extracted core, sequencer RTL in d_cosim |
| wake_short, wake_short_powered_down | 700 ns or less | 666, 666 | 661, 661 | 637, 637 | extracted core, routed sequencer |
| bias_phase_margin | 1.5 or more | 1.99 | 2.25 | 2.46 | wake_phases against BIAS_CYCLES in the RTL |
| amp_phase_margin | 1.5 or more | 1.50 | 2.31 | 3.01 | wake_phases against AMP_CYCLES in the RTL |
| model_r | 0.20 to 0.225 | 0.2206 | 0.2054 | 0.2052 | model bench (A1 and A2 loops) |
| settling_slow_cold | 180 ns or less | 135.2 | | | extracted core |
| offset_systematic | -0.5 to 0.5 mV, no mismatch | 0.197 | 0.122 | 0.012 | extracted core |
| gain_mismatch | 3.96 to 4.04 V/V, every one of 30 samples | 3.982 to 4.016 | 3.981 to 4.015 | 3.980 to 4.014 | extracted core, 30 mismatch samples |
| psrr_vdda | 32 dB or more at 1 MHz | 37.3 | 39.1 | 40.1 | extracted core |
| power_corners | 1.6 mW or less | 0.626 | 0.992 | 1.542 | extracted core |
| pm_composite_code11 | 55 deg or more | 67.8 | 62.5 | 59.4 | extracted core |
| omega_ratio | 0.0733 to 0.0827 | 0.0809 | 0.0753 | 0.0752 | extracted a1, schematic A2 |
| a1_second_pole | 30 times A1's gain-bandwidth or more | 40.8 | 36.5 | 31.6 | extracted a1 |
| a1_tail_margin | 30 mV or more, vref 0.34 to 0.36 V | 39.9 | | | extracted a1 |
| a2_gbw_slow_cold | 120 MHz or more | 122.0 | | | schematic A2, extracted ladder at its input |
| a2_tail_margin | 30 mV or more, vref 0.34 to 0.36 V | 39.8 | | | schematic A2, extracted ladder at its input |
| a2_pair_inversion | 12 to 19 S/A | 12.7 | | | schematic A2, extracted ladder at its input |
| tap_pole | 10 omegaT or more | 11.7 | 13.7 | 12.9 | extracted ladder |
| ladder_tap_error | 0.2 % or less, codes 1 to 11 | 0.055 | 0.060 | 0.064 | extracted ladder, resistance included |
| tap_gain_error | 0.2 % or less at code 6 | 0.0055 | 0.0060 | 0.0062 | extracted core |
| output_source_saturated | 0 mV or more | 115.7 | 203.6 | 293.3 | extracted core |
| a1_latchup_ties, alpha_ladder_latchup_ties | 20 um or less | | 10.8, 1.4 | | layout, scripts/layout_rules.py |
| a1_wide_spacing, alpha_ladder_wide_spacing | 0 places | | 0, 0 | | layout, scripts/layout_rules.py |

The gain_mismatch row shows the range of the 30 samples at each corner (sigma
0.19 %), and the tail-margin rows the worse of vref at 0.34 and 0.36 V.

Every planted fault is caught in the same run: bias_without_startup
(bias_start), a1_miller_half (A1's Miller capacitor drawn at half its area,
omega_ratio), ready_without_reset (logic_reset), and settle_count_code3,
settle_count_zero and code12_accepted (logic_bench). ladder_half_length is
caught by LVS in `signoff run signoff/alpha_ladder.toml`. The verdict of the
run is SIGNOFF PASS, and [signoff/pending](signoff/pending), which .ci/run
prints, lists what stays open with its reason. In the same CI run
`signoff run signoff/a1.toml` and `signoff run signoff/alpha_ladder.toml`
end SIGNOFF PASS (zero DRC errors, LVS match, extracted netlist simulated at
the three corners): a1 is 104.4 by 56.6 um (5,911 um2, 205 fF of wiring)
with a1_pm at 97.8 deg or more, and alpha_ladder is 59.9 by 16.3 um (975
um2, 196 fF of wiring) with its worst tap ratio error over codes 1 to 11 at
0.063 % with the wire resistance extracted (row tap_ratio_error).
The run took 24 min 13 s on 8 cores, of which the spec check of
schkomp took 18 min 54 s and its planted faults 2 min 11 s.

Outside CI, `make sweep` ran every alpha code over the three corners on the
real-number model ([doc/sweep.rst](doc/sweep.rst)), `make wake-sweep` ran
the transistor wake at every code and wrote the settling table
([doc/settling.rst](doc/settling.rst)) from which the sequencer's counts
are taken, and `make crossings` ran each block's shortest bench at the five
crossings of the corners ([doc/crossings.rst](doc/crossings.rst)). Every
locked row holds at the crossings, and the figures that fall outside a
project row or a budget there are listed in signoff/pending.

## Use

The sign-off command `signoff` is a required tool. It is installed on the
project's machines and is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | builds everything and runs every bench at the typical corner side by side on the machine's cores, then prints the results table with each row's limit and figure (14 min 33 s on 8 cores from a clean clone, set by the gate-level wake from power-down). It exits with status 2, because `signoff sim` judges the slow_cold row a2_pair_inversion at tt as well, where the pair runs at 9.4 S/A by design |
| `make test` | builds, runs `signoff run` whole on each configuration in signoff/, then the project's own tests |
| `make wake-phases` | the wake phases bench at the three corners, writing BIAS_CYCLES and AMP_CYCLES into rtl/wake_seq.sv |
| `make build` | the d_cosim object, the phase counts as SPICE parameters, the GDS of a1 and alpha_ladder from layout/, the sequencer through ORFS (`flow/flow.sh`, about a minute on 4 cores) and its routed netlist as kit cells in SPICE |
| `make sweep` | every alpha code over the three corners on the real-number model, writing doc/sweep.rst |
| `make wake-sweep` | the transistor wake bench at every alpha code over the three corners, writing doc/settling.rst |
| `make crossings` | each block's shortest bench at the crossings of the corners, writing doc/crossings.rst |
| `make pictures` | redraws the datasheet curves from the last sign-off run and the layout pictures from the GDS |

Also needed: ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang,
OpenROAD with ORFS in `$FLOW_HOME`, KLayout, Python 3 with NumPy, pytest and
the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`.
`scripts/plots.py` also needs matplotlib.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: a1, a2, bias, alpha_ladder, feedback, and the macro schkomp |
| rtl/ | the wake sequencer, its d_cosim wrapper and their build rules |
| model/ | the SystemVerilog real-number model and its testbench |
| flow/ | the ORFS configuration and script for the sequencer, its figures and the netlist conversion |
| layout/ | the KLayout scripts that draw a1 and alpha_ladder from the kit's PCells |
| benches/ | the ngspice decks, the measurement code they share, and the crossings configuration |
| scripts/ | the model bench and sweep, the wake sweep and settling table, the sequencer's expectation table, the layout rule measurement, pictures and the crossings table |
| signoff/ | the sign-off configurations (the whole circuit, and a1 and alpha_ladder drawn), the locked limits and the pending list |
| tests/ | tests of the measurement code, the sequencer testbenches, and planted faults |
| doc/ | datasheet, sweeps, design review, design failures |
