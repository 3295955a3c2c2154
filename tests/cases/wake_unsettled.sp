wake measurement on a known response, output still moving, which must fail
.param code=6 tau_a=400n tau_b=25n
.param tramp=20n toff=2.5u ton=3.5u tstop=6u tmax=0.5n
.include tests/cases/wake_response.spice
.include benches/wake_common.inc

.end
