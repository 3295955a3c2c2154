* appended to the tap deck: the summing node with rf driven from a copy of the loop's
* output and every other node held, and the clamp gate's resistance

* a1 and a2 see the loop's dc inputs, and a2 carries the loop's load current
xbias_sum on pbias1_sum pbias2_sum vdda 0 bias
eout_sum out_sum_dc 0 vout 0 1
vdrive_sum out_sum out_sum_dc dc 0 ac 1
rsource_sum src vin_sum 50
xfeedback_sum vin_sum sum_sum out_sum 0 vdda 0 feedback
xa1_sum vref sum_sum v1_sum on pbias1_sum vdda 0 a1
xladder_sum v1_sum vref tap_ladder_sum 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
etap_sum tap_sum 0 tap 0 1
xa2_sum tap_sum sum_sum aout_sum on pbias2_sum vdda 0 a2
rsource_load_sum src vin_load_sum 50
xfeedback_load_sum vin_load_sum sum_load_sum aout_sum 0 vdda 0 feedback
xw_sum_sum sum_sum 0 cparasitic c=15f
xw_v1_sum v1_sum 0 cparasitic c=20f
xw_tap_sum tap_ladder_sum 0 cparasitic c=10f
xw_aout_sum aout_sum 0 cparasitic c=30f
xw_pbias1_sum pbias1_sum 0 cparasitic c=20f
xw_pbias2_sum pbias2_sum 0 cparasitic c=20f
xsample_sum_n aout_sum vdda sample_sum 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_sum_p aout_sum 0 sample_sum vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_sum_c sample_sum 0 cap_cmim w=36.5u l=36.5u

* clamp gate: rf alone and rf with the gate closed, 20 mV across
vin_clamp in_clamp 0 {vref}
vsum_clamp sum_clamp 0 {vref}
von_out out_on 0 {vref + 0.02}
voff_out out_off 0 {vref + 0.02}
xfeedback_on in_clamp sum_clamp out_on on vdda 0 feedback
xfeedback_off in_clamp sum_clamp out_off 0 vdda 0 feedback

.control
setplot ac1
let sum_share = mag(v(sum_sum) / v(out_sum))
let sum_gain = sum_share[0]
let sum_relative = sum_share / sum_gain
let sum_pole_hz = -1
meas ac sum_pole_hz when sum_relative=0.70711 fall=1
if sum_pole_hz < 0
  echo "Error: the summing-node pole was not found"
  quit 1
end
print sum_gain

op
let current_on = -i(von_out)
let current_off = -i(voff_out)
let rclamp_over_rin = 4 * current_off / (current_on - current_off)
print rclamp_over_rin
.endc
