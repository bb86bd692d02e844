* pierce_core, schematic
.subckt pierce_core XI XO VBP VBN VDD VSS
XMN XO XI VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XRf XO FG VSS sky130_fd_pr__res_high_po w=0.35 l=103
XCf FG VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XMfol VDD FG XB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion
XMfsink XB VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XRbias XB XI VSS sky130_fd_pr__res_high_po w=0.35 l=154
.ends
.subckt xo_core XI XO EN IREF AGOOD VDD VSS
Xpierce XI XO VBP IREF VDD VSS pierce_core
.ends
