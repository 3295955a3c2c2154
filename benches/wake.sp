wake from en at the datasheet code
.param code=6
.param tramp=20n toff=2.5u ton=3.5u tstop=6u tmax=0.5n
.include spice/schkomp.spice
.include benches/wake_common.inc
.end
