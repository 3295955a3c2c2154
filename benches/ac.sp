ac

.include spice/schkomp.spice
.param code=6
.include benches/fixture.inc

* output at mid-swing
vsource src 0 dc {vref - 0.0625*1.02} ac 1
ven_bias en_bias 0 {vddd}
ven_amp en_amp 0 {vddd}
vclamp clamp 0 0

.control
set num_threads=1
set wr_singlescale
ac dec 50 10k 2g
let gain = mag(v(vout) / v(vin))
let fr = real(frequency)
setscale fr
wrdata ac.dat gain

* codes 1 and 11 for the datasheet curves
alterparam code=1
reset
ac dec 50 10k 2g
let gain = mag(v(vout) / v(vin))
let fr = real(frequency)
setscale fr
wrdata ac_code1.dat gain
alterparam code=11
reset
ac dec 50 10k 2g
let gain = mag(v(vout) / v(vin))
let fr = real(frequency)
setscale fr
wrdata ac_code11.dat gain
.endc
.end
