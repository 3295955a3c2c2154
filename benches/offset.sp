offset

.include spice/schkomp.spice
.param code=6
.include benches/fixture.inc

* output at mid-swing
vsource src 0 {vref - 0.0625*1.02}
ven_bias en_bias 0 {vddd}
ven_amp en_amp 0 {vddd}
vclamp clamp 0 0

.control
set num_threads=1
op
let vos_mv = 1000 * (v(xdut.xcore.sum) - v(vref))
let vout_v = v(vout)
print vos_mv vout_v
.endc
.end
