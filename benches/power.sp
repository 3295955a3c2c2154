power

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
save i(vdda) i(vddd) v(vout) v(vdda) v(vddd)
tran 1n 2u
meas tran ianalog avg i(vdda) from=1u to=2u
meas tran idigital avg i(vddd) from=1u to=2u
meas tran vout_v avg v(vout) from=1u to=2u
meas tran vanalog avg v(vdda) from=1u to=2u
meas tran vdigital avg v(vddd) from=1u to=2u
let power_mw = -1000 * (ianalog * vanalog + idigital * vdigital)
print power_mw
.endc
.end
