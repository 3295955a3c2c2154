psrr

.include spice/schkomp.spice
.param code=6
.include benches/fixture.inc

* output at mid-swing
vsource src 0 {vref - 0.0625*1.02}

* enables high from vddd, so they carry its ripple as the sequencer's outputs would
ven_bias en_bias vddd 0
ven_amp en_amp vddd 0
vclamp clamp 0 0

.control
set num_threads=1
save v(vout) v(xdut.xcore.pbias1) v(xdut.xcore.pbias2)

* vdda ripple
alter vdda acmag=1
ac dec 20 1k 100meg
let rejection = -db(v(vout))
meas ac psrr_vdda_100khz_db find rejection at=100k
meas ac psrr_vdda_1mhz_db find rejection at=1meg
meas ac psrr_vdda_10mhz_db find rejection at=10meg

* bias lines against the supply, 1 when the tail sources keep their current
let bias1 = mag(v(xdut.xcore.pbias1))
let bias2 = mag(v(xdut.xcore.pbias2))
meas ac pbias1_over_vdda find bias1 at=10k
meas ac pbias2_over_vdda find bias2 at=10k

* vddd ripple, on the supply and on the selected tap's pin, which the sequencer drives from it
alter vdda acmag=0
alter vddd acmag=1
alter vsel6 acmag=1
ac dec 20 1k 100meg
let rejection = -db(v(vout))
meas ac psrr_vddd_100khz_db find rejection at=100k
meas ac psrr_vddd_1mhz_db find rejection at=1meg
meas ac psrr_vddd_10mhz_db find rejection at=10meg
.endc
.end
