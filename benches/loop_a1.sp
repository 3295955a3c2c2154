loop_a1

.include spice/bias.spice
.include spice/a1.spice
.include spice/alpha_ladder.spice

* a1 in unity feedback at vref, loaded by the ladder at code 6, tian probe at its output
vdda vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}

xbias on pbias1 pbias2 vdda 0 bias
xdut vref v1 aout on pbias1 vdda 0 a1
vprobe aout v1 dc 0 ac 1
iprobe 0 aout dc 0 ac 0
xladder v1 vref tap 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
* a2's input pair at the tap
ctap tap 0 120f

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
