wake measurement on a known response, slower start from power-down
.param code=6 tau_a=40n tau_b=25n
.param tramp=20n toff=2.5u ton=3.5u tstop=6u tmax=0.5n
.include tests/cases/wake_response.spice
.include benches/wake_common.inc

* release 529.85 ns (a) and 510.35 ns (b) after the reference, ready 689.92 ns and 670.41 ns
.csparam expect_wake={529.85 + 6.9078e9*tau_a}
.csparam expect_margin={689.92 - 529.85 - 6.9078e9*tau_a}
.control
if abs(wake_ns - $&expect_wake) > 2 or abs(ready_ns - 689.92) > 2 or abs(ready_margin_ns - $&expect_margin) > 2
  echo "wake measurement is off its known answer"
  quit 1
end
.endc
.end
