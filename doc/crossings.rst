Crossings
=========

Each block's shortest bench was run once at the crossings of the locked
corners, outside CI. Every figure below comes from one run of

::

   signoff sim benches/crossings.toml bias_start loop_a1 loop_a2 tap transfer ac step noise --corner slow_hot,fast_cold,fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 8 --out build/crossings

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
     - 52.37
     - 34.41
     - 47.06
     - 107.5
     - 40.51
   * - bias
     - ``bias_start.startup_ua``
     - 0.1504
     - 0.531
     - 0.2287
     - 0.2268
     - 0.3604
   * - a1
     - ``loop_a1.pm_deg (at least 55)``
     - 99.32
     - 99.03
     - 97.35
     - 106
     - 98.46
   * - a1
     - ``loop_a1.gbw_mhz``
     - 9.539
     - 15.02
     - 13.64
     - 18.68
     - 9.7
   * - a1
     - ``loop_a1.omega_ratio (0.0733 to 0.0827)``
     - 0.07742
     - 0.07615
     - 0.07705
     - 0.08157
     - 0.07204 (missed)
   * - a1
     - ``loop_a1.p2_over_gbw (at least 30)``
     - 40.74
     - 31.59
     - 32.05
     - 28.5 (missed)
     - 39.1
   * - a2
     - ``loop_a2.pm_deg (at least 55)``
     - 85.41
     - 73.45
     - 77.42
     - 90.97
     - 77.12
   * - a2
     - ``loop_a2.gbw_mhz``
     - 123.2
     - 197.3
     - 177
     - 229
     - 134.7
   * - a2
     - ``loop_a2.tail_margin_mv (at least 0)``
     - -24.05 (missed)
     - 345.9
     - 43.76
     - -63.66 (missed)
     - 327.1
   * - alpha_ladder
     - ``tap.tap_ratio (at least 10)``
     - 12.26
     - 12.89
     - 11.92
     - 5.688 (missed)
     - 15.77
   * - feedback
     - ``transfer.gain (3.96 to 4.04)``
     - 3.996
     - 3.998
     - 3.995
     - 3.998
     - 3.996
   * - composite
     - ``ac.bw_mhz (at least 10)``
     - 34.1
     - 59.45
     - 51.13
     - 72.81
     - 38.66
   * - composite
     - ``ac.peaking_db (at most 1.5)``
     - 0.8779
     - 1.081
     - 1.005
     - 0.8033
     - 0.8762
   * - composite
     - ``step.settle_ns (at most 200)``
     - 133.9
     - 96.23
     - 99.08
     - 96.52
     - 145.7
   * - composite
     - ``step.out_pmos_margin_mv (at least 0)``
     - 55.12
     - 350.9
     - 53.22
     - 81.72
     - 302.9
   * - composite
     - ``noise.out_over4_nv (at most 25)``
     - 27.02 (missed)
     - 17.97
     - 23.23
     - 21.38
     - 24.74

Figures outside their bound
---------------------------

Each stands in signoff/pending with its reason.

- ``loop_a1.omega_ratio (0.0733 to 0.0827)`` at fast_wcs: 0.07204
- ``loop_a1.p2_over_gbw (at least 30)`` at slow_bcs: 28.5
- ``loop_a2.tail_margin_mv (at least 0)`` at slow_hot: -24.05
- ``loop_a2.tail_margin_mv (at least 0)`` at slow_bcs: -63.66
- ``tap.tap_ratio (at least 10)`` at slow_bcs: 5.688
- ``noise.out_over4_nv (at most 25)`` at slow_hot: 27.02
