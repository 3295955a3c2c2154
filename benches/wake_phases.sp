wake phases with the controls driven as pins, code 6
.param code=6
.include spice/schkomp.spice
.include build/rtl/wake_counts.inc
.include benches/wake_zero.inc

* supplies and reference, up from t = 0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}
vsource src 0 {vref - 0.125}
rsource src vin 50

* device under test
xdut vin vout vref en_bias en_amp clamp sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 vdda 0 vddd 0 schkomp

* next stage: closed sampling switch into 2 pF
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

* start from 0 V, then from power-down after a running burst
* Each phase runs far longer than the sequencer gives it, so the final values
* are read at the end of the phase. en_bias rises at 100 ns, as in the wake
* bench, and 80 ns after en would in the second start, and en stays low for
* 1 us between the starts.
.param tb0=100n ta0={tb0 + 1u} tr0={ta0 + 0.8u} toff={tr0 + 0.4u}
.param tb1={toff + 1.08u} ta1={tb1 + 1u} tr1={ta1 + 0.8u} tstop={tr1 + 0.1u}
.param edge=0.2n
ven_bias en_bias 0 pwl(0 0 {tb0} 0 {tb0 + edge} {vddd} {toff} {vddd} {toff + edge} 0
+ {tb1} 0 {tb1 + edge} {vddd})
ven_amp en_amp 0 pwl(0 0 {ta0} 0 {ta0 + edge} {vddd} {toff} {vddd} {toff + edge} 0
+ {ta1} 0 {ta1 + edge} {vddd})
vclamp clamp 0 pwl(0 {vddd} {tr0} {vddd} {tr0 + edge} 0 {toff} 0 {toff + edge} {vddd}
+ {tr1} {vddd} {tr1 + edge} 0)

* the code's tap follows en_bias, as the sequencer loads sel with en_bias and
* clears it with en
esel1 sel1 0 en_bias 0 {code == 1 ? 1 : 0}
esel2 sel2 0 en_bias 0 {code == 2 ? 1 : 0}
esel3 sel3 0 en_bias 0 {code == 3 ? 1 : 0}
esel4 sel4 0 en_bias 0 {code == 4 ? 1 : 0}
esel5 sel5 0 en_bias 0 {code == 5 ? 1 : 0}
esel6 sel6 0 en_bias 0 {code == 6 ? 1 : 0}
esel7 sel7 0 en_bias 0 {code == 7 ? 1 : 0}
esel8 sel8 0 en_bias 0 {code == 8 ? 1 : 0}
esel9 sel9 0 en_bias 0 {code == 9 ? 1 : 0}
esel10 sel10 0 en_bias 0 {code == 10 ? 1 : 0}
esel11 sel11 0 en_bias 0 {code == 11 ? 1 : 0}

.csparam tb0={tb0 + edge/2}
.csparam ta0={ta0 + edge/2}
.csparam tr0={tr0 + edge/2}
.csparam tb1={tb1 + edge/2}
.csparam ta1={ta1 + edge/2}
.csparam tr1={tr1 + edge/2}
.csparam tstop={tstop}
.csparam bias_phase={bias_cycles*20n}
.csparam amp_phase={amp_cycles*20n}

.control
set num_threads=1
set wr_singlescale
save vout xdut.xcore.pbias1 xdut.xcore.pbias2 xdut.xcore.xbias.kick
save xdut.xcore.xbias.pg xdut.xcore.xbias.nb xdut.xcore.xbias.nc xdut.xcore.xa1.pg xdut.xcore.xa2.pg
tran 0.1n $&tstop 0 1n
wrdata wake_phases.dat v(vout) v(xdut.xcore.pbias1) v(xdut.xcore.pbias2)

* .ic on a node that is not there is only a warning, so the start is checked
foreach node xbias.pg xbias.nb xbias.nc pbias1 pbias2 xa1.pg xa2.pg
  let level = -1
  meas tran level find v(xdut.xcore.$node) at=0
  if abs(level) > 0.01
    echo "the start from 0 V did not hold $node at 0 V"
    quit 1
  end
end

let bias_settle = vector(2)
let clamp_settle = vector(2)
let kick_peak = vector(2)
let pg_start = vector(2)
foreach start 0 1
  if $start = 0
    let from = $&tb0
    let amp = $&ta0
    let release = $&tr0
  else
    let from = $&tb1
    let amp = $&ta1
    let release = $&tr1
  end
  let early = from + 100n
  let amp_window = amp - 100n
  let release_window = release - 100n

  * the start-up branch must be what starts the bias
  let peak = -1
  let level = -1
  meas tran peak max v(xdut.xcore.xbias.kick) from=$&from to=$&early
  meas tran level find v(xdut.xcore.xbias.pg) at=$&from
  if peak < 0 or level < 0
    echo "the start-up of start $start was not measured"
    quit 1
  end
  let kick_peak[$start] = peak
  let pg_start[$start] = level

  * the bias lines, within 0.5 % of their level before en_amp rises
  let settle = 0
  foreach line pbias1 pbias2
    let final = -1
    let entry = -1
    let late = 1
    meas tran final avg v(xdut.xcore.$line) from=$&amp_window to=$&amp
    let error = abs(v(xdut.xcore.$line) - final) / final
    meas tran entry when error=0.005 cross=last from=$&from to=$&amp
    meas tran late max error from=$&amp_window to=$&amp
    if final <= 0 or entry < 0 or late >= 0.005
      echo "the bias line $line of start $start was not measured"
      quit 1
    end
    if entry - from > settle
      let settle = entry - from
    end
  end
  let bias_settle[$start] = 1e9 * settle

  * the clamped output, within 0.5 mV of its level before the release
  let final = -1
  let entry = -1
  let late = 1
  meas tran final avg v(vout) from=$&release_window to=$&release
  let error = abs(v(vout) - final)
  meas tran entry when error=0.5m cross=last from=$&amp to=$&release
  meas tran late max error from=$&release_window to=$&release
  if final <= 0 or entry < 0 or late >= 0.5m
    echo "the clamped output of start $start was not measured"
    quit 1
  end
  let clamp_settle[$start] = 1e9 * (entry - amp)
end

let pg_start_zero = pg_start[0]
let pg_start_pd = pg_start[1]
let kick_zero = kick_peak[0]
let kick_pd = kick_peak[1]
let bias_settle_zero_ns = bias_settle[0]
let bias_settle_pd_ns = bias_settle[1]
let clamp_settle_zero_ns = clamp_settle[0]
let clamp_settle_pd_ns = clamp_settle[1]
let bias_settle_ns = vecmax(bias_settle)
let clamp_settle_ns = vecmax(clamp_settle)
print pg_start_zero pg_start_pd kick_zero kick_pd
print bias_settle_zero_ns bias_settle_pd_ns clamp_settle_zero_ns clamp_settle_pd_ns
print bias_settle_ns clamp_settle_ns

* each phase of the sequencer against the slower start
let bias_phase_ns = 1e9 * $&bias_phase
let amp_phase_ns = 1e9 * $&amp_phase
let bias_margin = bias_phase_ns / bias_settle_ns
let amp_margin = amp_phase_ns / clamp_settle_ns
print bias_phase_ns amp_phase_ns bias_margin amp_margin
.endc
.end
