noise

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
noise v(vout) vsource lin 1 1meg 1meg
setplot noise1
let out_over4_nv = 1e9 * onoise_spectrum / 4
print out_over4_nv

* density from 1 kHz to 100 MHz for the datasheet curve
set wr_singlescale
noise v(vout) vsource dec 20 1k 100meg
setplot noise2
wrdata noise.dat onoise_spectrum
.endc
.end
