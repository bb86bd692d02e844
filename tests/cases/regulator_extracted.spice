* xo_core, extracted
.subckt xo_core XI XO EN IREF AGOOD VDD VSS
X3 xregulator_vr xregulator_vr VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
X4 xregulator_c xregulator_g VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48
X7 xregulator_c xregulator_n1 xregulator_h VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 xregulator_d xregulator_c xregulator_t VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X10 xregulator_m xregulator_vr xregulator_t VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
