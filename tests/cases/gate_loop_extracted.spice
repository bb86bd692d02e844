* xo_core, extracted
.subckt xo_core XI XO EN IREF AGOOD VDD VSS
X0 XO vbp VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=0.5 nf=100 ad=72.5 as=145 pd=529 ps=1058
X5 xpierce_xb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
X10 XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
X29 xpierce_xb xpierce_fg VDD VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32
X55 XO xpierce_fg VSS sky130_fd_pr__res_high_po_0p35 l=102.99
X208 xpierce_fg VSS sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5
Cw92 xpierce_fg xpierce_xb 1.8108e-15
.ends
.subckt squarer XO IBSQ BGOOD CLKSQ VDD VSS
XM1 fg XO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
