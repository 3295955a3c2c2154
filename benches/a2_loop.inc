* a2 in unity feedback at vref as in its own loop bench, loaded by rf, rin and the next stage,
* with a tian probe at its output that the including deck turns on
xbias_a2 on pbias1_a2 pbias2_a2 vdda 0 bias
xladder_a2 vref vref tap_a2 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
xa2_loop tap_a2 vout_a2 aout_a2 on pbias2_a2 vdda 0 a2
vprobe_a2 aout_a2 vout_a2 dc 0 ac 0
iprobe_a2 0 aout_a2 dc 0 ac 0
rsource_a2 vref vin_a2 50
xfeedback_a2 vin_a2 sum_a2 vout_a2 0 vdda 0 feedback
csum_a2 sum_a2 0 60f
xsample_a2_n vout_a2 vdda sample_a2 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_a2_p vout_a2 0 sample_a2 vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_a2_c sample_a2 0 cap_cmim w=36.5u l=36.5u
