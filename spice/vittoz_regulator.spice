.subckt vittoz_regulator XI EN IREF AGOOD VBP VDD VSS

* enable
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffref IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference mirror, 0.25 uA per 2 um finger
XMref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 20 fingers for 5 uA
XMib P IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=34 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22 $ 4.25 uA, 250 uA in the core after the detector's rest current
XMir VR IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 2 uA, the ratio to ib sets the swing
XMith C IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 2.25 uA release, 2.5 uA set with the hysteresis sink, so agood rises before 95% of the swing at ss_cold and stays low at rest at ff_hot
XMihys H IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA more while agood is low, set level

* core bias
XMpd P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the core source
XCp P VDD sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ averages the detector pulses, kept small for loop phase
XRbp P VBP VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, 50 ns with the core gate

* peak detector
XCc G XI sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ with ca about 1/3 of the xi swing, which keeps the loop gain low enough
XCa G VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRg VR G VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, 46 ns with cc and ca, so little of the xi dc shift reaches g
XMrep VR VR VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ same as the detector
XCvr VR VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ holds vr against the gate signal
XMdet P G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion at rest

* amplitude good
XMdetg C G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ copy of the detector, so the levels track the regulated swing
XMhsw C N1 H VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcmp C VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ comparator filter
XMoffc C ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The detector pulses ripple c by about 0.2 V peak to peak, so c is filtered
* again and then drives a Schmitt trigger. Its feedback is weak to keep the
* rising trip below the level that c reaches at 1.62 V and -20 C.
XRcf C CF VSS sky130_fd_pr__res_high_po w=0.35 l=103 $ 100 kohm
XCcf CF VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 50 ns
XMs1n N1 CF SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2n SN CF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs3n VDD N1 SN VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p N1 CF SP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p SP CF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3p VSS N1 SP VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2n AGOOD N1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p AGOOD N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cwire_xi XI VSS 200f $ wire load estimate, with the bottom plate of cc
Cwire_iref IREF VSS 20f $ wire load estimate
Cwire_p P VSS 5f $ wire load estimate
Cwire_vbp VBP VSS 10f $ wire load estimate
Cwire_g G VSS 10f $ wire load estimate
Cwire_vr VR VSS 5f $ wire load estimate
Cwire_c C VSS 5f $ wire load estimate
Cwire_cf CF VSS 2f $ wire load estimate
Cwire_n1 N1 VSS 2f $ wire load estimate
Cwire_sn SN VSS 1f $ wire load estimate
Cwire_sp SP VSS 1f $ wire load estimate
Cwire_agood AGOOD VSS 10f $ wire load estimate
Cwire_enb ENB VSS 3f $ wire load estimate
.ends
