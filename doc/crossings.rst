Crossings of the ranges
=======================

The signed-off corners pair slow devices with high resistors and capacitors and a 1.62 V supply, and fast devices with low passives and 1.98 V. The crossings below are the other ends that the ranges allow. Each block's shortest bench was run once at each crossing on the schematic, outside CI, by ``signoff sim`` on ``benches/crossings.toml``, which holds these corners. ``make crossings`` runs the same benches in one command, and was itself not run. The steady runs were repeated after the last change to the AGOOD set level, and the other benches do not depend on it.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 85 C, 1.62 V, low passives
     - ss, -20 C, 1.62 V, low passives
     - ff, 85 C, 1.98 V, high passives
     - Limit
   * - negres rneg_ohm
     - 833
     - 823
     - 561
     - at least 300
   * - steady swing_mv
     - 382
     - 299
     - 325
     - 200 to 500
   * - steady xo_margin_mv
     - 94
     - 538
     - 236
     - at least 50
   * - steady duty_pct
     - 48.9
     - 48.5
     - 48.5
     - 45 to 55
   * - steady agood_ok
     - 1
     - 1
     - 1
     - 1
   * - bias_start start_us
     - 0.91
     - 1.63
     - 0.59
     - at most 20
   * - jitter jitter_ps (estimate from .noise)
     - 7.8
     - 8.9
     - 9.2
     - at most 10
   * - squarer_start settle_us
     - 11.0
     - 9.8
     - 17.5
     - at most 20

No block stopped working at a crossing, so no crossing was added as a row. The squarer's settling at fast, hot and high passives (17.5 us) and its jitter there (9.2 ps) are the closest to their limits. The whole-circuit start-up was not run at the crossings.
