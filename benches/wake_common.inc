* wake body, shared by the decks at each alpha code

* timing of the run (tramp, toff, ton, tstop, tmax) comes from the deck: the start
* from 0 V, en low, then the start from power-down
.csparam tmax={tmax}
.csparam tramp={tramp}
.csparam toff={toff}
.csparam ton={ton}
.csparam tstop={tstop}
.csparam tend_b={toff - 200n}
.csparam tend_a={tstop - 200n}
.csparam half={vddd/2}

* every source starts at 0 V, so the operating point at t = 0 is all zero
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vref vref 0 pwl(0 0 {tramp} {vref})
vsource source 0 pwl(0 0 {tramp} {vref - 0.125})
rsource source vin 50

* en high from the start, low for 1 us, then rising with a 1 ns edge
ven en 0 pwl(0 0 {tramp} {vddd} {toff} {vddd} {toff + 1n} 0 {ton} 0 {ton + 1n} {vddd})
vclk clk 0 pulse(0 {vddd} 10n 0.2n 0.2n 9.8n 20n)

* alpha pins
.param bit3={floor(code/8)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
valpha3 alpha3 0 pwl(0 0 {tramp} {bit3*vddd})
valpha2 alpha2 0 pwl(0 0 {tramp} {bit2*vddd})
valpha1 alpha1 0 pwl(0 0 {tramp} {bit1*vddd})
valpha0 alpha0 0 pwl(0 0 {tramp} {bit0*vddd})

* sequencer
* rst_n is taken from vddd itself, so it acts as the power-on reset. One
* threshold for both levels keeps x off the clock, where 0-x-1 would clock twice.
ain [clk vddd en alpha3 alpha2 alpha1 alpha0] [d_clk d_rst_n d_en d_alpha3 d_alpha2 d_alpha1 d_alpha0] pins
.model pins adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p
aseq [d_clk d_rst_n d_en d_alpha3 d_alpha2 d_alpha1 d_alpha0]
+ [d_en_bias d_en_amp d_clamp d_ready d_alpha_err d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1]
+ wake_seq
.model wake_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq_cosim.vvp"] delay=0.2n
aout [d_en_bias d_en_amp d_clamp d_ready d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1]
+ [en_bias en_amp clamp ready sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1] levels
.model levels dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n

* device under test
xdut vin vout vref en_bias en_amp clamp sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 vdda 0 vddd 0 schkomp

* next stage: closed sampling switch into 2 pF
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save vout ready en
tran 0.1n $&tstop 0 $&tmax

* final values at the end of each start
meas tran final_b avg v(vout) from=$&tend_b to=$&toff
meas tran final_a avg v(vout) from=$&tend_a to=$&tstop

* last entry into the 0.5 mV band
let error_b = abs(v(vout) - final_b)
let error_a = abs(v(vout) - final_a)
meas tran settle_b when error_b=0.5m cross=last from=$&tramp to=$&toff
meas tran settle_a when error_a=0.5m cross=last from=$&ton to=$&tstop
meas tran en_a when v(en)=$&half rise=1 from=$&toff to=$&tstop
meas tran ready_b when v(ready)=$&half rise=1 from=0 to=$&toff
meas tran ready_a when v(ready)=$&half rise=1 from=$&ton to=$&tstop

* the output must hold within 0.1 mV over the averaging window
meas tran steady_b max error_b from=$&tend_b to=$&toff
meas tran steady_a max error_a from=$&tend_a to=$&tstop
if steady_b > 0.1e-3
  echo "the output of the start from 0 V was still moving at the end of its window"
  quit 1
end
if steady_a > 0.1e-3
  echo "the output of the start from power-down was still moving at the end of its window"
  quit 1
end

let wake_b_ns = 1e9*(settle_b - $&tramp)
let wake_a_ns = 1e9*(settle_a - en_a)
let ready_b_ns = 1e9*(ready_b - $&tramp)
let ready_a_ns = 1e9*(ready_a - en_a)
print wake_a_ns wake_b_ns ready_a_ns ready_b_ns

let wake_ns = wake_a_ns
if wake_b_ns > wake_a_ns
  let wake_ns = wake_b_ns
end

* ready must follow settling in both starts
let ready_margin_ns = ready_a_ns - wake_a_ns
if ready_b_ns - wake_b_ns < ready_margin_ns
  let ready_margin_ns = ready_b_ns - wake_b_ns
end
let ready_ns = ready_a_ns
if ready_b_ns > ready_a_ns
  let ready_ns = ready_b_ns
end
print wake_ns ready_ns ready_margin_ns
.endc
