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
* a1's input pair on the summing node
csum sum 0 60f

* next stage: closed sampling switch into 2 pF
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
ac dec 50 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1k 10g
let fr = real(ac2.frequency)
setscale fr
let v1r = real(ac1.v(aout))
let v1i = imag(ac1.v(aout))
let i1r = real(ac1.i(vprobe))
let i1i = imag(ac1.i(vprobe))
let v2r = real(ac2.v(aout))
let v2i = imag(ac2.v(aout))
let i2r = real(ac2.i(vprobe))
let i2i = imag(ac2.i(vprobe))
wrdata loop.dat v1r v1i i1r i1i v2r v2i i2r i2i
.endc
.end
