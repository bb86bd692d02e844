.subckt pierce_core XI XO VBP VBN VDD VSS

* transconductor
XMgm XO XI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 2.5 uA/um at 250 uA, same density as the reference
XMsrc XO VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 $ 100 fingers of the bias diode, low vdsat

* gate bias
XRf XO FG VSS sky130_fd_pr__res_high_po w=0.35 l=103 $ 100 kohm
XCf FG VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 50 ns, keeps the follower from peak detecting xo
XMfol VDD FG XB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion at 1 uA, one vgs of drain margin
XMfsink XB VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 unit fingers, 2 uA
XCxb XB VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ takes the bias resistor's ac current
XRbias XB XI VSS sky130_fd_pr__res_high_po w=0.35 l=51 $ 50 kohm, 0.9 us with c1

Cwire_xi XI VSS 30f $ wire load estimate
Cwire_xo XO VSS 50f $ wire load estimate
Cwire_xb XB VSS 5f $ wire load estimate
Cwire_fg FG VSS 3f $ wire load estimate
Cwire_vbp VBP VSS 20f $ wire load estimate
.ends
