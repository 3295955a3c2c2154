* wake body with the routed sequencer on the kit's cells, shared by the decks of
* each start; the deck sets code, ten (en rising, on a clock edge), tstop and tmax
.csparam ten={ten}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tend={tstop - 100n}
.csparam half={vddd/2}
.csparam vddd={vddd}

* The gate-level sequencer needs a tight reltol, or the kit's flop stops with
* "timestep too small". At slow_cold a node between two off devices has almost
* no conductance, and rshunt (1 pA/V from every node to ground) keeps the run
* from crawling. KLU cuts the run time at this size. Trapezoidal integration
* replaces the gear of the [spice] options, because only the supply ramp
* stopped it, and the supplies are up from t = 0 here.
.option reltol=1e-4 rshunt=1e12 method=trap klu

* supplies and reference, up from t = 0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}
vsource source 0 {vref - 0.125}
rsource source vin 50

* en rises with a rising clock edge, which the clock gate just misses, so the
* synchroniser takes its slowest path
ven en 0 pwl(0 0 {ten} 0 {ten + 1n} {vddd})
vclk clk 0 pulse(0 {vddd} 0 0.2n 0.2n 9.8n 20n)
vrst_n rst_n 0 {vddd}

* alpha pins
.param bit3={floor(code/8)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
valpha3 alpha3 0 {bit3*vddd}
valpha2 alpha2 0 {bit2*vddd}
valpha1 alpha1 0 {bit1*vddd}
valpha0 alpha0 0 {bit0*vddd}

* sequencer from its routed netlist, cleared by en low at the operating point
xseq clk rst_n en alpha3 alpha2 alpha1 alpha0 en_bias en_amp clamp sel11 sel10 sel9
+ sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 ready alpha_err vddd 0 wake_seq

* device under test
xdut vin vout vref en_bias en_amp clamp sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 vdda 0 vddd 0 schkomp

* next stage: closed sampling switch into 2 pF
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u
