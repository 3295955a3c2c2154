ladder_ratio

.include spice/alpha_ladder.spice

vref vref 0 {vref}
vselect on 0 {vddd}
vdda vdda 0 {vdd}

* one ladder per code, top driven 0.1 v above vref through 50 ohm, tap into a2's gate (about 120 ff)
vtop1 drive1 0 {vref + 0.1}
rtop1 drive1 top1 50
xladder1 top1 vref tap1 on 0 0 0 0 0 0 0 0 0 0 vdda 0 alpha_ladder
xload1 tap1 0 cap_cmim w=9u l=9u

vtop2 drive2 0 {vref + 0.1}
rtop2 drive2 top2 50
xladder2 top2 vref tap2 0 on 0 0 0 0 0 0 0 0 0 vdda 0 alpha_ladder
xload2 tap2 0 cap_cmim w=9u l=9u

vtop3 drive3 0 {vref + 0.1}
rtop3 drive3 top3 50
xladder3 top3 vref tap3 0 0 on 0 0 0 0 0 0 0 0 vdda 0 alpha_ladder
xload3 tap3 0 cap_cmim w=9u l=9u

vtop4 drive4 0 {vref + 0.1}
rtop4 drive4 top4 50
xladder4 top4 vref tap4 0 0 0 on 0 0 0 0 0 0 0 vdda 0 alpha_ladder
xload4 tap4 0 cap_cmim w=9u l=9u

vtop5 drive5 0 {vref + 0.1}
rtop5 drive5 top5 50
xladder5 top5 vref tap5 0 0 0 0 on 0 0 0 0 0 0 vdda 0 alpha_ladder
xload5 tap5 0 cap_cmim w=9u l=9u

vtop6 drive6 0 {vref + 0.1}
rtop6 drive6 top6 50
xladder6 top6 vref tap6 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
xload6 tap6 0 cap_cmim w=9u l=9u

vtop7 drive7 0 {vref + 0.1}
rtop7 drive7 top7 50
xladder7 top7 vref tap7 0 0 0 0 0 0 on 0 0 0 0 vdda 0 alpha_ladder
xload7 tap7 0 cap_cmim w=9u l=9u

vtop8 drive8 0 {vref + 0.1}
rtop8 drive8 top8 50
xladder8 top8 vref tap8 0 0 0 0 0 0 0 on 0 0 0 vdda 0 alpha_ladder
xload8 tap8 0 cap_cmim w=9u l=9u

vtop9 drive9 0 {vref + 0.1}
rtop9 drive9 top9 50
xladder9 top9 vref tap9 0 0 0 0 0 0 0 0 on 0 0 vdda 0 alpha_ladder
xload9 tap9 0 cap_cmim w=9u l=9u

vtop10 drive10 0 {vref + 0.1}
rtop10 drive10 top10 50
xladder10 top10 vref tap10 0 0 0 0 0 0 0 0 0 on 0 vdda 0 alpha_ladder
xload10 tap10 0 cap_cmim w=9u l=9u

vtop11 drive11 0 {vref + 0.1}
rtop11 drive11 top11 50
xladder11 top11 vref tap11 0 0 0 0 0 0 0 0 0 0 on vdda 0 alpha_ladder
xload11 tap11 0 cap_cmim w=9u l=9u

.control
set num_threads=1
op

* ratio of every code against code/11, in percent
let error1 = 100 * abs((v(tap1) - v(vref)) / (v(top1) - v(vref)) * 11 / 1 - 1)
let error2 = 100 * abs((v(tap2) - v(vref)) / (v(top2) - v(vref)) * 11 / 2 - 1)
let error3 = 100 * abs((v(tap3) - v(vref)) / (v(top3) - v(vref)) * 11 / 3 - 1)
let error4 = 100 * abs((v(tap4) - v(vref)) / (v(top4) - v(vref)) * 11 / 4 - 1)
let error5 = 100 * abs((v(tap5) - v(vref)) / (v(top5) - v(vref)) * 11 / 5 - 1)
let error6 = 100 * abs((v(tap6) - v(vref)) / (v(top6) - v(vref)) * 11 / 6 - 1)
let error7 = 100 * abs((v(tap7) - v(vref)) / (v(top7) - v(vref)) * 11 / 7 - 1)
let error8 = 100 * abs((v(tap8) - v(vref)) / (v(top8) - v(vref)) * 11 / 8 - 1)
let error9 = 100 * abs((v(tap9) - v(vref)) / (v(top9) - v(vref)) * 11 / 9 - 1)
let error10 = 100 * abs((v(tap10) - v(vref)) / (v(top10) - v(vref)) * 11 / 10 - 1)
let error11 = 100 * abs((v(tap11) - v(vref)) / (v(top11) - v(vref)) * 11 / 11 - 1)
compose errors values error1 error2 error3 error4 error5 error6 error7 error8 error9 error10 error11
let ratio_error_max_pct = vecmax(errors)
let tap_ratio_code6 = (v(tap6) - v(vref)) / (v(top6) - v(vref))
print tap_ratio_code6 ratio_error_max_pct
.endc
.end
