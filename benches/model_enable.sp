model_enable

.include spice/bias.spice
.include spice/a1.spice
.include spice/a2.spice
.include spice/alpha_ladder.spice
.include spice/feedback.spice

* each amplifier with both inputs at vref and its in-circuit load, enabled at 200 ns
* with the bias already running
vdda vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}
ven en 0 pwl(0 0 200n 0 201n {vdd})
xbias on pbias1 pbias2 vdda 0 bias

xa1 vref vref v1 en pbias1 vdda 0 a1
xladder v1 vref tap 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
xw_v1 v1 0 cparasitic c=20f
ctap tap 0 120f

xa2 vref vref aout en pbias2 vdda 0 a2
rsource vref vin 50
xfeedback vin sum aout 0 vdda 0 feedback
csum sum 0 60f
xsample_n aout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p aout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save v1 aout
tran 0.1n 500n 0 0.5n

* the larger excursion of each output from its powered-down level
let kick1 = 0
let kick2 = 0
foreach node v1 aout
  let before = -1
  let high = -1
  let low = -1
  meas tran before find v($node) at=199n
  meas tran high max v($node) from=201n to=500n
  meas tran low min v($node) from=201n to=500n
  if before < 0 or high < 0 or low < 0
    echo "Error: the enable of $node was not measured"
    quit 1
  end
  let kick = high - before
  if before - low > kick
    let kick = low - before
  end
  if $node eq v1
    let kick1 = kick
  else
    let kick2 = kick
  end
end
print kick1 kick2
.endc
.end
