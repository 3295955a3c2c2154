Crossings
=========

Each block's shortest bench was run once at the crossings of the locked
corners, outside CI. Every figure below comes from one run of

::

   signoff sim benches/crossings.toml bias_start loop_a1 loop_a2 tap transfer ac step noise --corner slow_hot,fast_cold,fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 4 --out build/crossings

on the netlists that benches/crossings.toml names (it includes
signoff/schkomp.toml, so a1 and alpha_ladder are simulated from their
extraction). The bound beside each figure is the row or budget it answers
to, and a figure outside it is marked missed. The tail margin is held to
saturation here, the 30 mV budget being a slow_cold figure. This file is
written by scripts/crossings.py (`make crossings`).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices, supply, temperature, passives
   * - slow_hot
     - ss, 1.08 V, 85 C, wcs
   * - fast_cold
     - ff, 1.32 V, -40 C, bcs
   * - fast_hot_low
     - ff, 1.08 V, 85 C, bcs
   * - slow_bcs
     - ss, 1.08 V, -40 C, bcs
   * - fast_wcs
     - ff, 1.32 V, 85 C, wcs

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - bias
     - ``bias_start.start_ns (at most 500)``
     - 43.9
     - 34.55
     - 45.69
     - 30.38
     - 40.18
   * - bias
     - ``bias_start.startup_ua``
     - 0.1504
     - 0.531
     - 0.2287
     - 0.2268
     - 0.3604
   * - a1
     - ``loop_a1.pm_deg (at least 55)``
     - 97.25
     - 98.93
     - 96.97
     - 99.8
     - 98.42
   * - a1
     - ``loop_a1.gbw_mhz``
     - 9.031
     - 15.07
     - 13.58
     - 14.59
     - 9.735
   * - a1
     - ``loop_a1.omega_ratio (0.0733 to 0.0827)``
     - 0.07673
     - 0.07624
     - 0.07699
     - 0.08367 (missed)
     - 0.07228 (missed)
   * - a1
     - ``loop_a1.p2_over_gbw (at least 30)``
     - 41.46
     - 31.48
     - 32
     - 32.89
     - 38.96
   * - a2
     - ``loop_a2.pm_deg (at least 55)``
     - 83.36
     - 72.47
     - 76.46
     - 81.6
     - 76.2
   * - a2
     - ``loop_a2.gbw_mhz``
     - 117.7
     - 197.7
     - 176.4
     - 174.3
     - 134.7
   * - a2
     - ``loop_a2.tail_margin_mv (at least 0)``
     - -7.067 (missed)
     - 346.5
     - 47.15
     - 10.62
     - 327.7
   * - alpha_ladder
     - ``tap.tap_ratio (at least 10)``
     - 12.96
     - 12.52
     - 11.68
     - 8.749 (missed)
     - 15.43
   * - feedback
     - ``transfer.gain (3.96 to 4.04)``
     - 3.996
     - 3.998
     - 3.995
     - 3.998
     - 3.996
   * - composite
     - ``ac.bw_mhz (at least 10)``
     - 32.16
     - 60.85
     - 51.62
     - 52.73
     - 39.51
   * - composite
     - ``ac.peaking_db (at most 1.5)``
     - 0.9437
     - 1.117
     - 1.039
     - 0.9663
     - 0.8959
   * - composite
     - ``step.settle_ns (at most 200)``
     - 144.5
     - 96.25
     - 100.5
     - 97.75
     - 145.4
   * - composite
     - ``step.out_pmos_margin_mv (at least 0)``
     - 59.78
     - 351.1
     - 54.1
     - 107.5
     - 303
   * - composite
     - ``noise.out_over4_nv (at most 25)``
     - 26.07 (missed)
     - 17.97
     - 23.22
     - 19
     - 24.72

Figures outside their bound
---------------------------

Each stands in signoff/pending with its reason.

- ``loop_a1.omega_ratio (0.0733 to 0.0827)`` at slow_bcs: 0.08367
- ``loop_a1.omega_ratio (0.0733 to 0.0827)`` at fast_wcs: 0.07228
- ``loop_a2.tail_margin_mv (at least 0)`` at slow_hot: -7.067
- ``tap.tap_ratio (at least 10)`` at slow_bcs: 8.749
- ``noise.out_over4_nv (at most 25)`` at slow_hot: 26.07
