* the regulator's and the core's devices on IREF, with their drains on one node, for the
* benches that load the bias without simulating the core
.subckt regulator_input iref drains vss
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xmib drains iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xmir drains iref vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmith drains iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmihys drains iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfsink drains iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmoffref iref vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire iref vss 20f
.ends
