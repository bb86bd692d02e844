.subckt pierce_core XI XO VBP VBN VDD VSS

* transconductor and source
XMN XO XI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ about 2.2 uA/um at start-up, the reference device's length and density
XMsrc XO VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58 $ 100 fingers of the bias diode, low vdsat at 1.62 V

* gate bias
XRf XO FG VSS sky130_fd_pr__res_high_po w=0.35 l=103 $ 100 kohm
XCf FG VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 50 ns with rf, so the follower sees the dc of xo and does not peak detect it
XMfol VDD FG XB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion, holds xo about 0.55 V above xi so the drain keeps 50 mV at 430 mV swing
XMfsink XB VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 unit fingers, 2 uA
XCxb XB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF takes the bias resistor's ac current, small enough for the sink to slew it
XCm XI XO sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF of miller capacitance keeps the gate-bias loop stable with no crystal's c0, bottom plate on xo
XRbias XB XI VSS sky130_fd_pr__res_high_po w=0.35 l=154 $ 150 kohm, 2.7 us with c1
.ends
