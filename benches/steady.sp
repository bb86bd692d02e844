xo16m steady state, scaled crystal
.include spice/xo16m.spice

* the kick leaves the swing below the amplitude-good release level, so the
* run shows agood rising and staying up as well as the settled figures
.param ikick=0.3m
.param rm=60

VDD vdd 0 {vdd}
Vcore vdd vdd_core 0
Vbias vdd vdd_bias 0
Vsquarer vdd vdd_squarer 0
VEN en_drive 0 {vdd}
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd_core vdd_bias vdd_squarer 0 xo16m_rails
Cclk clksq 0 100f
Cagood agood 0 5f

* scaled crystal, lm / 100 and cm * 100
Rm xi m1 {rm}
Lm m1 m2 198u
Cm m2 xo 500f
C0 xi xo 2p

* inductor current at start: the source holds ikick in lm through the
* operating point and lets go with a 1 ns edge
Ikick m2 m1 pwl(0 {ikick} 100n {ikick} 101n 0)

* transconductor replica, outside the circuit
* A drawn core has its devices renumbered, so the drain current and the
* saturation voltage are read from a copy of the transconductor driven by the
* voltages of xi and xo.
Egate gate_copy 0 xi 0 1
Edrain drain_copy 0 xo 0 1
Xgm drain_copy gate_copy 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* with trtol at 1 the steps close in on the clock's edges, so a 0.5 ns cap reads
* them within 5% of a run at 50 ps
.tran 0.1n 20u 0 0.5n
.save v(xi) v(xo) v(clksq) v(agood) v(vdd) i(vdd) i(vcore) i(vbias) i(vsquarer) @m.xgm.msky130_fd_pr__nfet_01v8[id] @m.xgm.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
option trtol=1
run
let idd = -i(vdd)
let idd_core = i(vcore)
let idd_bias = i(vbias)
let idd_squarer = i(vsquarer)
let icore = @m.xgm.msky130_fd_pr__nfet_01v8[id]
let vdsat = @m.xgm.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata steady.txt v(xi) v(xo) v(clksq) v(agood) v(vdd) idd icore vdsat idd_core idd_bias idd_squarer
.endc
.end
