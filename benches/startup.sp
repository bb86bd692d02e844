xo16m start-up from a 1 uV swing with the clock-ready qualifier
.include spice/xo16m.spice

* 1 uV at xi needs about 2 nA of motional current
.param ikick=2n
.param ten=2u

VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd 0 xo16m
Cclk clksq 0 100f
Cagood agood 0 5f

* scaled crystal
Rm xi m1 60
Lm m1 m2 198u
Cm m2 xo 500f
C0 xi xo 2p
Ikick m2 m1 pwl(0 {ikick} {ten} {ikick} {ten+1n} 0)

* transconductor replica for the drain margin, outside the circuit
Egate gate_copy 0 xi 0 1
Edrain drain_copy 0 xo 0 1
Xgm drain_copy gate_copy 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* clock-ready qualifier, the rtl in icarus
Abridge_in [clksq bgood agood] [clksq_d bgood_d agood_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
Aqualifier [clksq_d bgood_d agood_d] [clk_d ready_d] null qualifier
.model qualifier d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/clkready.vvp"] delay=100p
Abridge_out [clk_d ready_d] [clk ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Cclk_out clk 0 100f
Cready ready 0 10f

* 60 steps a cycle, READY within 0.1 us of a run at 0.5 ns
.tran 1n 120u 0 1n
.csparam half_supply={0.5*vdd}
.csparam end_window=120u
.save v(xo) @m.xgm.msky130_fd_pr__nfet_01v8[vdsat] v(xi) v(en) v(agood) v(bgood) v(clksq) v(clk) v(ready) v(vdd)

.control
set num_threads=1

* the run ends 4 us after READY rises, or at the end of the window when it never does
stop when v(ready) > $&half_supply
run
let stopped_at = time[length(time) - 1]
if stopped_at < end_window - 1n
  delete all
  let end_run = stopped_at + 4u
  stop when time > $&end_run
  resume
end
let vdsat = @m.xgm.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.txt v(xo) vdsat v(xi) v(en) v(agood) v(bgood) v(clksq) v(clk) v(ready) v(vdd)
.endc
.end
