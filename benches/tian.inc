* tian probe runs: voltage injection, then current injection, at the probe
* vprobe from aout, with iprobe into aout; the deck sets fstart and fstop
.control
set wr_singlescale
ac dec 50 $&fstart $&fstop
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 $&fstart $&fstop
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
