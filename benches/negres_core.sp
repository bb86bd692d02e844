xo_core negative resistance at 16 MHz, drawn core with C1, C2 and the beta-multiplier, start-up bias
.include spice/xo_core.spice
.include spice/beta_multiplier.spice

VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
Ren en_drive en 1k
Xcore xi xo en iref agood vdd 0 xo_core
Xbias en iref ibsq bgood vdd 0 beta_multiplier
Cagood agood 0 5f
Cbgood bgood 0 5f
Cibsq ibsq 0 20f

* c1 and c2, four 44.6 um squares each, as at the top level
XC1a xi 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC1b xi 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC1c xi 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC1d xi 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC2a xo 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC2b xo 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC2c xo 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC2d xo 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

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
