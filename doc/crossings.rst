Crossings of the ranges
=======================

The signed-off corners pair slow devices with high resistors and capacitors and a 1.62 V supply, and fast devices with low passives and 1.98 V. The crossings below are the other ends that the ranges allow. Every bench of the circuit ran once at each crossing, in one run of `make crossings` on commit 1c45f7d (the circuit of the CI run of acd6a76), by ``make crossings`` (``signoff sim`` on ``benches/crossings.toml``, no mismatch samples), and the table holds every row with a limit that those runs measured. It is written by ``tools/crossings_table.py`` from that run's values.

.. list-table::
   :header-rows: 1

   * - Row
     - ff, 85 C, 1.62 V, low passives
     - ss, -20 C, 1.62 V, low passives
     - ff, 85 C, 1.98 V, high passives
     - Limit
   * - rneg
     - 715.3
     - 425
     - 583
     - at least 300 ohm
   * - swing
     - 406.9
     - 313.8
     - 359.8
     - 200 to 500 mV
   * - idd (temp=27 vdd=1.8)
     - 117.1
     - 119.5
     - 121.5
     - at most 250 uA
   * - duty
     - 51.12
     - 47.53
     - 48.57
     - 45 to 55 %
   * - rise
     - 0.2599
     - 0.3155
     - 0.2289
     - at most 1 ns
   * - fall
     - 0.2211
     - 0.2394
     - 0.1987
     - at most 1 ns
   * - regulation
     - 0.02301
     - 0.02781
     - 0.01829
     - at most 2 %
   * - jitter
     - 4.641
     - 3.863
     - 4.846
     - at most 10 ps
   * - bias_start
     - 3.306
     - 3.904
     - 2.653
     - at most 20 us
   * - squarer_start
     - 9.085
     - 10.97
     - 12.31
     - at most 20 us
   * - main_tt
     - 74.4
     - 81.63
     - 76
     - at most 100 us
   * - main
     - 74.4
     - 81.63
     - 76
     - at most 100 us
   * - startup_model
     - 0.8674
     - 1.191
     - 1.076
     - at most 4 ms
   * - model_agreement
     - 0.03304
     - 2.228
     - 0.1686
     - at most 10 %
   * - idd_fast_cold (vdd=1.8)
     - 132.4
     - 104.9
     - 137.5
     - at most 80 uA (stretch)
   * - swing_supply
     - 0.5661
     - 0.6417
     - 0.93
     - at most 15 % (stretch)
   * - agood_steady
     - 1
     - 1
     - 1
     - at least 1
   * - swing_lossy (rm=120)
     - 369.4
     - 284.8
     - 314.4
     - 200 to 500 mV
   * - agood_lossy (rm=120)
     - 1
     - 1
     - 1
     - at least 1
   * - no_crystal_agood
     - 0.1491
     - 0.1352
     - 0.1224
     - at most 10 %
   * - no_crystal_clk
     - 0
     - 0
     - 0
     - at most 10 %
   * - no_crystal_open_agood (c0=0)
     - 0.1491
     - 0.1352
     - 0.1224
     - at most 10 %
   * - no_crystal_open_clk (c0=0)
     - 0
     - 0
     - 0
     - at most 10 %
   * - duty_200
     - 50.1
     - 47.69
     - 46.95
     - 45 to 55 %
   * - duty_500
     - 51.92
     - 48.87
     - 50.16
     - 45 to 55 %
   * - squarer_current
     - 12.6
     - 9.58
     - 11.78
     - 7.7 to 15.4 uA
   * - squarer_noswing
     - 0.9228
     - 0.7757
     - 0.7625
     - at most 1.25
   * - xo_margin
     - 190.6
     - 645.4
     - 305.6
     - at least 50 mV
   * - agood_edges
     - 1
     - 1
     - 1
     - 1 to 1
   * - power_ramp_ready
     - 70.66
     - 79.32
     - 71.55
     - at most 100 us
   * - power_ramp_glitch
     - 0
     - 0
     - 0
     - at most 0
   * - off_clksq
     - 0.0001388
     - 8.715e-05
     - 4.796e-05
     - at most 10 %
   * - off_agood
     - 0.002816
     - 0.0003032
     - 0.003784
     - at most 10 %
   * - off_idd
     - 0.1549
     - 0.0157
     - 0.2976
     - at most 1 uA
   * - gate_loop_pm_c0_0
     - 61.26
     - 71.11
     - 59.67
     - at least 45 deg
   * - gate_loop_pm_c0_2p
     - 81.26
     - 84.66
     - 79.54
     - at least 45 deg
   * - ready_swing
     - 90.1
     - 87.99
     - 86.43
     - at least 85 %
   * - rneg_model
     - 0.1259
     - 22.22
     - 0.848
     - at most 10 %
   * - agood_static
     - 71.64
     - 71.65
     - 72.8
     - 70 to 95 %
   * - bgood_iref
     - 76.29
     - 76.72
     - 92.72
     - at least 50 %
   * - bgood_low
     - 2.863
     - 4.219
     - 3.64
     - at least 1 us

Rows missed at a crossing:

- rneg_model at ss_cold_passive_low: 22.22
