squarer added jitter at the real crystal's frequency and the regulated swing, estimate from .noise

* jitter_ps is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. each node gives
* dt = dU / (du/dt) (Belleman, From analog to digital, Section 1.8): the noise
* integrated at the operating point, where the stage input sits at its trip
* point, over the slope of the sine at the node's crossing. the slope is taken
* at the real crystal's frequency and at the lower of 300 mV and the swing
* that the circuit regulates to at this corner.

.include spice/xo16m.spice
.include benches/regulator_input.spice

* real crystal, and the scaled one of the transients (lm / 100, cm * 100)
.param lm_real=19.8m cm_real=5f
.param lm_scaled=198u cm_scaled=500f c0=2p rm=60
.csparam lm_real={lm_real}
.csparam cm_real={cm_real}
* typical swing, the most at which the slope is taken
.param swing_typical=0.3
.csparam swing_typical={swing_typical}

* the kick starts the crystal near its steady swing
.param ikick=0.5m

* oscillator with the scaled crystal, for the regulated swing and the load
Voscillator vdd_osc 0 {vdd}
Ven_osc en_osc_drive 0 {vdd}
Ren_osc en_osc_drive en_osc 1k
Xoscillator xi xo_osc en_osc clk_osc agood_osc bgood_osc vdd_osc 0 xo16m
Cclk_osc clk_osc 0 100f
Cagood_osc agood_osc 0 5f
Rm xi m1 {rm}
Lm m1 m2 {lm_scaled}
Cm m2 xo_osc {cm_scaled}
C0 xi xo_osc {c0}
Ikick m2 m1 pwl(0 {ikick} 100n {ikick} 101n 0)

* squarer and bias, the supply and enable as in xo16m
Vsupply vdd 0 {vdd}
Vsense vdd vddq 0
Vbiassense vdd vddb 0
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Xbias en iref ibsq bgood vddb 0 beta_multiplier
Xregulator iref vdd 0 regulator_input
Cwire_ibsq ibsq 0 20f
Cwire_bgood bgood 0 10f

* crystal node behind the 16 pF reactance, at rest while the oscillator runs;
* amplitude and frequency are set below
* the source resistance is noiseless because its noise is the oscillator's own
Vxtal xs 0 sin(0.8 0 16e6) ac 1
Rxtal xs xo 600 noisy=0
C2 xo 0 16p

Xsquarer xo ibsq bgood clksq vddq 0 squarer
Cload clksq 0 100f

.control
set num_threads=1
echo "note: jitter_ps is an estimate from .noise (no periodic noise analysis in ngspice, devices silent in transient)"

* regulated swing and frequency of the scaled crystal, settled within 1% by 7 us
save v(xi) v(xo) v(xsquarer.in) v(xsquarer.out1) i(vsense) i(vbiassense)
tran 0.1n 10u 0 0.5n
meas tran xi_mean avg v(xi) from=8u to=10u
meas tran xi_max max v(xi) from=8u to=10u
meas tran xi_min min v(xi) from=8u to=10u
meas tran xi_max_before max v(xi) from=7u to=8u
meas tran xi_min_before min v(xi) from=7u to=8u
meas tran xi_first when v(xi)=$&xi_mean rise=1 td=8u
meas tran xi_last when v(xi)=$&xi_mean rise=21 td=8u
let xi_swing = 0.5*(xi_max - xi_min)
let xi_swing_before = 0.5*(xi_max_before - xi_min_before)
let settled = abs(xi_swing - xi_swing_before) lt 0.01*xi_swing
let f_scaled = 20/(xi_last - xi_first)

* the scaled crystal's pulling gives the load C0 + CL, and with it the real
* crystal's frequency f = f0 sqrt(1 + Cm / (C0 + CL))
let f_series_scaled = 1/(2*pi*sqrt(@lm[inductance]*@cm[capacitance]))
let load = @cm[capacitance]/((f_scaled/f_series_scaled)^2 - 1)
let fxo = sqrt(1 + cm_real/load)/(2*pi*sqrt(lm_real*cm_real))
let swing = xi_swing
if xi_swing gt swing_typical
  let swing = swing_typical
end

* park the oscillator so that the squarer's runs carry it at rest
alter @ikick[pwl] = [ 0 0 1 0 ]
alter voscillator dc=0
alter ven_osc dc=0
delete all
save all

* source amplitude for the swing at xo, from the node's transfer at fxo
op
let vin_op = v(xsquarer.in)
let vout_op = v(xsquarer.out1)
set vin_trip = "$&vin_op"
set vout_trip = "$&vout_op"
let bgood_op = v(bgood)
let running = (bgood_op gt 0.9*v(vdd))*(v(xbias.vbn) gt 0.3)
set bias_running = "$&running"
let frequency = tran1.fxo
ac lin 1 $&frequency $&frequency
let transfer = mag(v(xo))
let amplitude = tran1.swing/transfer
let fsine = tran1.fxo
alter @vxtal[sin] = [ 0.8 $&amplitude $&fsine ]

* band from 1 kHz, below which drift is wander rather than cycle jitter,
* to 10 GHz, past the last pole of the stage so the integral has converged
noise v(xsquarer.in) vxtal dec 20 1k 10g 1
let total = onoise_total
let resistor = onoise_total_r.xsquarer.xrb.rbody
set noise_in = "$&total"
set noise_res = "$&resistor"

noise v(xsquarer.out1) vxtal dec 20 1k 10g 1
let total = onoise_total
set noise_stage = "$&total"

* share of the bias at the stage output: its resistor, its reference pair and its mirror
let bias_res = onoise_total_r.xbias.xrdeg.rbody
let bias_pair = sqrt(onoise_total.m.xbias.xmref.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xmdeg1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xmdeg2.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xmdeg3.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xbias.xmdeg4.msky130_fd_pr__nfet_01v8^2)
let bias_mirror = sqrt(onoise_total.m.xbias.xmpdiode.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xbias.xmpref.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xbias.xmpibsq1.msky130_fd_pr__pfet_01v8_lvt^2)
let bias_all = sqrt(bias_res^2 + bias_pair^2 + bias_mirror^2)
set noise_bias_res = "$&bias_res"
set noise_bias = "$&bias_all"

* slopes by finite difference across the trip level, 10 mV either side at the input and 50 mV at the stage
delete all
save v(vdd) v(xo) v(xsquarer.in) v(xsquarer.out1) i(vsense) i(vbiassense)
tran 20p 1.3u 1u
let din = 10m
let dout = 50m
let in_lo = $vin_trip - din
let in_hi = $vin_trip + din
let out_lo = $vout_trip - dout
let out_hi = $vout_trip + dout
meas tran ta when v(xsquarer.in)=$&in_lo rise=2
meas tran tb when v(xsquarer.in)=$&in_hi rise=1 td=$&ta
meas tran tc when v(xsquarer.in)=$&in_hi fall=2
meas tran td when v(xsquarer.in)=$&in_lo fall=1 td=$&tc
meas tran te when v(xsquarer.out1)=$&out_lo rise=2
meas tran tf when v(xsquarer.out1)=$&out_hi rise=1 td=$&te
meas tran tg when v(xsquarer.out1)=$&out_hi fall=2
meas tran th when v(xsquarer.out1)=$&out_lo fall=1 td=$&tg
meas tran xo_max max v(xo)
meas tran xo_min min v(xo)
meas tran isquarer avg i(vsense) from=1.05u to=1.3u
meas tran ibias avg i(vbiassense) from=1.05u to=1.3u
let xo_swing = 0.5*(xo_max - xo_min)
let on_target = abs(xo_swing - tran1.swing) lt 0.02*tran1.swing
let slope_in = 2*din/max(tb - ta, td - tc)
let slope_stage = 2*dout/max(tf - te, th - tg)
let noise_in = $noise_in
let noise_stage = $noise_stage
let jitter_in = 1e12*noise_in/slope_in
let jitter_stage = 1e12*noise_stage/slope_stage
let jitter = max(jitter_in, jitter_stage)
let fxo_mhz = 1e-6*tran1.fxo
let f_scaled_mhz = 1e-6*tran1.f_scaled
let load_pf = 1e12*tran1.load
let xi_swing_mv = 1e3*tran1.xi_swing
let swing_mv = 1e3*tran1.swing
let xo_swing_mv = 1e3*xo_swing
let noise_in_uv = 1e6*noise_in
let noise_stage_uv = 1e6*noise_stage
let noise_res_uv = 1e6*$noise_res
let noise_bias_uv = 1e6*$noise_bias
let noise_bias_res_uv = 1e6*$noise_bias_res
let slope_in_vpns = 1e-9*slope_in
let slope_stage_vpns = 1e-9*slope_stage
let idd_squarer = 1e6*isquarer
let idd_bias = 1e6*ibias

echo "f_scaled_mhz = $&f_scaled_mhz"
echo "load_pf = $&load_pf"
echo "fxo_mhz = $&fxo_mhz"
echo "xi_swing_mv = $&xi_swing_mv"
echo "swing_mv = $&swing_mv"
echo "xo_swing_mv = $&xo_swing_mv"
echo "noise_in_uv = $&noise_in_uv"
echo "noise_stage_uv = $&noise_stage_uv"
echo "noise_res_uv = $&noise_res_uv"
echo "noise_bias_uv = $&noise_bias_uv"
echo "noise_bias_res_uv = $&noise_bias_res_uv"
echo "slope_in_vpns = $&slope_in_vpns"
echo "slope_stage_vpns = $&slope_stage_vpns"
echo "jitter_in_ps = $&jitter_in"
echo "jitter_stage_ps = $&jitter_stage"
echo "idd_squarer_ua = $&idd_squarer"
echo "idd_bias_ua = $&idd_bias"

* a silent resistor would hide a noise source, a bias left off would give a
* quiet stage at the wrong current, an envelope still moving would give the
* wrong swing, and a sine off its target the wrong slope, so no figure is
* printed then
if (noise_res_uv gt 1)*(noise_bias_res_uv gt 0.01)*$bias_running*tran1.settled*on_target
  echo "jitter_ps = $&jitter"
else
  echo "error: a resistor makes no noise in .noise, the bias is not running, the swing has not settled or the sine missed its swing"
end
.endc
.end
