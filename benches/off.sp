xo16m, enable falling in steady state at four phases of the clock
.include spice/xo16m.spice

* the kick starts the crystal near its steady swing, so amplitude-good is
* high well before the falls
.param ikick=0.6m
.param rm=60

VDD vdd 0 {vdd}

* one oscillator, whose enable fall the control block sets
.subckt off_copy vdd xi xo en clksq agood idd_core idd_bias idd_squarer
Vcore vdd vdd_core 0
Vbias vdd vdd_bias 0
Vsquarer vdd vdd_squarer 0
VEN en_drive 0 pwl(0 {vdd} 1 {vdd} 1.000000001 0)
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd_core vdd_bias vdd_squarer 0 xo16m_rails
Cclk clksq 0 100f
Cagood agood 0 5f

* scaled crystal
Rm xi m1 {rm}
Lm m1 m2 198u
Cm m2 xo 500f
C0 xi xo 2p
Ikick m2 m1 pwl(0 {ikick} 100n {ikick} 101n 0)

* block currents as voltages, for wrdata
Bcore idd_core 0 v=i(Vcore)
Bbias idd_bias 0 v=i(Vbias)
Bsquarer idd_squarer 0 v=i(Vsquarer)
.ends off_copy

X0 vdd xi0 xo0 en0 clksq0 agood0 core0 bias0 squarer0 off_copy
X90 vdd xi90 xo90 en90 clksq90 agood90 core90 bias90 squarer90 off_copy
X180 vdd xi180 xo180 en180 clksq180 agood180 core180 bias180 squarer180 off_copy
X270 vdd xi270 xo270 en270 clksq270 agood270 core270 bias270 squarer270 off_copy

.save v(vdd) v(xo0) v(en0) v(clksq0) v(agood0) v(core0) v(bias0) v(squarer0)
+ v(xo90) v(en90) v(clksq90) v(agood90) v(core90) v(bias90) v(squarer90)
+ v(xo180) v(en180) v(clksq180) v(agood180) v(core180) v(bias180) v(squarer180)
+ v(xo270) v(en270) v(clksq270) v(agood270) v(core270) v(bias270) v(squarer270)

.control
set num_threads=1

* The copies are identical until their enables fall. The run pauses at 6 us,
* well after AGOOD has risen, and sets each fall from the clock up to then,
* one period and a phase after its last rising edge.
stop when time > 6u
tran 1n 26.5u
let supply = v(vdd)[length(time) - 1]
let half = 0.5*supply
meas tran clock_first when v(clksq0)=$&half rise=1 td=5.5u
meas tran clock_fifth when v(clksq0)=$&half rise=5 td=5.5u
meas tran clock_last when v(clksq0)=$&half rise=last
let period = (clock_fifth - clock_first)/4
let clock_period_ns = 1e9*period
echo "clock_period_ns = $&clock_period_ns"
let fall0 = clock_last + period
let fall90 = fall0 + 0.25*period
let fall180 = fall0 + 0.5*period
let fall270 = fall0 + 0.75*period
let end0 = fall0 + 1n
let end90 = fall90 + 1n
let end180 = fall180 + 1n
let end270 = fall270 + 1n
alter @v.x0.ven[pwl] = [ 0 $&supply $&fall0 $&supply $&end0 0 ]
alter @v.x90.ven[pwl] = [ 0 $&supply $&fall90 $&supply $&end90 0 ]
alter @v.x180.ven[pwl] = [ 0 $&supply $&fall180 $&supply $&end180 0 ]
alter @v.x270.ven[pwl] = [ 0 $&supply $&fall270 $&supply $&end270 0 ]
delete all
resume

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata off.txt v(vdd) v(xo0) v(en0) v(clksq0) v(agood0) v(core0) v(bias0) v(squarer0) v(xo90) v(en90) v(clksq90) v(agood90) v(core90) v(bias90) v(squarer90) v(xo180) v(en180) v(clksq180) v(agood180) v(core180) v(bias180) v(squarer180) v(xo270) v(en270) v(clksq270) v(agood270) v(core270) v(bias270) v(squarer270)
.endc
.end
