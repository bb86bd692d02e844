.include xo_core.spice
.include beta_multiplier.spice
.include squarer.spice

.subckt xo16m XI XO EN CLKSQ AGOOD BGOOD VDD VSS
Xrails XI XO EN CLKSQ AGOOD BGOOD VDD VDD VDD VSS xo16m_rails
.ends xo16m

* the same circuit with a supply pin for each block, so that a testbench can
* measure the current of the core, the bias and the squarer apart
.subckt xo16m_rails XI XO EN CLKSQ AGOOD BGOOD VDDCORE VDDBIAS VDDSQ VSS
Xcore XI XO EN IREF AGOOD VDDCORE VSS xo_core
Xbias EN IREF IBSQ BGOOD VDDBIAS VSS beta_multiplier
Xsquarer XO IBSQ BGOOD CLKSQ VDDSQ VSS squarer

* c1, four 44.6 um squares, 16 pF with the bottom plate on vss
XC1a XI VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC1b XI VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC1c XI VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC1d XI VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* c2
XC2a XO VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC2b XO VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC2c XO VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
XC2d XO VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* wire load estimate, core to capacitors and pads
Cwire_xi XI VSS 150f
* wire load estimate
Cwire_xo XO VSS 150f
* wire load estimate
Cwire_iref IREF VSS 20f
* wire load estimate
Cwire_ibsq IBSQ VSS 20f
* wire load estimate
Cwire_bgood BGOOD VSS 10f
.ends xo16m_rails
