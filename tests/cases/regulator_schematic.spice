* xo_core, schematic
.subckt vittoz_regulator XI EN IREF AGOOD VBP VDD VSS
XMrep VR VR VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMdetg C G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=55 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48
XMhsw C N1 H VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcpc D C T VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcpr M VR T VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.subckt xo_core XI XO EN IREF AGOOD VDD VSS
Xregulator XI EN IREF AGOOD VBP VDD VSS vittoz_regulator
.ends
