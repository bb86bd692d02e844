xo16m swing against supply, scaled crystal
.include spice/xo16m.spice

.param ikick=0.5m

VDD vdd 0 1.8
VEN en_drive 0 1.8
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd 0 xo16m
Cclk clksq 0 100f
Cagood agood 0 5f

* scaled crystal
Rm xi m1 60
Lm m1 m2 198u
Cm m2 xo 500f
C0 xi xo 2p
Ikick m2 m1 pwl(0 {ikick} 100n {ikick} 101n 0)

.tran 0.1n 12u 0 0.5n
.save v(xi) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
alter VDD dc=1.62
alter VEN dc=1.62
run
wrdata supply_1.62.txt v(xi) v(vdd)
destroy all
alter VDD dc=1.8
alter VEN dc=1.8
run
wrdata supply_1.8.txt v(xi) v(vdd)
destroy all
alter VDD dc=1.98
alter VEN dc=1.98
run
wrdata supply_1.98.txt v(xi) v(vdd)
destroy all
.endc
.end
