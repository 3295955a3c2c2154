.control
set num_threads=1
set wr_singlescale
save vout ready en en_bias en_amp clamp
save xdut.xcore.pbias1 xdut.xcore.pbias2 xdut.xcore.xbias.pg xdut.xcore.xbias.nb
save xdut.xcore.xbias.nc xdut.xcore.xa1.pg xdut.xcore.xa2.pg
tran 0.1n $&tstop 0 $&tmax
wrdata wake.dat v(vout) v(ready) v(en) v(clamp)

* final value, which must hold within 0.1 mV over the last 100 ns
let final = -1
let steady = 1
meas tran final avg v(vout) from=$&tend to=$&tstop
let error = abs(v(vout) - final)
meas tran steady max error from=$&tend to=$&tstop
if final <= 0 or steady > 0.1e-3
  echo "the output was still moving at the end of the run"
  quit 1
end

* the start that the deck set up, checked at t = 0
let level = -1
if $&from_zero > 0
  foreach node xbias.pg xbias.nb xbias.nc pbias1 pbias2 xa1.pg xa2.pg
    let level = -1
    meas tran level find v(xdut.xcore.$node) at=0
    if abs(level) > 0.01
      echo "the start from 0 V did not hold $node at 0 V"
      quit 1
    end
  end
  meas tran level find v(vout) at=0
  if abs(level) > 0.01
    echo "the start from 0 V did not hold vout at 0 V"
    quit 1
  end
else
  meas tran level find v(vout) at=0
  if abs(level - final) > 1e-3
    echo "the burst before the power-down was not at its settled output"
    quit 1
  end
end

* edges of the sequence
let en_rise = -1
let bias_on = -1
let amp_on = -1
let release = -1
let ready_on = -1
let settle = -1
meas tran en_rise when v(en)=$&half rise=1
meas tran bias_on when v(en_bias)=$&half rise=1 from=$&ten to=$&tstop
meas tran amp_on when v(en_amp)=$&half rise=1 from=$&ten to=$&tstop
meas tran release when v(clamp)=$&half fall=1 from=$&ten to=$&tstop
meas tran ready_on when v(ready)=$&half rise=1 from=$&ten to=$&tstop
meas tran settle when error=0.5m cross=last from=$&ten to=$&tstop
if en_rise < 0 or bias_on < en_rise or amp_on < bias_on or release < amp_on or ready_on < release
  echo "an edge of the sequence was not found"
  quit 1
end
if settle < release or ready_on > $&tend
  echo "the output settled before the clamp release, or ready came too late for the run"
  quit 1
end

let bias_delay_ns = 1e9*(bias_on - en_rise)
let bias_phase_ns = 1e9*(amp_on - bias_on)
let amp_phase_ns = 1e9*(release - amp_on)
let after_release_ns = 1e9*(settle - release)
print bias_delay_ns bias_phase_ns amp_phase_ns after_release_ns

* ready must follow settling
let wake_ns = 1e9*(settle - en_rise)
let ready_ns = 1e9*(ready_on - en_rise)
let ready_margin_ns = ready_ns - wake_ns
print wake_ns ready_ns ready_margin_ns
.endc
