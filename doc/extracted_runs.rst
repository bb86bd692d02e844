Start-up and crystal range of the drawn core
============================================

These figures come from ``make records`` on this machine, outside CI, on commit 21de362: ``signoff sim`` runs of the drawn core's extracted netlist (Magic, capacitance only, parallel fingers merged by ``make pex``) with the schematics of the bias and the squarer and their wire-load estimates. ``benches/records.toml`` includes ``signoff/xo16m.toml`` and adds one row, the start-up over mismatch samples at ss_cold. The start-up at the five corners below is that of the whole sign-off run named in the README, on commit 6d0daf6, whose circuit is the same.

Start-up at the five corners
----------------------------

``startup`` with the scaled crystal (Rm 60 ohm) from a 1 uV swing, beside the static AGOOD level and the swing at READY with the real crystal from the model bench of the same run. On the scaled crystal AGOOD reads 15 to 20 points above its static level, because the detector's and the comparator's filters lag an envelope that grows in about 1 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Final swing (mV)
     - AGOOD rise, scaled (% of final swing)
     - AGOOD set level, static (%)
     - Swing at READY, real crystal (%)
     - Clock-ready, scaled (us)
     - Least drain margin, growth (mV)
     - Drain margin, end (mV)
   * - tt
     - 347.4
     - 89.8
     - 71.7
     - 88.0
     - 73.2
     - -83.1
     - 463
   * - ss_hot
     - 366.9
     - 90.8
     - 73.0
     - 85.5
     - 79.0
     - -85.6
     - 368
   * - ss_cold
     - 280.1
     - 93.0
     - 78.2
     - 88.2
     - 82.3
     - 143.7
     - 734
   * - ff_cold
     - 322.1
     - 89.9
     - 70.9
     - 91.2
     - 70.0
     - -78.8
     - 557
   * - ff_hot
     - 423.2
     - 86.9
     - 67.1
     - 89.2
     - 69.5
     - -209.5
     - 156

Mismatch at ss_cold
-------------------

``startup`` at ss_cold over 8 mismatch samples (seed 1), with the scaled crystal (Rm 60 ohm) from a 1 uV swing. AGOOD rose exactly once in every sample, and no CLK edge came before READY. The AGOOD rise is printed without a window, because the detector's and the comparator's filters lag the scaled envelope. The static level at ss_cold, from the model bench without mismatch, is 78.2% of the final swing.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Final swing (mV)
     - 271.2
     - 271.7
     - 283.0
     - 291.4
     - 266.8
     - 285.9
     - 287.0
     - 281.1
   * - AGOOD rise (% of final swing)
     - 91.4
     - 97.1
     - 92.9
     - 92.9
     - 92.0
     - 92.6
     - 92.7
     - 95.3
   * - Clock-ready (us)
     - 81.5
     - 83.9
     - 82.4
     - 81.7
     - 82.4
     - 81.8
     - 81.6
     - 83.2

Without mismatch the same run gives a final swing of 280.1 mV and READY at 82.3 us. Clock-ready lies from 81.5 to 83.9 us, against the 100 us row. The final swing moves by up to 13.3 mV under mismatch, which is more than the margin between the set level and the swing of a 120 ohm crystal at ss_cold (about 20 mV without mismatch), so a lossy crystal at the slow, cold corner can leave AGOOD low in part of the population. No run here covers that case.

Motional resistance
-------------------

``steady`` with the motional resistance raised above the specification's 60 ohm, at the two slow corners. AGOOD held means that AGOOD rose once and stayed high (``agood_ok``).

.. list-table::
   :header-rows: 1

   * - Rm (ohm)
     - Corner
     - Swing (mV)
     - Supply current (uA)
     - Duty cycle (%)
     - AGOOD held
   * - 120
     - ss_cold
     - 239.1
     - 135.7
     - 48.2
     - yes
   * - 160
     - ss_cold
     - 214.6
     - 159.6
     - 47.1
     - no
   * - 180
     - ss_cold
     - 202.8
     - 169.7
     - 46.7
     - no
   * - 200
     - ss_cold
     - 191.4
     - 178.7
     - 46.6
     - no
   * - 250
     - ss_cold
     - 164.3
     - 197.0
     - 46.6
     - no
   * - 120
     - ss_hot
     - 315.2
     - 186.5
     - 47.9
     - yes
   * - 160
     - ss_hot
     - 284.4
     - 218.7
     - 46.7
     - yes
   * - 180
     - ss_hot
     - 269.9
     - 232.8
     - 46.3
     - no
   * - 200
     - ss_hot
     - 255.8
     - 244.7
     - 46.0
     - no
   * - 250
     - ss_hot
     - 222.8
     - 270.1
     - 45.9
     - no

The swing holds the specification's 200 mV up to 180 ohm at ss_cold, but AGOOD, whose level was raised so that READY comes near the final swing with the real crystal, holds only up to 120 ohm there. The supported crystal is therefore one of at most 120 ohm, twice the specification's. At 180 ohm the earlier circuit, with AGOOD at 48 to 59% of the swing, held AGOOD at both corners.
