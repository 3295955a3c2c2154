* appended to the a1 loop deck: a2's loop gain from its two tian runs (ac3, ac4)
* and the inversion level of its pair, which sets the slew rates
.control
let fr = real(ac4.frequency)
setscale fr
let v1r = real(ac3.v(aout_a2))
let v1i = imag(ac3.v(aout_a2))
let i1r = real(ac3.i(vprobe_a2))
let i1i = imag(ac3.i(vprobe_a2))
let v2r = real(ac4.v(aout_a2))
let v2i = imag(ac4.v(aout_a2))
let i2r = real(ac4.i(vprobe_a2))
let i2i = imag(ac4.i(vprobe_a2))
wrdata loop_a2.dat v1r v1i i1r i1i v2r v2i i2r i2i

op
let pair_gm_id = @n.xa2_loop.xm1.nsg13_lv_pmos[gm]/abs(@n.xa2_loop.xm1.nsg13_lv_pmos[ids])
print pair_gm_id
.endc
