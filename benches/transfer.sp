transfer

.include spice/schkomp.spice
.param code=6
.include benches/fixture.inc

* input for the 0.35 V and 0.85 V output end points, 50 ohm drop included
vsource src vstep {vref}
vstep vstep 0 0
ven_bias en_bias 0 {vddd}
ven_amp en_amp 0 {vddd}
vclamp clamp 0 0

.control
set num_threads=1
dc vstep -0.1275 0 0.1275
let gain = -(v(vout)[1] - v(vout)[0]) / (v(vin)[1] - v(vin)[0])
let vout_high = v(vout)[0]
let vout_low = v(vout)[1]
print gain vout_high vout_low
.endc
.end
