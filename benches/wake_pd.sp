wake from power-down at the datasheet code, with the routed sequencer on the kit's cells
.param code=6
.param ten=1u tstop=1.86u tmax=1n
.csparam from_zero=0
.include spice/schkomp.spice
.include build/gates/wake_seq.spice
.include benches/wake_gates.inc

* burst running at the datasheet code until t = 0
* The operating point holds the sequencer's outputs as in READY, so the circuit
* starts settled, and en low from t = 0 then powers it down for 1 us as the
* sequencer would at the end of a burst.
.ic v(en_bias)={vddd} v(en_amp)={vddd} v(clamp)=0
.ic v(sel1)={code == 1 ? vddd : 0} v(sel2)={code == 2 ? vddd : 0} v(sel3)={code == 3 ? vddd : 0}
.ic v(sel4)={code == 4 ? vddd : 0} v(sel5)={code == 5 ? vddd : 0} v(sel6)={code == 6 ? vddd : 0}
.ic v(sel7)={code == 7 ? vddd : 0} v(sel8)={code == 8 ? vddd : 0} v(sel9)={code == 9 ? vddd : 0}
.ic v(sel10)={code == 10 ? vddd : 0} v(sel11)={code == 11 ? vddd : 0}

.include benches/wake_start.inc
.end
