pd

.include spice/schkomp.spice
.param code=6
.include benches/fixture.inc

* powered down with the input at vref, clamp closed as in OFF
vsource src 0 {vref}
ven_bias en_bias 0 0
ven_amp en_amp 0 0
vclamp clamp 0 {vddd}

* the sequencer's clock gate, held off, with the 50 MHz clock running
vclock clock 0 pulse(0 {vddd} 0 0.2n 0.2n 9.8n 20n)
xgate gated_clock clock 0 vddd 0 sg13g2_lgcp_1
cgated gated_clock 0 5f

.control
set num_threads=1
save i(vdda) i(vddd)
tran 0.1n 3u
meas tran ianalog avg i(vdda) from=1u to=3u
meas tran idigital avg i(vddd) from=1u to=3u
let ipd_ua = -1e6 * (ianalog + idigital)
let ianalog_ua = -1e6 * ianalog
let idigital_ua = -1e6 * idigital
print ipd_ua ianalog_ua idigital_ua
.endc
.end
