tian probe on a known loop

* follower, dc gain 1000, poles at 1 kHz (amplifier) and 1 MHz (ro with cload)
vplus plus 0 0
gamp 0 n1 plus minus 1m
ramp n1 0 1meg
camp n1 0 {1m/(2*3.14159265*1e3*1e3)}
ebuffer n2 0 n1 0 1
rout n2 aout 1k
vprobe aout y dc 0 ac 1
iprobe 0 aout dc 0 ac 0
cload y 0 159.155p
rback y minus 1

.csparam fstart=10 fstop=1g
.control
set num_threads=1
.endc
.include benches/tian.inc
.end
