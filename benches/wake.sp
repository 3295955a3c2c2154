wake from 0 V at the datasheet code, with the routed sequencer on the kit's cells
.param code=6
.param ten=20n tstop=880n tmax=1n
.csparam from_zero=1
.include spice/schkomp.spice
.include build/gates/wake_seq.spice
.include benches/wake_zero.inc
.include benches/wake_gates.inc
.include benches/wake_start.inc
.end
