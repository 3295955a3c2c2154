a2_alone

.include spice/bias.spice
.include spice/a2.spice
.include spice/feedback.spice

* a2 alone as the same inverting gain of four, with the composite's source, load and
* wire loads, for the datasheet's comparison with the ac and step benches
vdda vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}
voff off 0 0

.param low = {vref - 0.125*1.02}
* the dc value puts the ac run at mid-swing, and the pwl drives the step
vsource src 0 dc {vref - 0.0625*1.02} ac 1 pwl(0 {vref} 1u {vref} 1.001u {low} 2.5u {low} 2.501u {vref} 4u {vref})
rsource src vin 50
xbias on pbias1 pbias2 vdda 0 bias
xa2 vref sum vout on pbias2 vdda 0 a2
xfeedback vin sum vout off vdda 0 feedback
xw_sum sum 0 cparasitic c=15f
xw_vout vout 0 cparasitic c=30f
xw_pbias1 pbias1 0 cparasitic c=20f
xw_pbias2 pbias2 0 cparasitic c=20f
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
save v(vin) v(vout)
ac dec 50 10k 2g
let fr = real(frequency)
setscale fr
let gain = mag(v(vout) / v(vin))
wrdata ac.dat gain

tran 0.1n 4u 0 0.5n
wrdata step.dat v(vin) v(vout)
.endc
.end
