bias_start
.include spice/bias.spice

* the loads are the unit current sources on each line: a1's tail and output source on pbias1,
* a2's tail and output source on pbias2

* copy a: powered-down start at 1 us, restart after 40 ns low at 3 us
vsa vdda 0 {vdd}
vla vloada 0 {vdd}
vda sinka 0 0.6
vena en_a_in 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 3.04u 0 3.041u {vdd})
xbufa en_a en_a_in vdda 0 sg13g2_buf_1
xa en_a pb1a pb2a vdda 0 bias
xl1a sinka pb1a vloada vloada sg13_lv_pmos w=200u l=0.5u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xl2a sinka pb2a vloada vloada sg13_lv_pmos w=540u l=0.5u ng=108 ad=102.6p as=104.1p pd=581.04u ps=591.64u
xma mirra pb2a vloada vloada sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
vma mirra sinka 0

* copy b: supply and en ramp together from every node at 0 v, 10 ns to 110 ns
vsb vddb 0 pwl(0 0 10n 0 110n {vdd})
vlb vloadb 0 pwl(0 0 10n 0 110n {vdd})
vdb sinkb 0 pwl(0 0 10n 0 110n 0.6)
xbufb en_b vddb vddb 0 sg13g2_buf_1
xb en_b pb1b pb2b vddb 0 bias
xl1b sinkb pb1b vloadb vloadb sg13_lv_pmos w=200u l=0.5u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
xl2b sinkb pb2b vloadb vloadb sg13_lv_pmos w=540u l=0.5u ng=108 ad=102.6p as=104.1p pd=581.04u ps=591.64u
xmb mirrb pb2b vloadb vloadb sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
vmb mirrb sinkb 0

.control
set num_threads=1
save i(vma) i(vmb) i(vsa) v(vdda) v(en_a) v(vddb) v(pb2a) v(pb2b)
save @n.xa.xsw.nsg13_lv_pmos[ids] @n.xa.xsr.nsg13_lv_pmos[ids] @n.xa.xip.nsg13_lv_pmos[ids] @n.xa.xkp1.nsg13_lv_pmos[ids]
tran 0.2n 5u 0 1n

let supply = -1
meas tran supply find v(vdda) at=0.5u
if supply < 0.9
  echo "Error: the supply was not found"
  quit 1
end
let half = supply/2
let top = supply*0.999
let ia = i(vma)
let ib = i(vmb)
let istart = -@n.xa.xsw.nsg13_lv_pmos[ids] - @n.xa.xsr.nsg13_lv_pmos[ids] - @n.xa.xip.nsg13_lv_pmos[ids] - @n.xa.xkp1.nsg13_lv_pmos[ids]
let ibias = -i(vsa)

* start times and end of each window
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(en_a)=half rise=1
meas tran t3 when v(en_a)=half rise=2
meas tran t2 when v(vddb)=top rise=1
if t1 < 0 or t2 < 0 or t3 < 0
  echo "Error: an en edge or the supply ramp was not found"
  quit 1
end
let e1 = 3u
let e2 = 5u
let e3 = 5u

* final values late in each window
let f1 = -1
let f2 = -1
let f3 = -1
meas tran f1 avg ia from=2.8u to=3u
meas tran f2 avg ib from=4.8u to=5u
meas tran f3 avg ia from=4.8u to=5u
* a bias that never starts is reported by the shortest window, a lower bound on its start time
if f1 < 1u or f2 < 1u or f3 < 1u
  echo "the bias did not start in every case"
  let start_ns = (e3 - t3)*1e9
  print start_ns
  quit 0
end
if abs(f3/f1 - 1) > 0.02
  echo "Error: the restart settled to another current"
  quit 1
end

* entry into the 2 % band
let err1 = abs(ia - f1) - 0.02*f1
let err2 = abs(ib - f2) - 0.02*f2
let err3 = abs(ia - f3) - 0.02*f3
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s1 find err1 at=t1
meas tran s2 find err2 at=t2
meas tran s3 find err3 at=t3
if s1 <= 0 or s2 <= 0 or s3 <= 0
  echo "Error: the mirror current was already within 2 % when a start began"
  quit 1
end
let in1 = -1
let in2 = -1
let in3 = -1
meas tran in1 when err1=0 fall=last from=t1 to=e1
meas tran in2 when err2=0 fall=last from=t2 to=e2
meas tran in3 when err3=0 fall=last from=t3 to=e3
if in1 < 0 or in2 < 0 or in3 < 0
  echo "Error: the mirror current never entered the 2 % band"
  quit 1
end
let m1 = 1
let m2 = 1
let m3 = 1
meas tran m1 max err1 from=in1+1n to=e1
meas tran m2 max err2 from=in2+1n to=e2
meas tran m3 max err3 from=in3+1n to=e3
if m1 >= 0 or m2 >= 0 or m3 >= 0
  echo "Error: the mirror current left the 2 % band after entering it"
  quit 1
end

* worst of the three
let d1 = (in1 - t1)*1e9
let d2 = (in2 - t2)*1e9
let d3 = (in3 - t3)*1e9
let start_ns = d1
if d2 > start_ns
  let start_ns = d2
end
if d3 > start_ns
  let start_ns = d3
end

* start-up branch and bias currents, settled and powered down
let u1 = -1
let u3 = -1
let bias = -1
let off = -1
meas tran u1 avg istart from=2.8u to=3u
meas tran u3 avg istart from=4.8u to=5u
meas tran bias avg ibias from=4.8u to=5u
meas tran off avg ibias from=0.5u to=1u
if u1 = -1 or u3 = -1 or bias = -1 or off = -1
  echo "Error: a supply current measure failed"
  quit 1
end
let startup_ua = abs(u1)*1e6
if abs(u3)*1e6 > startup_ua
  let startup_ua = abs(u3)*1e6
end
let iu_ua = f3*1e6
let bias_ua = bias*1e6
let pd_na = off*1e9
let powered_ns = d1
let ramp_ns = d2
let restart_ns = d3
print powered_ns ramp_ns restart_ns iu_ua bias_ua pd_na
print start_ns startup_ua
.endc
.end
