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

* device under test
xdut vin vout vref en_bias en_amp clamp sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 vdda 0 vddd 0 schkomp

* next stage: closed sampling switch into 2 pF
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u
