xo16m negative resistance at 16 MHz, start-up bias
.include spice/xo16m.spice

VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd 0 xo16m
Cclk clksq 0 100f
Cagood agood 0 5f

* crystal with its motional arm removed
C0 xi xo 2p

* test current into xi, out of xo
Itest xo xi dc 0 ac 1

.ac lin 1 16e6 16e6

.control
set num_threads=1
run
let z = v(xi) - v(xo)
let rneg_ohm = -real(z)
let xneg_ohm = imag(z)
echo "rneg_ohm = $&rneg_ohm"
echo "xneg_ohm = $&xneg_ohm"
op
let xi_dc_v = v(xi)
let xo_dc_v = v(xo)
let idd_startup_ua = -1e6*i(vdd)
echo "xi_dc_v = $&xi_dc_v"
echo "xo_dc_v = $&xo_dc_v"
echo "idd_startup_ua = $&idd_startup_ua"
.endc
.end
