model_release

.include spice/bias.spice
.include spice/a1.spice
.include spice/a2.spice
.include spice/alpha_ladder.spice
.include spice/feedback.spice

* a2 at its gain of -4 with its in-circuit load, its output rising from vref to 0.85 V at
* 400 ns, and a1 as a follower on the same bias, so that v1 - vref is a1's input offset
vdda vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}
vsource source 0 pwl(0 {vref} 400n {vref} 401n {vref - 0.125*1.02})
xbias on pbias1 pbias2 vdda 0 bias

xa1 vref v1 v1 on pbias1 vdda 0 a1
xladder v1 vref tap 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
xw_v1 v1 0 cparasitic c=20f

xa2 vref sum aout on pbias2 vdda 0 a2
rsource source vin 50
xfeedback vin sum aout 0 vdda 0 feedback
xw_sum sum 0 cparasitic c=15f
xw_aout aout 0 cparasitic c=30f
xsample_n aout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p aout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
save aout v1 @n.xa2.xm5.nsg13_lv_pmos[ids]
tran 0.1n 1400n 0 0.5n
wrdata release.dat v(aout) @n.xa2.xm5.nsg13_lv_pmos[ids] v(v1)
.endc
.end
