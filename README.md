# xo16m

xo16m is a 16 MHz Pierce crystal oscillator with Vittoz amplitude regulation for SKY130, the reference clock of a wearable medical SoC that feeds a biopotential ADC and a BLE radio. A single NMOS transconductor drives the crystal from a PMOS current source. At power-up the source carries a large start-up current, so the crystal sees about 500 ohm or more of negative resistance at every corner. A peak detector on XI then steals bias from the source until the crystal's loss is just replaced, which holds the swing near 300 mV whatever the corner or supply. A squarer turns XO into a clock, and a qualifier releases that clock 1024 cycles after the regulator reports a good amplitude.

It runs from one supply of 1.62 to 1.98 V on 1.8 V devices, from -20 to 85 C.

```
                          VDD
                           |
  EN ---------+-----> beta_multiplier --------------- IBSQ ---------+
              |         |        |                                  |
              |        IREF    BGOOD ----------------------------+  |
              |         v                                        |  v
              +---> xo_core = pierce_core + vittoz_regulator     | squarer --> CLKSQ (100 fF)
                        |  XI          XO |    AGOOD             |  ^            |
                       C1 ---[crystal]--- C2 ---+------ XO ------|--+            |
                       VSS               VSS    |                v               v
                                                +---------> clkready <-----------+
                                                              |     |
                                                             CLK  READY
```

C1 and C2 are 16 pF each of `cap_mim_m3_1`, outside `xo_core`, which is the cell that will be drawn.

## Blocks

| Block | File | Function |
|---|---|---|
| pierce_core | spice/pierce_core.spice | NMOS transconductor (W 100 um, L 0.5 um) with a PMOS source of 100 fingers, a gate bias resistor fed from a low-current regular-threshold follower of XO, so that the drain stays saturated at the conduction peak, and 1 pF of MIM across XI and XO, which keeps the gate-bias loop stable with no crystal |
| vittoz_regulator | spice/vittoz_regulator.spice | Mirrors IREF into the start-up bias (27 fingers, less a detector rest current of 10), detects the XI amplitude with a PMOS through an attenuator of unit MIMs (4 to XI, 6 to VDD), steals bias from the core source as the amplitude grows, and raises AGOOD when a copy of 11/8 of the detector passes 21 mirror fingers (22 with the hysteresis sink). The decision is made where their common node crosses VR, by a small NMOS pair against VR and a PMOS gain stage, ahead of a Schmitt trigger whose feedback moves only its falling trip |
| xo_core | spice/xo_core.spice, layout/xo_core.tcl | pierce_core and vittoz_regulator, drawn in Magic |
| beta_multiplier | spice/beta_multiplier.spice | Constant-gm reference (K = 4, L = 2 um, res_high_po) at 1.25 uA with a static start-up branch, EN, IREF of about 5 uA and IBSQ of about 1.25 uA from four mirror units and one, and BGOOD through a Schmitt trigger, high only with EN high, the reference current established and the supply above about 1.05 to 1.24 V |
| squarer | spice/squarer.spice, tools/gen_squarer.py | 4 pF coupling from XO, a first inverter whose six saturated head units set its current at three times IBSQ, with stronger tails in triode and low-threshold NMOS inputs, about 10 pF of MOS capacitance on each source node and 500 kohm from its output to its input, its input biased through 250 kohm from a replica of half of itself, a second inverter of three head units without tails and with long PMOS inputs, and a buffer into 100 fF. BGOOD low drives every node, so CLKSQ rests low |
| xo16m | spice/xo16m.spice | The top: xo_core, C1, C2, beta_multiplier and squarer |
| clkready | rtl/clkready.sv | Reset synchroniser on BGOOD, AGOOD synchroniser, 1024-cycle count restarted by any drop of AGOOD, latch clock gate cleared by BGOOD, sticky READY |
| xo16m_model | model/xo16m_model.sv | Real-number model of the start-up envelope, the amplitude, the supply current and the clock, with clkready inside, for Icarus |

The netlists are written by hand, with the reason for each size beside its device, except the squarer's, which `tools/gen_squarer.py` types out from its unit devices and counts (edit the script and run it from the project's root). The drawn core has no wire-load estimates, because it is simulated from its extracted layout.

## Ports

| Pin | Direction | Description |
|---|---|---|
| XI, XO | analog | Crystal terminals (transconductor gate and drain) |
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| EN | input | Enable, active high. Low turns every bias off, clamps CLKSQ low and holds the qualifier in reset |
| CLKSQ | output | Squarer output, ungated, 100 fF |
| AGOOD | output | Amplitude good, valid once EN has risen with the supply up. With EN tied high it is also high, without oscillation, during a supply ramp and for a short time after it, and on slow ramps after BGOOD rises while the supply is below its range |
| BGOOD | output | Bias good, the qualifier's asynchronous reset |
| CLK | output | Qualified clock, low until READY |
| READY | output | Set after 1024 CLKSQ cycles with AGOOD high, cleared only by BGOOD low |

## Results

Worst is the worst over the five corners (tt; ss_hot and ss_cold at 1.62 V with high passives; ff_cold and ff_hot at 1.98 V with low passives), or over 16 mismatch samples at tt where the row says so. The source says what was simulated: the extracted core (the drawn core from Magic's extraction, with the bias and the squarer as schematics with their wire-load estimates), the schematics of the bias and the squarer alone, the behavioural model, or the qualifier's RTL and routed netlist. Signoff's own table calls every transistor row "on the schematic". The netlist of each whole-circuit run (its cells.spice, headed "xo_core, extracted by the project") is the extracted core.

<!-- results: generated by tools/datasheet.py (make datasheet) from a whole sign-off run -->

The figures are those of one run of `.ci/run` (`make test`) on a clean clone of commit 130b551 with an empty HOME on this machine, which ended in SIGNOFF PASS for xo16m and for xo_core in 37.4 minutes.

| Row | Limit | Worst or range | Where | Source | Status |
|---|---|---|---|---|---|
| Negative resistance at 16 MHz, start-up bias | at least 300 ohm | 482.2 ohm | ss_cold | extracted core | met |
| Peak swing at XI, untrimmed | at least 200, at most 500 mV | 271.4 to 411.3 mV | ss_cold, ff_hot | extracted core | met |
| Peak swing at XI, mismatch samples (16 samples) | at least 200, at most 500 mV | 327.9 to 354.8 mV | tt sample 3, tt sample 11 | extracted core | met |
| Steady-state supply current at 1.8 V and 27 C | at most 250 uA | 122.9 uA | ss_hot temp=27 vdd=1.8 | extracted core | met |
| Clock duty cycle into 100 fF, untrimmed | at least 45, at most 55 % | 47.08 to 50.1 % | ss_cold, ss_hot | extracted core | met |
| Clock duty cycle, mismatch samples (16 samples) | at least 45, at most 55 % | 48.49 to 49.16 % | tt sample 16, tt sample 11 | extracted core | met |
| Clock 20-80% rise into 100 fF | at most 1 ns | 0.3239 ns | ss_cold | extracted core | met |
| Clock 80-20% fall into 100 fF | at most 1 ns | 0.2801 ns | ss_hot | extracted core | met |
| Amplitude loop stability, envelope ripple in steady state | at most 2 % | 0.03075 % | ff_hot | extracted core | met |
| Added squarer jitter at typical swing, estimate from .noise | at most 10 ps | 4.66 ps | ss_hot | squarer schematic at the swing of the extracted core, estimate from .noise | met |
| Beta-multiplier start-up after the supply ramp | at most 20 us | 4.078 us | ss_cold | schematic | met |
| Squarer self-bias settling after power-up | at most 20 us | 15.32 us | ss_cold | schematic | met |
| Clock-ready from a 1 uV swing, scaled crystal, typical | at most 100 us | 75.67 us | tt | extracted core | met |
| Clock-ready from a 1 uV swing, scaled crystal | at most 100 us | 86.82 us | ss_cold | extracted core | met |
| Clock-ready from a 1 uV swing, real crystal (model) | at most 4 ms | 1.196 ms | ss_cold | model | met |
| Model against transistors, steady-state swing | at most 10 % | 0.3831 % | ff_cold | model | met |
| Qualifier self-checking bench around the model | at most 0 | 0 | tt | RTL in Icarus | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | tt | RTL in Icarus | met |
| Qualifier setup slack, slow corner, 5% derate | at least 0 ns | 29.42 ns | tt | routed netlist | met |
| Qualifier hold slack, slow corner, 5% derate | at least 0 ns | 0.205 ns | tt | routed netlist | met |
| Qualifier setup slack, fast corner, 5% derate | at least 0 ns | 30.83 ns | tt | routed netlist | met |
| Qualifier hold slack, fast corner, 5% derate | at least 0 ns | 0.124 ns | tt | routed netlist | met |
| Qualifier detailed-route violations | at most 0 | 0 | tt | routed netlist | met |
| Steady-state supply current, fast and cold at 1.8 V | at most 80 uA | 102.9 uA | ff_cold vdd=1.8 | extracted core | missed (stretch) |
| Swing at 1.62 V and 1.98 V against 1.8 V | at most 15 % | 1.154 % | ss_cold | extracted core | met |
| Amplitude-good rises once from below its release level and stays high | at least 1 | 1 | tt | extracted core | met |
| Amplitude-good rises and stays high, mismatch samples (16 samples) | at least 1 | 1 | tt sample 1 | extracted core | met |
| Peak swing at XI with a crystal of twice the motional resistance | at least 200, at most 500 mV | 233.5 to 375.8 mV | ss_cold rm=120, ff_hot rm=120 | extracted core | met |
| Amplitude-good rises and stays high with a crystal of twice the motional resistance | at least 1 | 1 | tt rm=120 | extracted core | met |
| Amplitude-good rises and stays high with a crystal of twice the motional resistance, mismatch samples (16 samples) | at least 1 | 1 | ss_cold rm=120 sample 1 | extracted core | met |
| With no crystal, amplitude-good stays low with EN rising after the supply (peak in percent of the supply) | at most 10 % | 0.1818 % | ss_hot | extracted core | met |
| With no crystal, amplitude-good stays low with EN rising after the supply, mismatch samples (16 samples) | at most 10 % | 0.1312 % | tt sample 12 | extracted core | met |
| With no crystal, the qualified clock stays low (peak in percent of the supply) | at most 10 % | 0 % | tt | extracted core | met |
| With no crystal, the qualified clock stays low, mismatch samples (16 samples) | at most 10 % | 0 % | tt sample 1 | extracted core | met |
| With the crystal's pins open (no C0), amplitude-good stays low with EN rising after the supply (peak in percent of the supply) | at most 10 % | 0.1818 % | ss_hot c0=0 | extracted core | met |
| With the crystal's pins open (no C0), the qualified clock stays low (peak in percent of the supply) | at most 10 % | 0 % | tt c0=0 | extracted core | met |
| Clock duty cycle into 100 fF, squarer fed a sine of 200 mV peak at XO | at least 45, at most 55 % | 46.8 to 49.63 % | ff_cold, ss_hot | schematic | met |
| Clock duty cycle into 100 fF, squarer fed a sine of 500 mV peak at XO | at least 45, at most 55 % | 48.85 to 51.31 % | ss_cold, ss_hot | schematic | met |
| Squarer's running current into 100 fF, within a band whose top is twice its bottom, since IBSQ sets it | at least 7.7, at most 15.4 uA | 8.23 to 14.44 uA | ss_cold, ff_hot | extracted core | met |
| Squarer's current with no swing over the lesser of its currents at 200 and 500 mV | at most 1.25 | 0.8652 | ff_hot | schematic | met |
| Least drain voltage of the transconductor above its saturation voltage | at least 50 mV | 178.4 mV | ff_hot | extracted core | met |
| Amplitude-good rises exactly once during start-up with EN rising after the supply | at least 1, at most 1 | 1 to 1 | tt | extracted core | met |
| Clock-ready after a supply ramp with the enable tied high | at most 100 us | 84.48 us | ss_cold | extracted core | met |
| No qualified clock edge before ready on a supply ramp | at most 0 | 0 | tt | extracted core | met |
| Enable falling in steady state at four phases of the clock, CLKSQ peak from 2 us to 20 us after the fall (worst phase, percent of the supply) | at most 10 % | 0.0002118 % | ss_cold | extracted core | met |
| Enable falling in steady state at four phases of the clock, amplitude-good peak from 2 us to 20 us after the fall (worst phase, percent of the supply) | at most 10 % | 0.003794 % | ff_hot | extracted core | met |
| Supply current 20 us after the enable falls in steady state, worst of four phases of the clock | at most 1 uA | 0.2904 uA | ff_hot | extracted core | met |
| Phase margin of the gate-bias loop at start-up bias with no crystal (C0 = 0, pins open) | at least 45 deg | 58.6 deg | ff_cold | extracted core | met |
| Phase margin of the gate-bias loop at start-up bias with the crystal's C0 of 2 pF | at least 45 deg | 79.52 deg | ss_cold | extracted core | met |
| Swing at clock-ready with the real crystal, in percent of the final swing (model) | at least 85 % | 85.58 % | ss_cold | model | met |
| Model's start-up negative resistance against the transistors', in percent of the transistors' | at most 10 % | 8.367 % | ss_cold | model | met |
| Amplitude-good set level in percent of the final swing, from the quasi-static runs | at least 70, at most 95 % | 71.07 to 73.19 % | ff_hot, ss_hot | model | met |
| IREF in percent of its final value when BGOOD first passes half the supply, worse of a 1 us and a 1 ms supply ramp | at least 50 % | 57.07 % | ff_cold | schematic | met |
| Time that BGOOD stays low with VDD above 1 V, worse of a 1 us and a 1 ms supply ramp | at least 1 us | 2.666 us | ff_hot | schematic | met |

<!-- end of results -->

That run took 37.4 minutes on 8 cores, alone on the machine, of which the spec check took 31.5 and the faults 5.1. Only the stretch row of the supply current at ff_cold and 1.8 V stands in `signoff/pending`, with its figure and attempts, and the table prints it as missed. The four planted faults (the beta-multiplier's start-up gate, the layout's bias-diode drain, the model's XO wire load and the logic's latch polarity) are each run by the sign-off. The crossings in `doc/crossings.rst` were run on the same circuit and name their commit. The mismatch samples and the crystal range in `doc/extracted_runs.rst` were made on an earlier circuit and name its commit. The datasheet is `doc/datasheet.rst`.

The start-up plot below is `make startup` as typed on the same clone after that run, drawn by `tools/plot_startup.py`. The datasheet's plots are drawn from the CI run and from sweeps of `steady` on that clone.

![Start-up at tt](doc/startup.png)

## Layout

![Drawn core](doc/layout.png)

`layout/xo_core.tcl` draws `xo_core` with Magic's SKY130 device generators, each device in a cell of its own, and wires them by coordinates. It is 142.5 by 88.3 um. The Pierce part is on the left: the transconductor in a substrate ring, and the PMOS source as three rows of two-finger cells in an n-well ring, with the regulator's bias diode as one finger at the centre of the array and dummies at the row ends. The 1 pF capacitor across XI and XO sits above the source array, with its bottom plate on the XO trunk along the left edge. The regulator is on the right. Its detector, replica and AGOOD copy share one common-centroid PMOS array with dummies in an n-well ring, its IREF mirrors (reference, Ib, rest current, set level and hysteresis) share one common-centroid NMOS array in a substrate ring, and the attenuator's Cc and Ca are 10 um unit MIMs of one array with dummy columns at its ends. The AGOOD comparator's pair, its mirror load and its gain stage stand in columns to the right of the trigger. The finger patterns are lists in the script. XI and XO leave the core at its bottom edge, with a VSS track between them. The picture is drawn from the built GDS by `tools/plot_layout.py`.

`signoff/xo_core.toml` judges the drawn core alone: DRC in KLayout and Magic, LVS against `spice/xo_core.spice`, capacitance extraction, and one row, the negative resistance at 16 MHz of the extracted core with C1, C2 and the beta-multiplier's schematic, at least 300 ohm at the five corners. The rows of `signoff/xo16m.toml` simulate the drawn core. `make pex` extracts it with Magic (capacitance only) and writes Magic's netlist again with each group of parallel fingers (one size, one gate, one pair of nets) as one multi-finger device, the form of the schematic, leaving out the dummies whose terminals are all on one net (`tools/merge_fingers.py`). Signoff matches that netlist against the schematic before it simulates it. Finger by finger, a whole-circuit transient ran about five times slower and the whole run would not fit CI's time, and the merged netlist gives the same swing and current to 0.01% (steady at tt). The bias and the squarer are simulated from their schematics, with their wire-load estimates. The planted layout fault `pd_drain_on_xo` moves the bias diode's drain via onto the source array's drain bus, which LVS must refuse.

## Model

`model/xo16m_model.sv` is a real-number model of the whole circuit for Icarus, with the real crystal (Rm 60 ohm, Cm 5 fF, Lm 19.8 mH, C0 2 pF). Each half cycle it moves the crystal's envelope by exp((Rneg - Rm) t / 2Lm). Rneg is the Pierce negative resistance of the pin loads and the core's large-signal transconductance, an EKV small-signal gm that falls with the amplitude, at the bias that the regulator sets from the amplitude through a first-order lag. AGOOD rises and falls at fixed fractions of the model's own equilibrium swing, CLKSQ toggles once the swing passes the squarer's threshold, and the qualifier's RTL gives CLK and READY. The supply current is the core's bias plus the other blocks' currents at the equilibrium.

The parameters come from the command bench `model` at the corner that it is given (`model/fit_model.py`). It drives the crystal's place with a slowly ramped 16 MHz current in xo16m, at three values of IREF, and reads each cycle's fundamental current and bias of the core, the regulator's bias, the pin loads, the comparator current behind AGOOD with the trigger held in each state, and the squarer's first full-swing cycle. It also runs the start-up negative resistance, the bias delay after EN and, for the comparison only, the transistors' steady state. It prints `ready_ms`, from a 1 uV swing with the real crystal, and `swing_err_pct`, the model's equilibrium swing against the transistors' steady swing at that corner. The planted fault `fault_model` types the XO wire-load estimate as 150 pF instead of 150 fF, which the model's READY must miss.

AGOOD's level is judged in the model bench's quasi-static runs, with the comparator node held at VR's level, where the comparator decides, and the trigger forced to each state, where the detector's and the comparator's filters do not lag. It is printed as `agood_set_pct`, the set level in percent of the transistors' steady swing at that corner. The scaled-crystal `startup` reads higher (`agood_at_pct`), because there the envelope grows in about 1 us. The model bench also prints `ready_swing_pct`, the swing at READY with the real crystal in percent of the final swing, and `rneg_err_pct`, the model's start-up negative resistance against the transistors'.

## Qualifier

`rtl/clkready.sv` is checked in Icarus by two benches (`tb/logic.sh`). `tb/clkready_reset.sv` holds CLKSQ at 0, at 1 and at X, with AGOOD at each level, through and after reset, and counts the outputs that are ever unknown (`unknown_outputs`). `tb/clkready_tb.sv` runs the qualifier inside the model and counts its failures: a normal start, BGOOD falling with CLK high and low, AGOOD falling in mid-count, EN toggling, runts on CLKSQ, and CLKSQ stopped low and high. A second qualifier in the same bench wakes with every flop and the gate's latch set, as silicon may, and a clock of its own running while BGOOD is low; BGOOD's low level must clear READY, the count and the gate before any CLK edge, and READY must then come on exactly the 1028th CLKSQ edge after BGOOD rises. At every CLK edge it checks that the edge is one of CLKSQ's, that READY is high, and that READY rose on exactly the 1026th qualified edge (two synchroniser edges and the count). The planted fault `fault_logic` makes the gate's latch transparent while CLKSQ is high instead of low, which must fail this bench.

`flow/run.sh` runs the kit's OpenROAD flow (`$FLOW_HOME`) on clkready for sky130hd with `flow/config.mk` and `flow/clkready.sdc`, a 62.5 ns clock on CLKSQ and a 5% derate, and times the routed design at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries. The kit has no fast library above 1.95 V, so the top of the supply range is timed at 1.95 V. AGOOD and BGOOD are false paths, since each enters through its own synchroniser.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), besides ngspice 45 with its `d_cosim` Icarus bridge, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. `.ci/run` stops with a message when one of them is missing. `make test` runs the project's own tests and then `signoff run` on each configuration in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each row with its reason, and `make test` prints that list.

## Use

The main job, a whole-circuit start-up at the typical corner with the qualifier, which writes `doc/startup.png`:

    make startup

The tests, which set up their Python environment on a fresh machine and end with the sign-off verdict:

    make test

On the clean clone of 130b551, after its CI run, `make layout lvs pex`, `make datasheet`, `make startup` and `make model` were each run as typed and ended with status 0. `make sim CORNER=ss TEMP=-20 VDD=1.62` runs in every CI run on a fresh copy of the project (`tests/test_make_sim.py`), with `BENCHES=negres`. On the same clone it was also run as typed, with its default benches, and ended with status 0 after 3.4 minutes.

Other targets: `make sim CORNER=ss TEMP=-20 VDD=1.62` runs the block benches at that process and condition. `make layout` draws the core into build/layout/xo_core.gds and its LEF, `make lvs` runs the sign-off LVS of the drawn core and `make pex` writes Magic's extracted netlist to build/extracted/xo_core.spice and the merged one that the whole-circuit rows simulate to build/layout/xo_core_extracted.spice. `make model` runs the model bench at tt into build/model, `make logic` the qualifier's reset test and self-checking bench in Icarus, and `make flow` the OpenROAD flow of the qualifier. `make datasheet` writes doc/datasheet.rst and its curves from a whole sign-off run (made first when build/signoff holds none) and from sweeps of `steady` over supply and temperature.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| negres | xo16m, motional arm removed, C0 kept, AC current between XI and XO | rneg_ohm, the operating point |
| steady | xo16m with the scaled crystal (Rm 60 ohm, or 120 ohm for the lossy rows), started below the AGOOD release level, 20 us | swing_mv, idd_ua, the current of the transconductor (idd_core_ua), of the rest of the core cell (idd_regulator_ua), of the bias and of the squarer, duty_pct, rise_ns, fall_ns, ripple_pct, xo_margin_mv at the end and xo_margin_growth_mv over the run, agood_ok |
| no_crystal | xo16m and clkready, motional arm removed, C0 kept (or 0, pins open, for the open-pin rows), EN rising, 30 us | agood_peak_pct and clk_peak_pct, the largest excursion in percent of the supply, printed only with BGOOD high at the end, and idd_ua and idd_squarer_ua, the supply current and the squarer's share from 25 to 30 us |
| off | four copies of xo16m with the scaled crystal, started near their steady swing, EN falling at 0, 1/4, 1/2 and 3/4 of a CLKSQ period after 6 us | clksq_max_pct and agood_max_pct, the peaks from 2 to 20 us after the fall in percent of the supply, and idd_off_ua 20 us after it, each the worst of the four phases |
| gate_loop | command bench: xo16m with no crystal at start-up bias, the gate-bias loop broken at the follower's gate by a large inductor and capacitor, AC loop gain, with C0 = 0 and with C0 = 2 pF | pm_c0_0_deg, pm_c0_2p_deg, their unity-gain frequencies and DC gains, and pm_deg, the lesser margin |
| negres_core | extracted xo_core with C1, C2, C0 and the beta-multiplier's schematic (signoff/xo_core.toml) | rneg_ohm |
| jitter | xo16m with the scaled crystal for 10 us, then the squarer and beta_multiplier fed at the real crystal's frequency and at the lower of 300 mV and the regulated swing, through the XO node's impedance | fxo_mhz, swing_mv, jitter_ps (an estimate from .noise with the bias's noise in it) |
| bias_start | beta_multiplier with the core's devices on IREF and the squarer on IBSQ, supply ramps of 1 us and 1 ms | start_us, iref_ua, ibsq_ua, bgood_iref_pct (IREF in percent of its final value when BGOOD first passes half the supply) and bgood_low_us (how long BGOOD stays low with VDD above 1 V), each the worse of the two ramps |
| squarer_start | squarer and beta_multiplier from power-up | settle_us, duty_pct, rise_ns, fall_ns |
| squarer_swing | squarer and beta_multiplier fed a sine of 200 and of 500 mV peak at XO, and a copy fed none | duty_200_pct, duty_500_pct, their edges and currents, idd_noswing_ua and noswing_ratio (the no-swing current over the lesser running current) |
| startup | xo16m and clkready (Icarus through d_cosim), scaled crystal at 1 uV, EN rising, run until 4 us after READY (120 us at most) | ready_us, agood_edges, agood_at_pct (printed only, high on the scaled crystal), overshoot_pct, xo_margin_mv, xo_margin_growth_mv |
| power_ramp | as startup, with EN tied to VDD and a 20 us supply ramp (140 us at most) | ready_us, clk_edges_before_ready |
| supply | as steady, 12 us at 1.62, 1.8 and 1.98 V, each swing settled to 1% | deviation_pct |
| model | command bench: quasi-static runs of xo16m, the fit, the model with the real crystal in Icarus, and steady for the comparison | ready_ms, swing_err_pct, agood_set_pct, ready_swing_pct, rneg_err_pct, and the fitted parameters |
| logic | command bench: tb/clkready_reset.sv and tb/clkready_tb.sv in Icarus | unknown_outputs, failures |
| flow | command bench: the kit's OpenROAD flow on clkready for sky130hd, slow and fast corners, 5% derate | setup and hold slack at both corners, route_violations |

The scaled crystal divides Lm by 100 and multiplies Cm by 100, which keeps the series frequency, Rm and the amplitude equilibrium but makes the envelope 100 times faster. Its inductor carries its initial current from a bench source that holds it through the operating point and lets go with a 1 ns edge. The drain margin and the transconductor's current are read from a copy of the transconductor in the bench, driven by v(XI) and v(XO), because the extracted core's devices are renumbered. The figures of `steady`, `startup`, `power_ramp` and `supply` are computed from the waveforms by `benches/wave.py`, which has its own tests in `tests/`.
