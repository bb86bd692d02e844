.subckt squarer XO IBSQ BGOOD CLKSQ VDD VSS

* coupling and self-bias
XCc in XO sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, top plate on the quiet node, kT/C noise 45 uV
XRb rep in VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm, 2 us with the coupling cap

* bias
XMbias IBSQ IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow, low gm so mirror noise stays small
XMpref pb IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 into the pmos diode
XMpdio pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low gm, 5 uA per head unit

* first stage heads and tails, 15 units of 5 uA
* more source units than input units keep them in triode at the trip point, even at ff_hot
XMhead0 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit as the pmos diode
XMhead1 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead2 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead3 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead4 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead5 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead6 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead7 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead8 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead9 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead10 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead11 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead12 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead13 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhead14 hs pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail0 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit as the nmos diode
XMtail1 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail2 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail3 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail4 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail5 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail6 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail7 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail8 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail9 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail10 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail11 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail12 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail13 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail14 ts IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage inputs, 10 units
XMinp0 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ short, gain near 30 so the edge is not slew limited
XMinp1 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinp2 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinp3 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinp4 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinp5 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinp6 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinp7 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinp8 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinp9 out1 in hs VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinn0 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, 1 um2 each against nmos flicker noise
XMinn1 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn2 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn3 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn4 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn5 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn6 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn7 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn8 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn9 out1 in ts VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica, 2 input units and 3 source units, same ratio as the stage
XMheadr0 hsr pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage unit
XMheadr1 hsr pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMheadr2 hsr pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtailr0 tsr IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage unit
XMtailr1 tsr IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtailr2 tsr IBSQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinpr0 rep rep hsr VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stage unit, scaled by count since narrower devices bin to another vt
XMinpr1 rep rep hsr VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMinnr0 rep rep tsr VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage unit
XMinnr1 rep rep tsr VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
XMn2 out2 out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the first stage
XMp2 out2 out1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about twice the nmos, trip near mid-rail

* output buffer
XMn3 CLKSQ out2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ about 0.2 ns fall into 100 fF at ss_cold
XMp3 CLKSQ out2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ about 0.3 ns rise at ss_cold, margin for extraction

* enable, clamp and bias cut
XMnen bgb BGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMpen bgb BGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMclamp out1 bgb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds out1 low, so CLKSQ rests low
XMnoff IBSQ bgb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorts the nmos bias
XMpoff pb BGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lifts the pmos bias

* wire load estimate, bottom plate of the coupling cap, 20% of it
Cwire_xo XO VSS 400f
* wire load estimate
Cwire_in in VSS 10f
* wire load estimate
Cwire_rep rep VSS 3f
* wire load estimate
Cwire_ibsq IBSQ VSS 10f
* wire load estimate
Cwire_pb pb VSS 10f
* wire load estimate
Cwire_hs hs VSS 5f
* wire load estimate
Cwire_ts ts VSS 5f
* wire load estimate
Cwire_out1 out1 VSS 5f
* wire load estimate
Cwire_hsr hsr VSS 2f
* wire load estimate
Cwire_tsr tsr VSS 2f
* wire load estimate
Cwire_out2 out2 VSS 3f
* wire load estimate
Cwire_clksq CLKSQ VSS 5f
* wire load estimate
Cwire_bgb bgb VSS 3f
.ends squarer
