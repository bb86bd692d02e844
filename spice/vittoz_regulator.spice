.subckt vittoz_regulator XI EN IREF AGOOD VBP VDD VSS

* enable
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffref IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference mirror, 0.25 uA per 2 um finger
* Ib minus the detector's rest current is the start-up bias. The larger Ib is
* against the regulated core current, the less the detector current falls with
* a lossy crystal, so the AGOOD copy stays clear of its threshold over mismatch.
* The rest current and the threshold grow with Ib to hold the swing and the set
* level. A start-up bias above 17 fingers put the model's start-up negative
* resistance more than 10% off the transistors' at ss_cold.
XMref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 20 fingers for 5 uA
XMib P IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=54 nf=27 ad=8.12 as=8.12 pd=64.12 ps=64.12 $ 6.75 uA, 4.25 uA into the core diode at start-up after the detector's rest current
XMir VR IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 2.5 uA detector rest current, the ratio to ib sets the swing
XMith C IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=42 nf=21 ad=6.38 as=6.38 pd=50.38 ps=50.38 $ 5.25 uA release, 5.5 uA set with the hysteresis sink
XMihys H IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA more while agood is low

* core bias
XMpd P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the core source
XCp P VDD sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ averages the detector pulses, kept small for loop phase
XRbp P VBP VSS sky130_fd_pr__res_high_po w=0.35 l=82 $ 80 kohm, 200 ns with the core gate, which keeps the detector ripple off the source

* peak detector
XCc1 G XI sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ four units against six to vdd pass about 0.4 of the xi swing
XCc2 G XI sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc3 G XI sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc4 G XI sky130_fd_pr__cap_mim_m3_1 w=10 l=10

XCa1 G VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa2 G VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa3 G VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa4 G VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa5 G VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCa6 G VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

XRg VR G VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, 46 ns with cc and ca, so little of the xi dc shift reaches g
XMrep VR VR VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ same as the detector
XCvr VR VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ holds vr against the gate signal
XMdet P G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion at rest

* amplitude good
* The copy and the threshold mirror meet at c, and agood is decided where c
* crosses vr, so that they see the drain voltages of the replica and the rest
* mirror, which set the detector's own current. With c held at vr the static
* set and release levels, in percent of the final swing, are 71.8 and 67.8 at
* tt, 73.3 and 69.2 at ss_hot, 73.1 and 69.6 at ss_cold, 71.6 and 66.6 at
* ff_cold, and 71.1 and 66.7 at ff_hot (extracted core).
XMdetg C G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=55 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ 11/8 of the detector, which places the set level between whole mirror fingers
XMhsw C N1 H VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcmp C VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ comparator filter
XMoffc C ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator of c against vr
* An offset here moves the set level very little, because the current into c
* changes by only about a quarter per volt, so the pair is small.
XMcpc D C T VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 0.125 uA
XMcpr M VR T VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its partner
XMcld D M VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, the pair's size
XMclm M M VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its partner
XMctail T IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA
XCcf D VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ averages the detector ripple, which switches the pair, over several cycles

* The pair's output cannot fall below its tail node, about two thresholds under
* vdd, so a pmos with a mirrored sink brings it to full swing.
XMcs E D VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips about a threshold under vdd against the sink
XMcsink E IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA
XMoffd D EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ d high with en low, so xmcs is off
XMoffe E ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ e and agood low with en low

* schmitt trigger and output
* Its feedback acts on the falling trip only, which sits about 0.2 V under the
* rising one.
XMs1n N1 E SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2n SN E VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1p N1 E SP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p SP E VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3p VSS N1 SP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as strong as the stack it shunts, for 0.2 V of hysteresis at every corner
XMi2n AGOOD N1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p AGOOD N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
