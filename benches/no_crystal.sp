xo16m with no crystal, the amplitude-good flag and the qualified clock must stay low
.include spice/xo16m.spice

.param ten=2u
.param c0=2p

VDD vdd 0 {vdd}
Vcore vdd vdd_core 0
Vbias vdd vdd_bias 0
Vsquarer vdd vdd_squarer 0
VEN en_drive 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd_core vdd_bias vdd_squarer 0 xo16m_rails
Cclk clksq 0 100f
Cagood agood 0 5f

* crystal with its motional arm removed, or no crystal at all with c0 = 0
C0 xi xo {c0}

* clock-ready qualifier, the rtl in icarus
Abridge_in [clksq bgood agood] [clksq_d bgood_d agood_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
Aqualifier [clksq_d bgood_d agood_d] [clk_d ready_d] null qualifier
.model qualifier d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/clkready.vvp"] delay=100p
Abridge_out [clk_d ready_d] [clk ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Cclk_out clk 0 100f
Cready ready 0 10f

.tran 1n 30u 0 5n
.save v(xi) v(xo) v(agood) v(bgood) v(clk) v(ready) v(vdd) i(vdd) i(vsquarer)

.control
set num_threads=1
run
let supply = v(vdd)[length(time) - 1]
* largest excursion from ground, so a figure can never be negative
let agood_max = vecmax(abs(v(agood)))
let clk_max = vecmax(abs(v(clk)))
let ready_max = vecmax(abs(v(ready)))
meas tran bgood_end find v(bgood) at=30u
meas tran xi_pp pp v(xi) from=20u to=30u
* supply current with the core at its start-up bias
meas tran idd_mean avg i(vdd) from=25u to=30u
meas tran idd_squarer_mean avg i(vsquarer) from=25u to=30u
let idd_ua = -1e6*idd_mean
let idd_squarer_ua = 1e6*idd_squarer_mean
let agood_peak_pct = 100*agood_max/supply
let clk_peak_pct = 100*clk_max/supply
let ready_peak_pct = 100*ready_max/supply
let bgood_end_pct = 100*bgood_end/supply
let xi_pp_mv = 1e3*xi_pp
echo "bgood_end_pct = $&bgood_end_pct"
echo "xi_pp_mv = $&xi_pp_mv"
echo "ready_peak_pct = $&ready_peak_pct"
* the flags count only with the bias up, since a dead bias also holds them low
if bgood_end_pct > 90
  echo "agood_peak_pct = $&agood_peak_pct"
  echo "clk_peak_pct = $&clk_peak_pct"
  echo "idd_ua = $&idd_ua"
  echo "idd_squarer_ua = $&idd_squarer_ua"
else
  echo "error: bgood is not high at the end of the run"
end
.endc
.end
