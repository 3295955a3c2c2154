.control
set num_threads=1
set wr_singlescale
save vout ready en clamp
tran 0.1n $&tstop 0 $&tmax
wrdata wake.dat v(vout) v(ready) v(en) v(clamp)

* final values at the end of each start
meas tran final_b avg v(vout) from=$&tend_b to=$&toff
meas tran final_a avg v(vout) from=$&tend_a to=$&tstop

* last entry into the 0.5 mV band
let error_b = abs(v(vout) - final_b)
let error_a = abs(v(vout) - final_a)
meas tran settle_b when error_b=0.5m cross=last from=$&tramp to=$&toff
meas tran settle_a when error_a=0.5m cross=last from=$&ton to=$&tstop
meas tran en_a when v(en)=$&half rise=1 from=$&toff to=$&tstop
meas tran ready_b when v(ready)=$&half rise=1 from=0 to=$&toff
meas tran ready_a when v(ready)=$&half rise=1 from=$&ton to=$&tstop

* the output must hold within 0.1 mV over the averaging window
meas tran steady_b max error_b from=$&tend_b to=$&toff
meas tran steady_a max error_a from=$&tend_a to=$&tstop
if steady_b > 0.1e-3
  echo "the output of the start from 0 V was still moving at the end of its window"
  quit 1
end
if steady_a > 0.1e-3
  echo "the output of the start from power-down was still moving at the end of its window"
  quit 1
end

* clamp release of each start, for the settling after it
meas tran release_b when v(clamp)=$&half fall=1 from=$&tramp to=$&toff
meas tran release_a when v(clamp)=$&half fall=1 from=$&ton to=$&tstop
let after_release_b_ns = 1e9*(settle_b - release_b)
let after_release_a_ns = 1e9*(settle_a - release_a)
print after_release_a_ns after_release_b_ns

let wake_b_ns = 1e9*(settle_b - $&tramp)
let wake_a_ns = 1e9*(settle_a - en_a)
let ready_b_ns = 1e9*(ready_b - $&tramp)
let ready_a_ns = 1e9*(ready_a - en_a)
print wake_a_ns wake_b_ns ready_a_ns ready_b_ns

let wake_ns = wake_a_ns
if wake_b_ns > wake_a_ns
  let wake_ns = wake_b_ns
end

* ready must follow settling in both starts
let ready_margin_ns = ready_a_ns - wake_a_ns
if ready_b_ns - wake_b_ns < ready_margin_ns
  let ready_margin_ns = ready_b_ns - wake_b_ns
end
let ready_ns = ready_a_ns
if ready_b_ns > ready_a_ns
  let ready_ns = ready_b_ns
end
print wake_ns ready_ns ready_margin_ns
.endc
