loop_composite

.include spice/schkomp.spice

* composite loop broken at a2's output with a tian probe, at codes 11 and 6
vdda vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}
vsource src 0 {vref - 0.0625*1.02}
rsource src vin 50

xcore11 vin vout11 aout11 vref on on 0 0 0 0 0 0 0 0 0 0 0 on vdda 0 schkomp_core
vprobe11 aout11 vout11 dc 0 ac 1
iprobe11 0 aout11 dc 0 ac 0
xsample11_n vout11 vdda sample11 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample11_p vout11 0 sample11 vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample11_c sample11 0 cap_cmim w=36.5u l=36.5u

xcore6 vin vout6 aout6 vref on on 0 0 0 0 0 0 on 0 0 0 0 0 vdda 0 schkomp_core
vprobe6 aout6 vout6 dc 0 ac 1
iprobe6 0 aout6 dc 0 ac 0
xsample6_n vout6 vdda sample6 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample6_p vout6 0 sample6 vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample6_c sample6 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
ac dec 40 1k 2g
alter vprobe11 acmag=0
alter iprobe11 acmag=1
alter vprobe6 acmag=0
alter iprobe6 acmag=1
ac dec 40 1k 2g
let fr = real(ac2.frequency)
setscale fr
let v1r = real(ac1.v(aout11))
let v1i = imag(ac1.v(aout11))
let i1r = real(ac1.i(vprobe11))
let i1i = imag(ac1.i(vprobe11))
let v2r = real(ac2.v(aout11))
let v2i = imag(ac2.v(aout11))
let i2r = real(ac2.i(vprobe11))
let i2i = imag(ac2.i(vprobe11))
wrdata loop.dat v1r v1i i1r i1i v2r v2i i2r i2i
let v1r = real(ac1.v(aout6))
let v1i = imag(ac1.v(aout6))
let i1r = real(ac1.i(vprobe6))
let i1i = imag(ac1.i(vprobe6))
let v2r = real(ac2.v(aout6))
let v2i = imag(ac2.v(aout6))
let i2r = real(ac2.i(vprobe6))
let i2i = imag(ac2.i(vprobe6))
wrdata loop_code6.dat v1r v1i i1r i1i v2r v2i i2r i2i
.endc
.end
