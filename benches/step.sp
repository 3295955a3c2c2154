step

.include spice/schkomp.spice
.param code=6
.include benches/fixture.inc

* 0.5 V output step up at 1 us and down at 2.5 us, 1 ns edges
.param low = {vref - 0.125*1.02}
vsource src 0 pwl(0 {vref} 1u {vref} 1.001u {low} 2.5u {low} 2.501u {vref} 4u {vref})
ven_bias en_bias 0 {vddd}
ven_amp en_amp 0 {vddd}
vclamp clamp 0 0

.control
set num_threads=1
set wr_singlescale
save v(vin) v(vout)
tran 0.1n 4u 0 0.5n
wrdata step.dat v(vin) v(vout)
.endc
.end
