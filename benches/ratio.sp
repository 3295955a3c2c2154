ratio

.include spice/schkomp.spice
.param code=6
.include benches/fixture.inc

* both at 0.4 V out, where a1 alone can still source the 5 ua that rf draws
vsource src 0 dc {vref - 0.0125*1.02} ac 1
ven_bias en_bias 0 {vddd}
ven_amp en_amp 0 {vddd}
vclamp clamp 0 0

* a1 alone as the same inverting gain of four, same source and load
vsource_a1 src_a1 0 dc {vref - 0.0125*1.02} ac 1
rsource_a1 src_a1 vin_a1 50
xbias_a1 on pbias1_a1 pbias2_a1 vdda 0 bias
xa1 vref sum_a1 vout_a1 on pbias1_a1 vdda 0 a1
xfeedback_a1 vin_a1 sum_a1 vout_a1 0 vdda 0 feedback
xsample_a1_n vout_a1 vdda sample_a1 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_a1_p vout_a1 0 sample_a1 vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_a1_c sample_a1 0 cap_cmim w=36.5u l=36.5u
von on 0 {vdd}

.control
set num_threads=1
set wr_singlescale
ac dec 50 10k 2g
let fr = real(frequency)
setscale fr
let gain = mag(v(vout) / v(vin))
wrdata ac.dat gain
let gain = mag(v(vout_a1) / v(vin_a1))
wrdata ac_a1.dat gain
.endc
.end
