.subckt vittoz_regulator XI EN IREF AGOOD VBP VDD VSS

* enable
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffref IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference mirror, 0.25 uA per 2 um finger
XMref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 20 unit fingers for 5 uA
XMib P IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 2.5 uA, 250 uA in the core
XMir VR IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 1.25 uA replica, sets the swing
XMith C IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 1.5 uA, agood release level
XMihys H IREF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA more while agood is low

* core bias
XMpd P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the core source
XCp P VDD sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ averages detector pulses, kept small for loop phase
XRbp P VBP VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, 50 ns with the core gate

* peak detector
XCc XI G sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ with ca, passes about 1/3 of the xi swing, low loop gain
XCa G VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRg VR G VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, 46 ns with cc and ca, so little of the xi dc shift gets through
XMrep VR VR VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ same as the detector
XCvr VR VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ holds vr against the gate signal
XMdet P G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion at rest

* amplitude good
XMdetg C G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=45 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ 9/8 of the detector, sets near 85% of the swing
XMhsw C N1 H VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcmp C VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ comparator filter
XMoffc C ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* schmitt trigger, since the detector pulses ripple c by tens of mV at the crossing
XMs1n N1 C SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2n SN C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs3n VDD N1 SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1p N1 C SP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p SP C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3p VSS N1 SP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n AGOOD N1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p AGOOD N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cwire_xi XI VSS 200f $ wire load estimate, with the coupling cap bottom plate
Cwire_iref IREF VSS 20f $ wire load estimate
Cwire_p P VSS 5f $ wire load estimate
Cwire_vbp VBP VSS 10f $ wire load estimate
Cwire_g G VSS 10f $ wire load estimate
Cwire_vr VR VSS 5f $ wire load estimate
Cwire_c C VSS 5f $ wire load estimate
Cwire_n1 N1 VSS 2f $ wire load estimate
Cwire_sn SN VSS 1f $ wire load estimate
Cwire_sp SP VSS 1f $ wire load estimate
Cwire_agood AGOOD VSS 10f $ wire load estimate
Cwire_enb ENB VSS 3f $ wire load estimate
.ends
