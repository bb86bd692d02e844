squarer added jitter at typical swing, estimate from .noise

* jitter_ps is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. each node gives
* dt = dU / (du/dt) (Belleman, From analog to digital, Section 1.8): the noise
* integrated at the operating point, where the stage input sits at its trip
* point, over the slope of the 16 MHz signal at the node's crossing.

.include spice/beta_multiplier.spice
.include spice/squarer.spice
.include benches/regulator_input.spice

.param fxo = 16.39e6

* supply and enable
Vsupply vdd 0 {vdd}
Vsense vdd vddq 0
Vbiassense vdd vddb 0
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* bias with its loads, top-level wires as in xo16m
Xbias en iref ibsq bgood vddb 0 beta_multiplier
Xregulator iref vdd 0 regulator_input
Cwire_ibsq ibsq 0 20f
Cwire_bgood bgood 0 10f

* crystal node behind the 16 pF reactance, 300 mV at xo
* the source resistance is noiseless because its noise is the oscillator's own
Vxtal xs 0 sin(0.8 0.425 {fxo}) ac 1
Rxtal xs xo 600 noisy=0
C2 xo 0 16p

Xsquarer xo ibsq bgood clksq vddq 0 squarer
Cload clksq 0 100f

.control
set num_threads=1
echo "note: jitter_ps is an estimate from .noise (no periodic noise analysis in ngspice, devices silent in transient)"

op
let vin_op = v(xsquarer.in)
let vout_op = v(xsquarer.out1)
set vin_trip = "$&vin_op"
set vout_trip = "$&vout_op"
let bgood_op = v(bgood)
let running = (bgood_op gt 0.9*v(vdd))*(v(xbias.vbn) gt 0.3)
set bias_running = "$&running"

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
tran 10p 2u 1u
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
meas tran isquarer avg i(vsense) from=1.5u to=2u
meas tran ibias avg i(vbiassense) from=1.5u to=2u
let xo_swing_mv = 500*(xo_max - xo_min)
let slope_in = 2*din/max(tb - ta, td - tc)
let slope_stage = 2*dout/max(tf - te, th - tg)
let noise_in = $noise_in
let noise_stage = $noise_stage
let jitter_in = 1e12*noise_in/slope_in
let jitter_stage = 1e12*noise_stage/slope_stage
let jitter = max(jitter_in, jitter_stage)
let noise_in_uv = 1e6*noise_in
let noise_stage_uv = 1e6*noise_stage
let noise_res_uv = 1e6*$noise_res
let noise_bias_uv = 1e6*$noise_bias
let noise_bias_res_uv = 1e6*$noise_bias_res
let slope_in_vpns = 1e-9*slope_in
let slope_stage_vpns = 1e-9*slope_stage
let idd_squarer = 1e6*isquarer
let idd_bias = 1e6*ibias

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

* a silent resistor would hide a noise source, and a bias left off would give a
* quiet stage at the wrong current, so no figure is printed then
if (noise_res_uv gt 1)*(noise_bias_res_uv gt 0.01)*$bias_running
  echo "jitter_ps = $&jitter"
else
  echo "error: a resistor makes no noise in .noise, or the bias is not running"
end
.endc
.end
