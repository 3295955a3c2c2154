wake from en at the datasheet code, with the routed sequencer on the kit's cells
.param code=6
.param tramp=20n toff=1.35u ton=2.35u tstop=3.7u tmax=1n
.include spice/schkomp.spice
.include build/gates/wake_seq.spice
.include benches/wake_stimulus.inc

* the gate-level sequencer needs a tight reltol, or the kit's flop stops with
* "timestep too small". At slow_cold a node between two off devices has almost
* no conductance, and rshunt (1 pA/V from every node to ground) keeps the run
* from crawling. KLU cuts the run time at this size. Trapezoidal integration
* was a quarter faster again, but stopped with "timestep too small" during the
* supply ramp at slow_cold, so gear is kept.
.option reltol=1e-4 rshunt=1e12 method=gear klu

* sequencer from its routed netlist
* The chip reset is held until the supplies are up, as a power-on reset would,
* because the flops come out of the 0 V start in no defined state.
vrst_n rst_n 0 pwl(0 0 {tramp} 0 {tramp + 1n} {vddd})
xseq clk rst_n en alpha3 alpha2 alpha1 alpha0 en_bias en_amp clamp sel11 sel10 sel9
+ sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 ready alpha_err vddd 0 wake_seq

.include benches/wake_control.inc
.end
