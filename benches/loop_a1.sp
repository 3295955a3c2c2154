loop_a1

.include spice/bias.spice
.include spice/a1.spice
.include spice/a2.spice
.include spice/alpha_ladder.spice
.include spice/feedback.spice

* a1 in unity feedback at vref, loaded by the ladder at code 6, tian probe at its output
vdda vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}

xbias on pbias1 pbias2 vdda 0 bias
xdut vref v1 aout on pbias1 vdda 0 a1
vprobe aout v1 dc 0 ac 1
iprobe 0 aout dc 0 ac 0
xladder v1 vref tap 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
xw_v1 v1 0 cparasitic c=20f
* gate of one a2 pair device (about 113 ff at tt) and the tap wire
ctap tap 0 120f

* a2 as in its own loop bench, for the ratio of the gain-bandwidths
.include benches/a2_loop.inc

* a1 is drawn and its extracted devices are renumbered, so its tail margin is read from one finger
* of the tail source copied here, held at the gate and drain voltages of the drawn one
bprobe_gate probe_gate 0 v=v(xdut.pg)
bprobe_drain probe_drain 0 v=v(xdut.tail)
xprobe probe_drain probe_gate vdda vdda sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

.csparam fstart=1k fstop=10g
.control
set num_threads=1

* tail source headroom at the operating point
op
let tail_margin_mv = 1000*(@n.xprobe.nsg13_lv_pmos[vds] - @n.xprobe.nsg13_lv_pmos[vdss])
print tail_margin_mv
.endc
.include benches/tian.inc

* a2's two tian runs follow a1's (ac1 and ac2)
.control
alter vprobe acmag=0
alter iprobe acmag=0
alter vprobe_a2 acmag=1
ac dec 50 $&fstart $&fstop
alter vprobe_a2 acmag=0
alter iprobe_a2 acmag=1
ac dec 50 $&fstart $&fstop

* gain-bandwidth as the loop figures take it, a decade below the unity crossing
let loop_a1 = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * ac2.v(aout) - ac1.v(aout) * ac2.i(vprobe)) + ac1.v(aout) + ac2.i(vprobe)))
let loop_a2 = -1 / (1 - 1 / (2 * (ac3.i(vprobe_a2) * ac4.v(aout_a2) - ac3.v(aout_a2) * ac4.i(vprobe_a2)) + ac3.v(aout_a2) + ac4.i(vprobe_a2)))
let magnitude_a1 = mag(loop_a1)
let magnitude_a2 = mag(loop_a2)
meas ac unity_a1_hz when magnitude_a1=1 fall=1
meas ac unity_a2_hz when magnitude_a2=1 fall=1
let below_a1 = unity_a1_hz / 10
let below_a2 = unity_a2_hz / 10
meas ac gain_below_a1 find magnitude_a1 at=$&below_a1
meas ac gain_below_a2 find magnitude_a2 at=$&below_a2
let gbw_a2_mhz = below_a2 * gain_below_a2 / 1e6
let omega_ratio = below_a1 * gain_below_a1 / (below_a2 * gain_below_a2)

* a1's second pole where its phase reaches -135 degrees, against its gain-bandwidth
let phase_a1 = 180 / pi * cph(loop_a1)
meas ac second_pole_a1_hz when phase_a1=-135 fall=1
let p2_over_gbw = second_pole_a1_hz / (below_a1 * gain_below_a1)

print gbw_a2_mhz omega_ratio p2_over_gbw
.endc
.end
