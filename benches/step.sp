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
save @n.xdut.xcore.xa2.xm7.nsg13_lv_pmos[vds] @n.xdut.xcore.xa2.xm7.nsg13_lv_pmos[vdss]
tran 0.1n 4u 0 0.5n
wrdata step.dat v(vin) v(vout)

* a2's output source at the settled 0.85 V, just before the falling edge
let margin = @n.xdut.xcore.xa2.xm7.nsg13_lv_pmos[vds] - @n.xdut.xcore.xa2.xm7.nsg13_lv_pmos[vdss]
let margin_high = -1
let level_high = -1
meas tran margin_high find margin at=2.45u
meas tran level_high find v(vout) at=2.45u
if margin_high = -1 or level_high = -1
  echo "Error: the output source was not measured"
  quit 1
end
let out_pmos_margin_mv = 1000 * margin_high
let vout_high_v = level_high
print out_pmos_margin_mv vout_high_v
.endc
.end
