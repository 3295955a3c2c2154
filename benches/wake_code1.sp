wake from en at code 1, the slowest to settle
.param code=1
.param tramp=20n toff=3u ton=4u tstop=7u tmax=0.5n
.include spice/schkomp.spice
.include benches/wake_common.inc
.end
