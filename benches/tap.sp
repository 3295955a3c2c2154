tap

.include spice/bias.spice
.include spice/a1.spice
.include spice/a2.spice
.include spice/alpha_ladder.spice
.include spice/feedback.spice

vdda vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}
vsource src 0 {vref - 0.0625*1.02}

* closed loop at mid-swing and code 6, which sets the dc point
rsource src vin 50
xbias on pbias1 pbias2 vdda 0 bias
xa1 vref sum v1 on pbias1 vdda 0 a1
xladder v1 vref tap 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
xa2 tap sum vout on pbias2 vdda 0 a2
xfeedback vin sum vout 0 vdda 0 feedback
xw_sum sum 0 cparasitic c=15f
xw_v1 v1 0 cparasitic c=20f
xw_tap tap 0 cparasitic c=10f
xw_vout vout 0 cparasitic c=30f
xw_pbias1 pbias1 0 cparasitic c=20f
xw_pbias2 pbias2 0 cparasitic c=20f
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

* The same ladder and a2 with v1 driven and sum held at the dc point of the loop above. The
* sources copy the loop's nodes rather than a large capacitor holding sum, because at slow_cold
* the operating point falls back to a transient, which leaves such a capacitor at 0 V.
rsource_held src vin_held 50
xbias_held on pbias1_held pbias2_held vdda 0 bias
ev1_held v1_held 0 v1 0 1
vdrive top_held v1_held dc 0 ac 1
xladder_held top_held vref tap_held 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
xa2_held tap_held sum_held vout_held on pbias2_held vdda 0 a2
xfeedback_held vin_held sum_held vout_held 0 vdda 0 feedback
esum_held sum_held 0 sum 0 1
xw_v1_held top_held 0 cparasitic c=20f
xw_tap_held tap_held 0 cparasitic c=10f
xw_vout_held vout_held 0 cparasitic c=30f
xw_pbias2_held pbias2_held 0 cparasitic c=20f
xsample_held_n vout_held vdda sample_held 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_held_p vout_held 0 sample_held vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_held_c sample_held 0 cap_cmim w=36.5u l=36.5u

* a2 as in its own loop bench, for omegat
.include benches/a2_loop.inc

.control
set num_threads=1
alter vprobe_a2 acmag=1
ac dec 50 1k 10g
alter vprobe_a2 acmag=0
alter iprobe_a2 acmag=1
ac dec 50 1k 10g

* tap pole, -3 dB against the tap's low-frequency share of v1
setplot ac1
let tap_share = mag(v(tap_held) / v(top_held))
let tap_gain = tap_share[0]
let tap_relative = tap_share / tap_gain
meas ac tap_pole_hz when tap_relative=0.70711 fall=1

* a2 loop gain from the two tian runs, gain-bandwidth a decade below the unity crossing
setplot ac2
let loop_a2 = -1 / (1 - 1 / (2 * (ac1.i(vprobe_a2) * v(aout_a2) - ac1.v(aout_a2) * i(vprobe_a2)) + ac1.v(aout_a2) + i(vprobe_a2)))
let magnitude_a2 = mag(loop_a2)
meas ac unity_a2_hz when magnitude_a2=1 fall=1
let below_a2 = unity_a2_hz / 10
meas ac gain_below_a2 find magnitude_a2 at=$&below_a2

let tap_pole_mhz = ac1.tap_pole_hz / 1e6
let wt_mhz = below_a2 * gain_below_a2 / 5e6
let tap_ratio = tap_pole_mhz / wt_mhz
let tap_gain = ac1.tap_gain
let tap_error_pct = 100 * abs(tap_gain * 11 / 6 - 1)
print tap_gain tap_error_pct tap_pole_mhz wt_mhz tap_ratio
.endc
.end
