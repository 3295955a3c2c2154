pd

.include spice/schkomp.spice
.include build/gates/wake_seq.spice
.param code=6

* the gate-level sequencer needs a tight reltol, or the kit's flop stops with
* "timestep too small". At slow_cold a node between two off devices has almost
* no conductance, and rshunt (1 pA/V from every node to ground) keeps the run
* from crawling. Across the nodes near a supply it adds about 1 nA to ipd_ua.
.option reltol=1e-4 rshunt=1e12

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}

* vin at vref from a 50 ohm source
vsource src 0 {vref}
rsource src vin 50

* sequencer from its routed netlist: chip reset released, en low, 50 MHz clock running
vclock clk 0 pulse(0 {vddd} 0 0.2n 0.2n 9.8n 20n)
vrst_n rst_n 0 {vddd}
ven en 0 0
.param bit3={floor(code/8)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
valpha3 alpha3 0 {bit3*vddd}
valpha2 alpha2 0 {bit2*vddd}
valpha1 alpha1 0 {bit1*vddd}
valpha0 alpha0 0 {bit0*vddd}
xseq clk rst_n en alpha3 alpha2 alpha1 alpha0 en_bias en_amp clamp sel11 sel10 sel9
+ sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 ready alpha_err vddd 0 wake_seq

* device under test
xdut vin vout vref en_bias en_amp clamp sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 vdda 0 vddd 0 schkomp

* next stage: closed sampling switch into 2 pF
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

.csparam high={vddd - 0.1}

.control
set num_threads=1
save i(vdda) i(vddd) en_bias clamp
tran 1n 1u
meas tran ianalog avg i(vdda) from=200n to=1u
meas tran idigital avg i(vddd) from=200n to=1u
meas tran early avg i(vddd) from=200n to=600n
meas tran late avg i(vddd) from=600n to=1u
let ipd_ua = -1e6 * (ianalog + idigital)
let ianalog_ua = -1e6 * ianalog
let idigital_ua = -1e6 * idigital
print ipd_ua ianalog_ua idigital_ua

* the sequencer must hold OFF, and its current must be steady over the window
meas tran en_bias_max max v(en_bias) from=200n to=1u
meas tran clamp_min min v(clamp) from=200n to=1u
if en_bias_max > 0.1 or clamp_min < $&high
  echo "the sequencer left OFF with en low"
  quit 1
end
if abs(early - late) > 0.05 * abs(late)
  echo "the digital current still moved between the two halves of the window"
  quit 1
end
.endc
.end
