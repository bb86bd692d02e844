Start-up and crystal range of the drawn core
============================================

These figures come from ``signoff sim`` runs on this machine, outside CI, of the drawn core's extracted netlist (Magic, capacitance only, parallel fingers merged by ``make pex``) with the schematics of the bias and the squarer as committed in cee82e9. The scratch configurations included ``signoff/xo16m.limits.toml`` and the benches of ``signoff/xo16m.toml``, with one extra row each.

Start-up at the five corners
----------------------------

``startup`` with the scaled crystal (Rm 60 ohm) from a 1 uV swing. The AGOOD rise is the swing two periods before AGOOD crosses half the supply, over the final swing. The window that the bench accepts is 75 to 95%.

.. list-table::
   :header-rows: 1

   * - Corner
     - AGOOD rise (% of final swing)
     - Clock-ready (us)
     - Least drain margin, growth (mV)
     - Drain margin, end (mV)
   * - tt
     - 85.3
     - 72.7
     - -89.8
     - 450
   * - ss_hot
     - 84.8
     - 77.7
     - -90.1
     - 356
   * - ss_cold
     - 91.1
     - 80.5
     - 143.7
     - 724
   * - ff_cold
     - 86.6
     - 69.4
     - -85.8
     - 543
   * - ff_hot
     - 79.4
     - 69.0
     - -214.3
     - 139

AGOOD rises 4.4 points inside the window at ff_hot and 3.9 points at ss_cold, its two ends.

Mismatch at ss_cold
-------------------

``startup`` at ss_cold over 8 mismatch samples (seed 1). AGOOD rose exactly once in every sample.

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
   * - AGOOD rise (%)
     - 91.9
     - 92.0
     - 89.8
     - 90.6
     - 92.5
     - 90.3
     - 91.8
     - 90.7
   * - Clock-ready (us)
     - 80.6
     - 80.7
     - 80.1
     - 80.3
     - 81.2
     - 80.0
     - 80.3
     - 80.5

The samples lie from 89.8 to 92.5%, which is 2.5 points below the window's upper end at worst.

Motional resistance
-------------------

``steady`` with the motional resistance raised above the specification's 60 ohm. The swing is least at ss_cold.

.. list-table::
   :header-rows: 1

   * - Rm (ohm)
     - Corner
     - Swing (mV)
     - Supply current (uA)
     - AGOOD held
   * - 160
     - ss_cold
     - 216.6
     - 167.2
     - yes
   * - 180
     - ss_cold
     - 204.9
     - 177.4
     - yes
   * - 180
     - ss_hot
     - 270.8
     - 235.9
     - yes
   * - 200
     - ss_cold
     - 193.5
     - 186.5
     - yes
   * - 250
     - ss_cold
     - 166.5
     - 205.4
     - no

The swing holds the specification's 200 mV up to a motional resistance of 180 ohm, three times the specification's crystal. With 180 ohm the duty cycle of this squarer fell to 44.7% at ss_hot, so the supported crystal is the one that keeps the squarer's duty too.
