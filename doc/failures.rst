Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that is now in the circuit.

Pierce core
-----------

Follower peak-detected XO
   The XO swing, and the AC current of the gate bias resistor, turned the 1 uA follower off on every cycle, so the level shift collapsed and XO bottomed near 0 V at a 450 mV swing. The follower gate is now fed through a 100 kohm and 0.5 pF low-pass, its source has 1 pF to ground, and its sink is 2 uA.

Follower source capacitor too large
   With 5 pF on the follower source the follower slewed at 0.4 V/us when the core current dropped, and the DC level of XO wandered by about 0.5 V in a slow limit cycle (5 to 11% ripple). The capacitor is now 1 pF.

Bias diode narrower than the source fingers
   A 2 um PMOS diode against 5 um source fingers shifted the threshold, so the core got 180 uA instead of 250 uA and the source went into triode at ss_cold. The diode is now one 5 um finger of the source's 100.

A larger follower filter for the gate-bias loop
   With no crystal the gate-bias loop had about 20 degrees of margin. A larger Cf made it worse (-3.5 degrees with 2 pF, -19.3 with about 10 pF, at tt), because Rf and Cf add a third pole to the two at Rbias C1 and at XO instead of dominating them, and a pole low enough to dominate would stop the gate bias following DC(XI) during growth. A 1 pF MIM capacitor across XI and XO splits the two poles as the crystal's C0 did.

Model blind to the capacitance between the pins
   With the 1 pF capacitor in the core, the model's start-up negative resistance read 18.6% above the transistors' at ff_hot, because the fit had taken the capacitor into the pin loads to ground. The model bench now reads the capacitance between the pins with the bias off (0.95 to 1.18 pF) and adds it to C0. Read with the bias on, the regulator's and the transconductor's paths from XI to XO added to it (0.35 pF at ff_hot).

Amplitude regulator
-------------------

Amplitude loop limit cycle
   The first loop rang with 11 to 18% envelope ripple. The detector's attenuation (about 0.45) gave too much gain, the poles at VBP (0.1 us) and at the diode node (1 pF) were slow, and an 80 kohm coupling resistor passed the fall of DC(XI) into the detector gate. The attenuation is now about 1/3, VBP has a 50 ns low-pass, the diode node 0.5 pF, and the coupling resistor is 20 kohm.

Detector rest current stole the start-up bias
   At zero swing the detector's rest current is subtracted from Ib, so the start-up current was 125 uA and Rneg 352 ohm at ss_hot. Ib was raised to 4.25 uA, which gives 542 ohm there.

AGOOD chattered at its threshold
   The detector pulses ripple the comparator node by about 0.2 V peak-to-peak, which gave three AGOOD edges at tt and a 29 ns glitch at ff_hot on a slow amplitude ramp. A Schmitt trigger behind a 50 ns RC now follows the node.

AGOOD never rose at ss_cold
   The set level was within 10% of the regulated detector current, and the rising trip of a strong Schmitt trigger lay above what the comparator node reached at 1.62 V and -20 C. The Schmitt feedback was made weak (L = 1 um) and the set current 2.75 uA, checked at ss_cold with 16 mismatch samples. A later change replaced the weak feedback (AGOOD never rose with 120 ohm at ss_cold after the threshold was raised).

A separate AGOOD attenuator made the loop ring
   Giving the AGOOD detector its own 1 pF coupling from XI, for a steeper threshold, made the amplitude loop ring with 3.6 to 6% ripple. The cause was not found, and the AGOOD detector shares the regulating detector's gate again.

AGOOD rose too late at ss_cold
   In the whole-circuit start-up at ss_cold, AGOOD rose when the XI envelope had reached 97.6% of its final swing, so the start-up bench refused the run. The set level was 2.75 uA against a regulated detector current that is lowest there, and the comparator's slow swing near its threshold adds several percent during growth. Cutting the release sink from 2.5 to 2 uA brought ss_cold to 88.9% but let AGOOD rise at 68% at ff_hot and sit high at the operating point at ff_hot and 1.62 V, where the rest current of the copy detector came within reach of the threshold. The release sink is now 2.25 uA (set level 2.5 uA), which gives 94.4% at ss_cold and 80.5% at ff_hot, and AGOOD low at rest at ff_hot and 1.62 V. The margin at ss_cold is thin.

A weak-inversion detector made the amplitude loop cycle
   To make the swing follow the crystal's loss less, the detector's rest current was cut to one finger (0.25 uA), the detectors were widened to 80 and 120 um and the attenuation raised to about 0.7. The detector still left weak inversion at its peaks (the PMOS threshold is near 0.9 V), the loop gain roughly doubled, and the loop settled into a limit cycle with 23 to 58% envelope ripple. The detector stays at 40 um with a rest current of 7 fingers.

A larger start-up share rang through the gate bias
   Raising Ib to 20 fingers with a rest current of 4 to 6 fingers stiffened the loop, but XO's DC level then cycled between 0.4 and 1.5 V at about 0.6 MHz. The source current moves the transconductor's current only through XO's DC level and the 2.4 us gate-bias time constant, so the amplitude loop inherits that slow path. A shorter gate bias (50 and 75 kohm) with a 4 uA follower sink did not damp it. The start-up share is now moderate (Ib 20 fingers, rest current 7).

A shorter VBP filter made the loop ring
   With the VBP low-pass cut from 50 to 10 ns, the envelope ripple at tt rose to 8.8%. The detector's 16 MHz pulses then reach the source gate, whose average current rises with the ripple. The filter is now 80 kohm, 200 ns, which brought the ripple at tt to 0.2 to 0.4%.

No fixed AGOOD level fits every corner
   With the stiffest stable loop, the detector current at 78 to 92% of the final swing lies between 0.72 and 0.76 of Ib at ss_cold and between 0.77 and 0.79 of Ib at ff_hot, because the regulated core current is a larger share of Ib at ss_cold. The level was stepped through copy ratios of 9/8, 10/8, 11/8 and 12/8 of the detector against 11 to 14 mirror fingers. The chosen level gives 78.9% at ff_hot and 89.6% at ss_cold in the start-up bench, inside the window by 3.9 and 5.4 points.

AGOOD judged on the scaled crystal
   The AGOOD level had been tuned on the scaled-crystal start-up, where it read 79 to 91% of the final swing. The quasi-static runs of the model bench put it at 48 to 59%, because the detector's and the comparator's filters lag the scaled envelope, which grows in about 1 us. With the real crystal READY came at about 78% of the final swing. The threshold was raised to 16 mirror fingers (17 with the hysteresis sink), judged in the quasi-static runs at every corner.

AGOOD never rose with 120 ohm at ss_cold after the threshold was raised
   With 16 threshold fingers the static set level at ss_cold was 231.5 mV against a 240.3 mV swing with a crystal of 120 ohm, and AGOOD still stayed low. The comparator node has little output resistance (its current changes by about 27% per volt), and the weak Schmitt trigger's rising trip lay up to 0.2 V above mid-supply, so the real set current was about 5% above the static one. The trigger's NMOS feedback device is removed and its PMOS one is as strong as the stack that it shunts, which puts the rising trip just under mid-supply at every corner (0.77 V at ss_cold, 0.94 V at ff_hot) and the falling trip about 0.2 V lower.

A cascoded threshold to follow the corners
   An LVT cascode on the threshold mirror with its gate on the replica's node, so that the threshold and the replica would see the same drain voltage, left 34 mV across the mirror at ss_cold (0.64 V on the replica node against 0.61 V of gate-source voltage), in a DC run of the regulator alone. It was dropped, so the set level still spreads by about 10 points over the corners.

No threshold for both ends of the window
   With 16 threshold fingers and the squarer of the larger coupling capacitor, the set level at ss_cold was 231.6 mV against the 239.1 mV swing of a 120 ohm crystal, and AGOOD stayed low for the whole of ``steady`` (25 us), although the static level lay 3% below the swing. With 15 fingers AGOOD rises with 120 ohm at ss_cold (78.2% set level), but the set level at ff_hot falls to 67.1%, under the 70% row. The threshold stays at 15 fingers, because an AGOOD that never rises with a lossy crystal stops the clock, while one that rises at 67% of a 425 mV swing still gives READY at 89% of it.

AGOOD compared at mid-supply
   The copy of the detector and the threshold mirror saw the comparator node near mid-supply while the replica and the rest mirror saw VR, which moved their current ratio by about 6% either way over the corners and spread the static set level over 11 points. AGOOD is now decided where the comparator node crosses VR. The pair's output cannot fall below its tail node, about two thresholds under VDD, so a PMOS stage with a mirrored sink brings it to full swing ahead of the Schmitt trigger.

Lossy crystal over mismatch with the pin capacitor
   With the comparator at VR's level, AGOOD rose with a 120 ohm crystal at ss_cold in all 16 samples on the schematic and in 14 on the extracted core. With the 1 pF capacitor across the pins as well, the lossy crystal's swing there fell by about 14 mV and AGOOD rose in only 8 of 16 samples of the extracted core, in some of them after 12 to 22 us and in others not at all. A larger Ib with a threshold scaled with it, which makes the swing follow the crystal's loss less, held AGOOD in only 11 of 16 samples on the schematic, because the scaled threshold raised the set level to 80% of the swing at ss_cold. With the comparator node held at VR in the lossy crystal's steady state, the copy's current lay only 101.6 nA, about 3%, above the set current on the extracted core, while the copy and the detector alone mismatch by several percent. Ib is now 27 fingers, the rest current 10 and the threshold 21 (22 with the hysteresis sink). The larger Ib lets the detector current fall less with the crystal's loss, and the larger rest current and threshold keep the static set level at 71 to 73% of the swing over the corners (extracted core). The held margin at ss_cold is 11.1% on the schematic. AGOOD now rises in all 16 samples of the extracted core, 5.4 to 12.0 us after the start, at swings of 221.6 to 253.6 mV.

A larger Ib alone
   Raising Ib from 20 to 28 fingers with the rest current and the threshold kept gave a held margin of 1.33 uA with a 120 ohm crystal at ss_cold, but the swing with 60 ohm rose from 271 to 339 mV there and the set level fell to 61.9% of it (schematic). The set level's amplitude follows the threshold over the rest current, not Ib. The rest current and the threshold now grow with Ib.

Set level at the edge of its window
   With Ib of 28 fingers, a rest current of 10 and 22 threshold fingers, the held margin at ss_cold was 14.4%, but the static set level was 70.5% of the swing at ff_hot and 71.7% at ss_cold (schematic). One threshold finger moves the set level by about 4.5 points and one Ib finger by about 2 points the other way, so the threshold and Ib are chosen together.

A stiffer start-up share for the same margin
   Ib of 32 fingers, a rest current of 12 and 26 threshold fingers gave a held margin of 14.3% at a set level of 71.9% at ss_cold (schematic), no more than Ib of 28 fingers with a rest current of 10 for about 1 uA more, and it was not kept.

Model's start-up negative resistance at a larger start-up share
   Ib of 30 fingers with a rest current of 10 and 22 threshold fingers held AGOOD with a 120 ohm crystal at ss_cold in all 16 samples of the extracted core, with a held margin of 16.1% and set levels of 71.3 to 72.6% at the extremes (schematic). With its start-up share of 20 fingers the transconductor drew 323 uA at start-up at ss_cold, with about 0.16 V across the source, and the model bench's start-up negative resistance read 11.9% above the transistors' there (extracted core), against 4.7% before. The share is now 17 fingers, which gives 8.6% on the schematic.

Drain margin lost at the larger swing
   Centring the swing higher took the transconductor's drain 45 mV into triode at ff_hot in steady state. The follower is now a regular-threshold nfet_01v8 instead of the LVT device, which holds XO about 0.55 V above XI and restores 124 mV of margin at ff_hot.

Beta-multiplier
---------------

Long NMOS at the slow corner
   nfet_01v8 at W 0.42 um and L 20 um returns NaN at ss in the kit's continuous models, so the operating point failed. Long NMOS devices are now 0.5 um wide.

No headroom at ss_cold
   A pfet_01v8 mirror (W 8 um, L 2 um) needed 1.24 V of Vsg at tt. The mirror is now pfet_01v8_lvt, W 16 um and L 4 um.

BGOOD pulsed high on a fast ramp
   The first sense node was pulled down by long NMOS devices gated by VDD, and their gate capacitance coupled it up to 0.65 VDD during a 1 us ramp with no reference current, so the Schmitt trigger flipped. The polarity is reversed (an NMOS copy of the reference against a weak pull-up) and a 200 fF MIM from the sense node to VDD holds it at the supply while the pull-up lags.

Pull-down on the enable gate's middle node
   Holding the middle node of BGOOD's NAND low with EN let the sense node alone pull the NAND's output low, so BGOOD stayed high for about 3.4 us after EN fell at ss_cold, until the bias collapsed, and CLKSQ peaked at 100.8% of the supply after the fall. A PMOS gated by EN now holds that node high.

BGOOD rose with the supply below 1 V
   On a 1 ms supply ramp with EN tied high, the reference ran from about 0.9 V, and BGOOD passed half the supply at 0.96 V at tt, so it was never low with VDD above 1 V (``bgood_low_us`` read 0). A qualifier whose flops power up set needs its reset while the supply can hold it. BGOOD now also waits for a supply level, the Vgs of a small NMOS plus the reference current's drop in 500 kohm, which rises at 1.05 V (ff_cold) to 1.24 V (ss_hot) on that ramp.

Squarer
-------

First stage too noisy
   The first cut gave an estimated 45 ps of added jitter. Its gain of about 130 at the trip point amplified the low-frequency noise of the input and of the stage itself onto an edge that was slew-limited at 0.37 V/ns. A short PMOS input now sets the gain near 30, ten input units share the current, the NMOS inputs are 1 um long against flicker noise, and the bias mirrors have low gm, which gives 6.9 ps at tt.

Current sources left triode at the trip point
   With L = 0.15 um or LVT inputs, the trip-point current exceeded what the mirrors could give, so head and tail saturated and their noise, and the replica's, reached the input (12 ps, and 600 ps with LVT inputs). The stage now has 15 source units for 10 input units, so the sources stay in triode at every corner.

Replica scaled by width
   A replica made of narrower devices fell into another model bin and did not match the stage's trip point, so the stage output sat near a rail with a gain of 4. The replica is built from the same unit devices as the stage and scaled by count.

Duty cycle below 50%
   With a plain inverter of one input pair as the second stage, the duty cycle sat 0.2 to 1.4 points below 50% even on a pure sine (``squarer_swing``), and 1.1 to 1.7 points below on the oscillator. The current-limited first stage swings out1 about its own trip level, while the plain inverter trips at another level, so out1's slew-limited edges crossed it late on one side and early on the other. The second stage was given the first stage's structure, with sources and inputs in the same ratio, which gave 50.4 to 51.1% on a pure sine over the five corners, and 49.8% on the oscillator at tt. Its tails were removed later, so that with no swing its output rests low and the buffer stays off its trip point.

Squarer at half its current
   To approach the stretch current, the first stage's sources were made half as wide, which halves the trip-point current. The edge at out1 slowed more than the noise fell, and the jitter estimate rose to 10.56 ps at ss_cold, over the 10 ps row. The sources keep their width.

Slow input settling on the real bias
   Once ``squarer_start`` took IBSQ and BGOOD from the beta-multiplier, which starts about 3 us after EN, the input's mean settled in 21.1 us at ss_cold and 20.5 us at ss_hot, over the 20 us row. The 1 Mohm bias resistor was made 500 kohm, which halves the time constant with the 2 pF coupling capacitor and leaves its integrated noise (kT/C) unchanged.

A squarer stage limited by its bias
   A first stage whose heads and tails are saturated sources mirrored from IBSQ gave 25.5 ps of jitter at ss_cold, because its output slews at about 0.09 V/ns (2.9 ns rise). A tail-only stage with 1 pF on its virtual ground reached 8.9 ps, but under signal the tail fell into triode and the stage tripped below the replica's level (40% duty). One tail-limited virtual ground shared by the first stage, the replica and the second stage gave 6.5 ps and 45.6% at ss_cold, but at ff_hot the virtual ground sat near 1.3 V and the buffer never switched. A current-limited rail with a decoupling capacitor gave 12 to 15 ps, and heads and tails that limit at five bias units 17 ps. These runs were made on the squarer and the bias alone at 16.0 MHz and 280 mV. The triode-limited first stage is kept.

Input settling with a larger coupling capacitor
   A 4 pF coupling capacitor with the old 500 kohm doubled the input time constant, and the squarer settled in 22.1 us at ss_cold. The bias resistor is now 250 kohm, for 16.3 us.

Replica of long devices
   Making the replica's NMOS 2 by 2 um to cut its flicker noise put the first stage's output 0.69 V off its trip point, through the short-channel threshold shift of the stage's own 1 by 1 um devices. The replica keeps the stage's unit devices.

Narrow PMOS bias diode
   A 0.5 um wide PMOS diode for the head gates moved their voltage by 43 to 60 mV through its narrow-width threshold shift. The diode is 1 um wide at L = 4 um, within 5 mV.

Saturated sources and nothing else
   A first stage with saturated heads and tails and 10 pF on each source node had the right duty cycle, current and edges, but its output saw hundreds of megohms at low frequency and integrated the sources' noise, 13.3 ps of jitter at tt. 500 kohm from the output to the input holds it near the trip point below the coupling corner.

Floating common mode of the stack
   With both ends saturated, the common mode of the stack floated, and the head mirror's flicker noise integrated on the source capacitors (0.33 mV at the input at tt, 1.3 mV at ss_cold). The tails are now stronger than the heads, so that their triode resistance holds the common mode, and the head mirror takes the filtered tail gate.

Resistors across the sources
   Resistors of 100 to 200 kohm across heads and tails split the spare headroom evenly, which put the tail node near 0.5 V at ff_hot. The first stage's low level then turned on the second stage's NMOS, for 44 to 77 uA and 58% duty.

Low-threshold input pair
   An LVT input pair for headroom at ss_cold moved the trip point to 1.5 to 1.7 V at ff_hot, where the buffer never switched.

Long head mirrors against flicker noise
   Head mirrors of another geometry than the L = 4 um units gave 23% more current than nominal at ff_hot. The mirrors are now made of the units themselves.

One head unit in the second stage
   With one unit, out2's slow edges made the buffer crowbar, 18.2 uA at 300 mV and ff_hot against 15.5 uA at 500 mV. The stage has three units and 3.2 pF on its head node.

Replica limited by its tails
   A stage limited by its tails with strong triode heads had 39 to 41% duty at ss_cold, because the replica's trip point differed from the stage's under swing.

Heads in triode at ss_cold
   At ss_cold the first stage's inputs need about 0.85 V (PMOS) and 0.65 V (NMOS) at the trip point, both under their thresholds, so the heads kept 70 to 80 mV against a saturation voltage of 106 mV and carried 0.37 to 0.39 uA of their 0.47 uA. The squarer drew 7.12 uA at ss_cold against 15.20 uA at ff_hot in ``steady``, more than the 2:1 band. Head units twice as wide gave 7.26 to 15.31 uA and were not kept, because their saturation voltage falls little at this inversion level. The NMOS inputs are now nfet_01v8_lvt, which frees about 90 mV, and the heads carry 0.43 uA running at 300 mV and 0.46 uA with no swing.

Second stage and buffer on at ff_hot
   At ff_hot out1's high level is the first stage's head node, about 0.57 V under VDD, which left the second stage's short PMOS inputs on at 0.5 uA each while out1 was high. The second stage drew 2.2 uA, its head node sat 0.13 V under VDD, and the buffer's PMOS (L = 0.15 um) leaked 1.2 uA while out2 was high. The squarer drew 16.4 uA at 200 mV in ``squarer_swing`` at ff_hot. The second stage's PMOS inputs are now 0.5 um long and the buffer's PMOS is 0.18 um long, which gave 13.9 uA there.

A first stage of four heads
   Four heads in the first stage and two in the replica brought the current to 6.55 uA at ss_cold and 11.54 uA at ff_hot at 200 mV, but the duty cycle fell to 45.4% at ss_cold. At the lower trip-point current out1 rose about 2.6 ns later after the input's crossing than it fell, against 1.2 ns with six heads (300 mV, ss_cold). The first stage keeps six heads.

Slow settling with the low-threshold inputs
   With the NMOS inputs on nfet_01v8_lvt the input settled in 19.9 us at ss_cold. After BGOOD rose, the single reference unit pulled the head gates down from VDD at 0.48 uA for about 6 us, and then the heads charged the 10 pF head node for about 5 us more. The head mirror now has two reference units and two diode units, at the cost of half of IBSQ, and the first stage's head node 4.8 pF, which gave 15.3 us.

Drawn core
----------

Resistor segment off the grid
   A gate-bias resistor segment of 8.744 um drew a 5 nm poly sliver that failed poly.9. Segments are kept on the 10 nm grid, and each length is set from a test extraction, because the bends shorten the extracted length (2 x 10 um extracts as 15.97 um).

Resistors extracted as generic poly
   A GDS written after ``lef write`` in the same Magic session had lost the RPM layer. The script writes the GDS first.

Metal near the MIM capacitors
   Magic keeps unrelated metal3 1.34 um from a capacitor (capm.11), allows no via2 under one and wants 0.4 um beside wide metal3. The XO trunk and the top-plate islands were moved, the capacitor columns of the regulator were set at a 13 um pitch, and each bottom plate is contacted through its margin only.

Contact enclosure at the sink ring
   The mcons at the ends of the sink ring's metal1 bridges failed met1.4 and met1.5, so the rows were shortened.

Open drains in the mirror array
   The P bus of the NMOS mirror array ended at 66 um and missed the ib fingers to its right, which LVS reported as open drains. Every bus now runs the full row.

Follower flavour out of step
   The follower changed from LVT to regular threshold in the netlist while the Pierce part was drawn, and LVS failed on the device type. The layout takes the follower's device from one variable beside the other sizes that follow the netlist.

Extracted core too slow for the whole-circuit rows
   Magic writes one transistor per gate finger, so the extracted core held 285 devices against 42 in the schematic, and a steady run at tt took 10.5 minutes against 2.2 on the schematic. With it every row of the whole circuit would not fit CI's time. ``make pex`` now merges the parallel fingers of one size, gate and pair of nets back into one multi-finger device (``tools/merge_fingers.py``) and leaves out the 21 dummies whose terminals are all on one net. The merged netlist gives the same swing and current as Magic's to 0.01% (steady at tt, 349.17 against 349.17 mV and 115.35 against 115.34 uA) in 2.2 minutes, and signoff matches it against the schematic before every run.

Qualifier
---------

Hold violation at the gate's latch
   The flow found -18.2 ns of hold slack at the fast corner. The latch's clear was reset_n, which the reset synchroniser releases on a rising edge of CLKSQ, so the latch's gate (CLKSQ and reset_n combined) switched while CLKSQ was high. The latch is now cleared by BGOOD itself, and the slacks are positive at both corners.

Unknown checks that passed
   Icarus returned 0 for ``$isunknown`` of a concatenation that held X bits, so the first reset test passed with unknown outputs. The test now checks each output on its own.

Outputs unknown at time zero
   A BGOOD that is low from time zero is no event in Icarus, so the qualifier's flip-flops stayed X until the first CLKSQ edge. As in the cosimulation, the bench gives the reset a 1 ps high pulse at time zero.

Races in the self-checking bench
   EN falling in the same time step as a CLKSQ edge, and a count checked one cycle early, made the bench report failures of its own making, and a READY window of several cycles would have let a wrong count pass. Every stimulus of the bench now lands a few nanoseconds after a CLKSQ edge, and READY must rise on exactly the 1026th qualified edge (two synchroniser edges and the count).

Netlists and benches
--------------------

Comment after an element line
   ngspice refuses a ``*`` comment at the end of an element line. Reasons stand on their own line above the device, or behind ``$``.

Measures in a batch deck
   ``.meas`` results are not vectors in the ``.control`` section of a batch run, and ``.control`` has no ``and``. Measurements are made with ``meas`` inside ``.control`` and conditions are multiplied.

Qualifier flip-flops stayed unknown in the cosimulation
   The ngspice bridge sets the qualifier's inputs at time zero before Icarus' always blocks wait on them, so a BGOOD that is low from the start gave no negedge, the reset never acted, and CLK came out unknown. The cosimulation wrapper gives the reset input a 1 ps high pulse at time zero, which turns the low level into an event as a level-sensitive clear is in silicon. The RTL is unchanged.

Icarus took the temperature for its folder
   ``make sim CORNER=ss TEMP=-20 VDD=1.62`` stopped with "Error opening temporary file -20/...", because make exports a variable set on its command line to every recipe and iverilog takes ``TEMP`` as its folder for temporary files. The Makefile keeps ``TEMP`` out of the recipes' environment, and a test runs that line on a fresh copy of the project.

A stop that stayed set
   The start-up deck ends 4 us after READY rises by a second ``stop when`` on the time, after the first one on READY is deleted. Deleting it by number removed a ``.save`` instead, because ngspice numbers saves and stops together. The stop on READY stayed set, the run ended one step after READY, before the first CLK edge, and the bench gave no ready time. The deck deletes every stop, which leaves the saves in force.

Parentheses in a post command
   A post command with ``v(en)`` as an argument failed in the shell that runs it. The scripts now take the bare node name.

Empty operating point outside signoff
   The gate-loop deck, run directly in ngspice without signoff's start-up file, printed empty operating-point values, and the bench read past them. It now fails on an operating-point line that is missing or empty, on a bias that is not running (BGOOD under 90% of the supply) and on a loop gain that never crosses unity.
