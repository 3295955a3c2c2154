loop_a2

.include spice/bias.spice
.include spice/a2.spice
.include spice/alpha_ladder.spice
.include spice/feedback.spice

* a2 in unity feedback at vref, loaded by rf, rin and the next stage, tian probe at its output
vdda vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}

xbias on pbias1 pbias2 vdda 0 bias
xladder vref vref tap 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
xdut tap vout aout on pbias2 vdda 0 a2
vprobe aout vout dc 0 ac 1
iprobe 0 aout dc 0 ac 0
rsource vref vin 50
xfeedback vin sum vout 0 vdda 0 feedback
* gate of one a1 pair device (about 57 ff at tt)
csum sum 0 60f

* next stage: closed sampling switch into 2 pF
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

.csparam fstart=1k fstop=10g
.control
set num_threads=1

* tail source headroom and pair inversion level at the operating point
op
let tail_margin_mv = 1000*(@n.xdut.xm5.nsg13_lv_pmos[vds] - @n.xdut.xm5.nsg13_lv_pmos[vdss])
let pair_gm_id = @n.xdut.xm1.nsg13_lv_pmos[gm]/abs(@n.xdut.xm1.nsg13_lv_pmos[ids])
print tail_margin_mv pair_gm_id
.endc
.include benches/tian.inc
.end
