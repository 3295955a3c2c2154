tian probe on a known loop

* follower, dc gain 1000, poles at 1 kHz (amplifier) and 1 MHz (ro with cload)
vplus plus 0 0
gamp 0 n1 plus minus 1m
ramp n1 0 1meg
camp n1 0 {1m/(2*3.14159265*1e3*1e3)}
ebuffer n2 0 n1 0 1
rout n2 x 1k
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0
cload y 0 159.155p
rback y minus 1

.control
set num_threads=1
set wr_singlescale
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let fr = real(ac2.frequency)
setscale fr
let v1r = real(ac1.v(x))
let v1i = imag(ac1.v(x))
let i1r = real(ac1.i(vprobe))
let i1i = imag(ac1.i(vprobe))
let v2r = real(ac2.v(x))
let v2i = imag(ac2.v(x))
let i2r = real(ac2.i(vprobe))
let i2i = imag(ac2.i(vprobe))
wrdata loop.dat v1r v1i i1r i1i v2r v2i i2r i2i
.endc
.end
