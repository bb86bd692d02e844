xo16m steady state, scaled crystal
.include spice/xo16m.spice

* the kick leaves the swing below the amplitude-good release level, so the
* run shows agood rising and staying up as well as the settled figures
.param ikick=0.3m

VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd 0 xo16m
Cclk clksq 0 100f
Cagood agood 0 5f

* scaled crystal, lm / 100 and cm * 100
Rm xi m1 60
Lm m1 m2 198u
Cm m2 xo 500f
C0 xi xo 2p

* inductor current at start: the source holds ikick in lm through the
* operating point and lets go with a 1 ns edge
Ikick m2 m1 pwl(0 {ikick} 100n {ikick} 101n 0)

.tran 0.1n 25u 0 0.2n
.save v(xi) v(xo) v(clksq) v(agood) v(vdd) i(vdd) @m.x1.xcore.xpierce.xmn.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xpierce.xmn.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
run
let idd = -i(vdd)
let icore = @m.x1.xcore.xpierce.xmn.msky130_fd_pr__nfet_01v8[id]
let vdsat = @m.x1.xcore.xpierce.xmn.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata steady.txt v(xi) v(xo) v(clksq) v(agood) v(vdd) idd icore vdsat
.endc
.end
