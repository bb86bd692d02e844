Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working cases through it by hand. A second reading of the plan and the specification added the cases R2-1 to R2-3, a review of the first whole circuit the cases R3-1 to R3-8, a review of the signed-off circuit the cases R4-1 to R4-7, and a review of the repaired circuit the cases R6-1 to R6-7. Each finding below that held is closed by a fix in the circuit, the logic or a bench, and by the run that shows it. Findings still open stand in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A gate bias resistor from XO to XI forces equal DC levels, and the gate's DC level falls by about 0.26 V as the swing grows, so the drain leaves saturation at the conduction peak and the swing is set by clipping.
     - Serious
     - The bias resistor is fed from a low-current source follower of XO, which holds DC(XO) about one Vgs above DC(XI). The follower was first an nfet_01v8_lvt 0.45 V above XI. It is now a regular-threshold nfet_01v8 in weak inversion, about 0.55 V above XI, so that the drain keeps its margin at the larger swing of the fast corners.
     - ``steady`` prints ``xo_margin_mv`` at every corner, held to at least 50 mV by the project row ``xo_margin``.
   * - DR-2
     - A 20 uA steady core current cannot hold any allowed swing, because the crystal takes 12 to 15 uW at 300 mV.
     - Serious
     - The core is budgeted at about 55 uA typical. The regulator finds the current that the swing needs.
     - ``steady`` prints ``idd_core_ua`` beside ``idd_ua`` at every corner.
   * - DR-3
     - AGOOD taken from the ratio of steady to start-up current may never assert at hot corners or with a lossier crystal.
     - Serious
     - AGOOD compares the mean current of a copy of the peak detector, on the same gate node, with a mirrored reference current, through a Schmitt trigger with a switched hysteresis current.
     - ``startup`` prints ``agood_edges`` (project row, exactly 1) and ``agood_at_pct``, the swing at the AGOOD edge as a share of the final swing.
   * - DR-4
     - A detector filter or coupling time constant of microseconds acts late against the scaled crystal's envelope, so the swing overshoots and AGOOD can fall and restart the count.
     - Serious
     - The detector coupling is 46 ns (20 kohm against the attenuator's MIM units), and the bias diode node is held by 0.5 pF. The VBP low-pass, first 50 ns, is now 80 kohm into the source's gate, about 200 ns, which keeps the detector's ripple off the source and still lies well inside the scaled envelope's microsecond.
     - ``startup`` prints ``overshoot_pct`` and ``agood_edges``, and ``steady`` holds ``ripple_pct`` to 2%.
   * - DR-5
     - With a feedback resistor around the first squarer stage, its input DC level equals the mean of its output, so the duty cycle follows the trip point (36% at tt).
     - Serious
     - The first stage's input is biased through a large resistor from a replica of that stage with its input tied to its output, fed by the same IBSQ.
     - ``duty`` and ``duty_mismatch`` rows at every corner and over 16 samples.
   * - DR-6
     - The clock-gate latch has no reset, and the squarer output can freeze high or mid-rail when disabled, so CLK can stay high with READY low.
     - Serious
     - The latch of the clock gate is cleared by BGOOD, and BGOOD low clamps the squarer's first stage so that CLKSQ rests low. The clear is BGOOD itself and not the synchronised reset, because the synchroniser releases on a rising edge of CLKSQ and the latch's gate then switched while CLKSQ was high (a hold violation of 18.2 ns in the flow).
     - The reset test of the qualifier in Icarus (``logic_reset``), with CLKSQ held at 0, at 1 and at X during and after reset and every output checked for X, and the self-checking bench (``logic_bench``). ``startup`` shows CLKSQ and CLK low before EN.
   * - DR-7
     - With EN tied high or rising with the supply there is no reset, so READY can wake at 1 and pass start-up runts.
     - Serious
     - The beta-multiplier gives BGOOD, high only with EN high and its current established, through a Schmitt trigger, and BGOOD is the qualifier's asynchronous reset.
     - ``power_ramp``, a 20 us supply ramp with EN tied to VDD, held by the project rows ``power_ramp_ready`` and ``power_ramp_glitch``.
   * - DR-8
     - The clock-ready budget on the scaled crystal was shorter than the 1024-cycle count.
     - Minor
     - Budget of 85 us against the 100 us row. The gate bias RC is 2.7 us, and ``startup`` runs to 120 us.
     - ``main_tt`` and ``main``.
   * - DR-9
     - The drive level at 500 mV is 30 to 39 uW with the C0 share, not 20 uW.
     - Minor
     - The datasheet quotes the drive level at the largest swing of every corner against the crystal's rating.
     - The datasheet, generated from the tables of a whole sign-off run.
   * - DR-10
     - The temperature coefficient of res_high_po and the drift of n gm R lower the worst start-up gm by about 10%.
     - Minor
     - None needed. The worst negative resistance over corners is above 450 ohm.
     - ``negres`` at every corner.
   * - DR-11
     - DC(XO) falls by about 0.3 V near the end of growth and skews the duty cycle through the squarer's coupling for a few microseconds.
     - Minor
     - None needed. It costs only count time.
     - ``startup``.
   * - R2-1
     - A beta-multiplier that never starts passes ``bias_start``, because leakage already settles IREF to its own final value.
     - Serious
     - ``bias_start`` prints a start time only when, after each ramp, BGOOD is high and the final IREF lies within 10% of a copy of the circuit started from a forced operating point.
     - ``bias_start`` and the planted fault ``bm_startup_gate_to_source``.
   * - R2-2
     - An AGOOD that is stuck high or trips far too early passes every row, because ``ready_us`` only gets shorter.
     - Serious
     - ``startup`` gives no ``ready_us`` unless AGOOD starts low, rises, and at least 1024 CLKSQ cycles separate that rise from the first CLK edge. It first also required AGOOD to rise at 75 to 95% of the final XI swing. That window was removed when AGOOD's level came to be judged from the quasi-static runs (R4-1), because the scaled envelope reads high, and ``startup`` now prints the fraction (``agood_at_pct``) without judging it.
     - ``main_tt`` and ``main``, and the tests of the start-up measurement.
   * - R2-3
     - Mismatch can put the AGOOD threshold above the regulated swing at -20 C, so the count never starts while the swing is legal.
     - Serious
     - ``steady`` starts the envelope below the AGOOD release level and reports ``agood_ok``, which is 1 only when AGOOD rises once and stays high.
     - The project rows ``agood_steady`` at every corner and ``agood_steady_mismatch`` over 16 samples.
   * - R3-1
     - The AGOOD set level was a fixed 2.5 uA between the detector's rest current (up to 2.25 uA) and its regulated current (about 3 uA at ss_cold), so AGOOD rose at 94.4% of the swing at ss_cold and a crystal of twice the motional resistance could leave it low.
     - Serious
     - Ib is raised to 20 fingers and the detector's rest current lowered to 7, so the regulated detector current stands further above the rest current (27 and 10 since R6-2). The set level was 13 mirror fingers against a copy of 11/8 of the detector (15 since R4-1, 21 and compared at VR's level since R6-2), a fixed share of the Ib from which the regulated current is drawn, with 25% margin to the rest current. It does not follow the regulated current exactly, because every current of the regulator is a function of Ib and the detector current alone. Three attempts to follow it more closely are in the failure notes.
     - ``startup`` on the extracted core at the five corners (AGOOD at 79.4% at ff_hot to 91.1% at ss_cold) and at ss_cold over 8 mismatch samples (89.8 to 92.5%), run outside CI and listed in the start-up and crystal range notes (Start-up and crystal range of the drawn core). The project rows ``agood_lossy`` (twice Rm, every corner) and ``no_crystal_agood`` with ``no_crystal_clk`` (every corner and 16 samples).
   * - R3-2
     - The swing followed the crystal's loss, and fell below 200 mV at ss_cold with twice the motional resistance.
     - Serious
     - The larger start-up share of Ib makes the loop stiffer (a crystal of twice the motional resistance costs 8 to 14% of the swing, against 13 to 18% before), and the swing is centred higher. A stiffer loop made the amplitude and gate-bias loops ring, so the stiffness is limited. On the extracted core the swing holds 200 mV up to 180 ohm (204.9 mV at ss_cold) and falls to 193.5 mV at 200 ohm.
     - The project row ``swing_lossy`` (steady with Rm = 120 ohm at every corner, 200 to 500 mV). Outside CI, the sweep of Rm at ss_cold and ss_hot in the start-up and crystal range notes.
   * - R3-3
     - ``jitter`` and ``squarer_start`` used an ideal IBSQ and BGOOD, and ``bias_start`` loaded the bias with generic diodes.
     - Serious
     - ``jitter``, ``squarer_start`` and the new ``squarer_swing`` take IBSQ and BGOOD from the beta-multiplier's schematic, enabled through 1 kohm, and ``bias_start`` loads IREF with a copy of the regulator's mirror devices and IBSQ with the squarer. The jitter bench adds the bias's own noise (its resistor, reference pair and mirror) to the stage's, and prints no figure if the bias is not running. On the real bias the squarer's input settled in 21.1 us at ss_cold, so its bias resistor was halved (failure notes).
     - The rows ``jitter``, ``squarer_start`` and ``bias_start`` at every corner.
   * - R3-4
     - The duty cycle sits 1.1 to 1.7 points below 50% and moves with the XO waveform.
     - Serious
     - The plain second stage tripped at another level than the one about which the current-limited first stage swings its output, so the slewing edges of that output crossed it late on one side and early on the other (48.6 to 49.8% on a pure sine over the corners). The second stage now has the first stage's structure. A pure sine now gives 50.4 to 51.1%. On the oscillator the duty cycle is 49.8% at tt in ``steady``, so about 0.8 points move with the oscillator's own waveform, which a pure sine does not have. With a crystal of 120 ohm, for which the core carries more current, the duty cycle is 47.5 to 48.6% over the corners, and no row judges it.
     - The project rows ``duty_200`` and ``duty_500`` (``squarer_swing``, a sine of 200 and 500 mV peak at XO at every corner), and ``duty`` with ``duty_mismatch``.
   * - R3-5
     - The transconductor's drain leaves saturation during growth on the scaled crystal at the fast corners.
     - Moderate
     - ``steady`` and ``startup`` print ``xo_margin_growth_mv`` beside ``xo_margin_mv``. The margin during growth stays negative at tt, ss_hot, ff_cold and ff_hot (down to -214 mV at ff_hot in ``startup`` on the extracted core), for about 1 us, because the gate bias follows through Rbias C1 = 2.4 us while the scaled envelope grows in about 1 us. A shorter gate bias made the loops ring. With the real crystal the envelope is 100 times slower, which the model must show. At the end of every ``startup`` run on the extracted core the margin is at least 139 mV (ff_hot).
     - ``steady`` and ``startup`` print both figures. The end margin is held by the project row ``xo_margin``.
   * - R3-6
     - 56 uA of the 109 uA at tt are spent outside the core.
     - Minor
     - ``steady`` prints the current of the transconductor, the rest of the core cell, the bias and the squarer (``idd_core_ua``, ``idd_regulator_ua``, ``idd_bias_ua``, ``idd_squarer_ua``). The beta-multiplier's branches were cut to a quarter (1.25 uA in the reference pair, L = 2 um) and IBSQ to 2.5 uA, which took the bias from 20.8 to 10.5 uA at tt with IREF within 2% of its old value at every corner. Halving the squarer's trip-point current as well gave 10.56 ps of jitter at ss_cold, over the 10 ps row, so the squarer keeps its current (23.8 uA at tt). At tt the steady current is now 113.4 uA on the extracted core, of which 66.4 uA are the transconductor's.
     - ``steady`` at every corner. The stretch row ``idd_fast_cold`` stays missed (102.1 uA at ff_cold and 1.8 V) and stands in the pending list, because the transconductor alone draws up to 83.8 uA at ff_cold.
   * - R3-7
     - No bench measures what the behavioural model needs.
     - Serious for the model rows
     - The command bench ``model`` simulates the blocks through signoff's header and netlist at the corner that it is given. It forces a slowly ramped 16 MHz current through the crystal's place and reads, cycle by cycle, the core's fundamental current against amplitude and bias, the regulator's bias against amplitude (with IREF stepped up and down for the bias axis), the pin loads and the static AGOOD levels, then the small-signal negative resistance at start-up bias and the bias delay after EN. It fits the model's parameters, runs the model with the real crystal in Icarus, and runs the transistors' own steady state for the comparison. No parameter is taken from that steady swing.
     - The rows ``startup_model`` and ``model_agreement`` at every corner, and the planted fault ``fault_model``.
   * - R3-8
     - The squarer's repeated devices were typed out by a script that is not committed.
     - Minor
     - ``tools/gen_squarer.py`` writes ``spice/squarer.spice``, whose first line says so.
     - ``tests/test_generated.py`` writes the netlist again and compares it with the committed one.
   * - R4-1
     - AGOOD's level was judged on the scaled crystal, whose envelope grows in about 1 us while the detector's and the comparator's filters lag it. The quasi-static runs put the set level at 47.6 to 59.2% of the final swing, and the model READY at about 78% with the real crystal.
     - Serious
     - The threshold mirror is 15 fingers (3.75 uA, 4 uA with the hysteresis sink) against the copy of 11/8 of the detector, and the Schmitt trigger's feedback acts on its falling trip only, so that its rising trip sits just under mid-supply at every corner. The level is judged from the quasi-static runs with the comparator node held. It still spreads by about 11 points over the corners, because the copy and the threshold see the comparator node while the replica and the rest current see VR. With 16 fingers every corner lay inside the window (71.8 to 82.7%), but AGOOD then never rose with a 120 ohm crystal at ss_cold, so the set level stays at 67.1% at ff_hot, under the row, and the row stands in the pending list with its three attempts. READY comes at 85.5 to 91.2% of the final swing.
     - The project rows ``agood_static`` (``model.agood_set_pct``, 70 to 95%) and ``ready_swing`` (``model.ready_swing_pct``, at least 85%) at every corner, ``agood_lossy`` with 120 ohm, and ``no_crystal_agood``. In the whole sign-off run the set level is 67.1 (ff_hot) to 78.2% (ss_cold), READY comes at 85.5 to 91.2% of the final swing, and AGOOD holds with 120 ohm at every corner. ``startup`` keeps its AGOOD edge count and prints ``agood_at_pct`` without a window.
   * - R4-2
     - ``jitter`` drove XO at the scaled crystal's 16.39 MHz and at 300 mV at every corner, while the real crystal runs at 16.00 MHz and ss_cold regulates to about 281 mV, so the estimate read about 8% low there.
     - Serious
     - The bench first runs xo16m with its scaled crystal for 15 us and reads the regulated swing at XI and the frequency. From the pulling of the scaled crystal it finds C0 + CL and takes the real crystal's frequency, f0 sqrt(1 + Cm / (C0 + CL)), about 16.00 MHz, and it drives XO at the lower of 300 mV and that swing. It prints no figure if the swing has not settled to 1% or the XO drive misses by more than 2%. The old squarer gave 9.72 ps at ss_cold on this bench. The margin was won back in the squarer: the coupling capacitor is 4 pF (kT/C noise power halved, 0.4 pF more on XO) with 250 kohm, and the replica that biases the input is two fifths of the first stage (its flicker noise halved, about 5 uA more at ff_cold and 1.8 V).
     - The row ``jitter`` at every corner, with ``fxo_mhz`` and ``swing_mv`` printed beside ``jitter_ps``. In the CI run named in the README the estimate is 3.92 (ff_cold) to 4.66 ps (ss_hot), with ss_cold driven at its regulated 271 mV.
   * - R4-3
     - With EN low the squarer's second stage floated, so the off current depended on the clock's phase when EN fell (14 nA to 2.4 uA at tt, up to 121 uA at ff_hot).
     - Serious
     - With BGOOD low the replica, the first stage's output and the tail nodes are pulled low, the second stage's output is pulled high, and each head node follows its stage's output through the PMOS of the pair. The second stage has no tails, so that with no swing its output rests low and the buffer stays off its trip point. In the beta-multiplier only the top device of the start-up pull-up stack is switched, and a PMOS holds the NAND's middle node high while EN is low.
     - The bench ``off`` (EN falling at 0, 1/4, 1/2 and 3/4 of a CLKSQ period in steady state, read 20 us later) with the rows ``off_clksq``, ``off_agood`` (at most 10% of the supply) and ``off_idd`` (at most 1 uA) at every corner, with 0.019 to 0.52 uA (ff_hot) off and CLKSQ and AGOOD under 0.005% of the supply in the whole sign-off run. ``no_crystal`` prints the supply current and the squarer's share with no swing.
   * - R4-4
     - The squarer's current was set by triode heads and tails rather than by IBSQ (8.3 uA at ss_cold to 56.5 uA at ff_hot), and the pending reason for the stretch current blamed the transconductor with ss_hot's figure.
     - Serious
     - The pending reason was corrected, and IBSQ cut from two mirror units to one. The squarer's current still does not follow IBSQ. A first stage limited by IBSQ, through saturated heads and tails or four variants of it, either slewed (up to 25.5 ps of jitter at ss_cold), lost its duty cycle (40%) or left the buffer unswitched at ff_hot, so the triode-limited stage is kept (8.6 uA at ss_cold, 68.0 uA at ff_hot). With no swing it still draws more than when running, because the first stage and its replica then sit at their trip point. The item stays open in the pending list with its attempts.
     - ``steady`` prints the current of each block at every corner. The stretch row ``idd_fast_cold`` is printed by every run.
   * - R4-5
     - Nothing compared the model's start-up negative resistance, on which ``ready_ms`` rests, with the transistors'.
     - Moderate
     - The model bench prints ``rneg_err_pct``. It also fails when the model's own equilibrium differs by more than 0.5% from the copy of its equations from which the model's negative resistance is computed.
     - The project row ``rneg_model`` (at most 10%) at every corner, 1.5 to 4.9% (ss_cold) in the whole sign-off run.
   * - R4-6
     - The crystal-range sweep and the ss_cold mismatch start-up had been made on an older circuit.
     - Moderate
     - Both were run again on the circuit as it stands (``make records``).
     - The start-up and crystal range notes, which name the commit, and the datasheet's supported crystal range, which cites them.
   * - R4-7
     - The gate-bias loop's stability was not shown, and the current with no crystal was not stated.
     - Moderate
     - The bench ``gate_loop`` breaks the loop at the follower's gate with a large inductor and a large capacitor, which keep the DC point, and loads the open side with a copy of the follower's gate. A series voltage injection at the same point, run once outside the bench at ss_cold, gave 72.2 degrees against the bench's 71.2. ``no_crystal`` prints ``idd_ua`` and ``idd_squarer_ua``.
     - The project row ``gate_loop_pm`` (at least 45 degrees) at every corner, 71.1 (ss_cold) to 75.1 degrees with a unity-gain frequency of 0.26 to 0.38 MHz in the whole sign-off run, and the datasheet's table of currents with no crystal at every corner (240 to 587 uA).
   * - R6-1
     - The gate-bias loop was stable only through the crystal's C0. Broken at the follower's gate it had 71.1 degrees with C0 = 2 pF but 22.0 to 28.8 degrees with C0 = 0, so a missing, cracked or small crystal left it near a limit cycle.
     - Serious
     - A MIM capacitor of 1 pF across XI and XO inside the core gives the loop a pole split of its own, as C0 did. A larger Cf made the margin worse, because Rf and Cf add a third pole to the two at Rbias C1 (about 60 kHz) and at XO (about 0.7 MHz) rather than a dominant one. The capacitor costs about 20% of the start-up negative resistance and raises the core's regulated current, and it pulls the crystal about 19 ppm lower. The model bench reads the core's own capacitance between the pins with the bias off and adds it to the crystal's C0 in the fit and the model.
     - The project rows ``gate_loop_pm_c0_0`` and ``gate_loop_pm_c0_2p`` (at least 45 degrees, C0 = 0 and 2 pF) and ``no_crystal_open_agood`` with ``no_crystal_open_clk`` (pins open, C0 = 0) at every corner. Outside CI the margin was swept from C0 = 0 to 5 pF at tt on the extracted core (58.3 to 85.8 degrees).
   * - R6-2
     - AGOOD's static set level spread over 11 points of the final swing (67.1 to 78.2%), and with a 120 ohm crystal at ss_cold the swing settled within the comparator's mismatch of it, so AGOOD stayed low in 2 of 16 samples.
     - Serious
     - The copy of the detector and the threshold mirror still meet at node C, but AGOOD is decided where C crosses VR, by a small NMOS pair against VR with a mirror load and a PMOS gain stage, both biased from IREF, ahead of the Schmitt trigger. Both current pairs then see the replica's drain level at the decision, and the static set level lies within about 2 to 4 points over the corners. The model bench holds C at VR through a follower that draws nothing from VR. The 1 pF capacitor of R6-1 then lowered the lossy crystal's swing at ss_cold into the set level's mismatch (8 of 16 samples held). Ib is now 27 fingers, with the rest current at 10 and the threshold at 21 fingers, so the detector's current falls less with a lossy crystal while the set level stays at 71 to 73% of the swing.
     - The project rows ``agood_static`` (70 to 95%) at every corner and ``agood_lossy_mismatch`` (120 ohm at ss_cold over 16 samples), in the CI run named in the README.
   * - R6-3
     - The squarer's current was set by its triode heads and tails rather than by IBSQ, 8.6 to 68.1 uA running over the corners, and more with no swing than running (53.3 against 29.0 uA at tt).
     - Serious
     - The first stage's six head units are saturated mirrors of IBSQ and set its current at three times IBSQ with or without swing. Its ten tail units are stronger and sit in triode near VSS. About 10 pF of MOS capacitance on each source node keeps the sources low-impedance at 16 MHz, and 500 kohm from the stage's output to its input holds the output near the trip point below the coupling corner, which without it integrated the sources' noise (13 ps at tt). The head mirror's gate is the filtered tail gate, so that the noise of IBSQ moves heads and tails together. The second stage has three saturated head units and no tails. At ss_cold the inputs needed so much of the supply at the trip point that the heads left saturation and the current fell below what IBSQ sets (7.1 against 15.2 uA at ff_hot), and at ff_hot the second stage and the buffer conducted while their inputs were high. The NMOS inputs are now low-threshold devices, the second stage's PMOS inputs are 0.5 um long and the buffer's PMOS 0.18 um, and the head mirror has two reference units, which also brought the settling at ss_cold from 19.4 to 15.3 us.
     - The project rows ``squarer_current`` (steady, 7.7 to 15.4 uA) and ``squarer_noswing`` (the no-swing current at most 1.25 times the lesser running current, ``squarer_swing``) at every corner, and ``jitter``, ``duty_200``, ``duty_500`` and ``squarer_start``.
   * - R6-4
     - The power-ramp bench could not see a BGOOD that rises early, because the qualifier's co-simulation starts its flops cleared, and no row held ``bgood_iref_pct``.
     - Moderate
     - ``bias_start`` prints ``bgood_low_us``, how long BGOOD stays low with VDD above 1 V on its 1 us and 1 ms ramps. It read 0 on the 1 ms ramp at tt, because the reference runs from about 0.9 V and BGOOD followed the supply. BGOOD now also waits for a supply level (the Vgs of a small NMOS plus the reference current's drop in 500 kohm), which it passes at 1.05 to 1.24 V on that ramp. The qualifier's self-checking bench holds a second qualifier that wakes with READY, the count and the gate set and a clock running while BGOOD is low, and checks that BGOOD low clears them before any CLK edge and that READY then comes on exactly the 1028th edge.
     - The project rows ``bgood_iref`` (at least 50%) and ``bgood_low`` (at least 1 us) at every corner, and ``logic_bench``.
   * - R6-5
     - Records described earlier circuits: the bias benches' copy of the regulator's load on IREF had 12 threshold fingers against 15, the crossings were made on 09d5189 and left five benches out, and four rows of this table described fixes since replaced.
     - Moderate
     - ``tools/gen_regulator_input.py`` types the load out of the core's own netlists, and a test checks that the committed file is its output. ``make crossings`` runs every bench of the circuit, the model bench's static AGOOD level among them, at the three crossings. DR-1, DR-4, R2-2 and R3-1 describe the circuit as it stands, and the README's results name one run.
     - ``tests/test_generated.py``, and the crossings record, which names its run.
   * - R6-6
     - CI took 59.5 minutes on 8 cores, which leaves no room for the blocks still to be drawn.
     - Moderate
     - The start-up and power-ramp runs end 4 us after READY instead of at a fixed 120 and 140 us, at 1 ns steps, and the supply bench runs 12 us at a 0.5 ns step, which its swing alone needs, and fails when the swing has not settled. The benches that read clock edges set trtol to 1, so the solver's own steps close in on the edges and the cap on the step can be 0.2 to 0.5 ns instead of 50 ps. At tt, ``steady`` read rise and fall of 0.246 and 0.187 ns this way against 0.239 and 0.178 ns at 50 ps steps. ``steady`` runs 20 us instead of 25, ``jitter`` reads the regulated swing after 10 us instead of 15, and the model bench's quasi-static runs step up to 1 ns. ``make test`` prints the minutes of each bench at its end.
     - The CI run named in the README: 37.4 minutes on 8 cores, alone on the machine. Its bench table gave 255 minutes of runs, against 440 on d5f14f5.
   * - R6-7
     - ``make sim CORNER=ss TEMP=-20 VDD=1.62`` stopped on a fresh clone, because make exported TEMP to iverilog, which took it as its folder for temporary files.
     - Serious
     - The Makefile keeps TEMP out of the recipes' environment.
     - ``tests/test_make_sim.py`` runs that line, with ``BENCHES=negres``, on a fresh copy of the project in every CI run.
