loop_a1

.include spice/bias.spice
.include spice/a1.spice
.include spice/alpha_ladder.spice

* a1 in unity feedback at vref, loaded by the ladder at code 6, tian probe at its output
vdda vdda 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}

xbias on pbias1 pbias2 vdda 0 bias
xdut vref v1 aout on pbias1 vdda 0 a1
vprobe aout v1 dc 0 ac 1
iprobe 0 aout dc 0 ac 0
xladder v1 vref tap 0 0 0 0 0 on 0 0 0 0 0 vdda 0 alpha_ladder
* gate of one a2 pair device (about 113 ff at tt) and the tap wire
ctap tap 0 120f

.csparam fstart=1k fstop=10g
.control
set num_threads=1
.endc
.include benches/tian.inc
.end
