squarer duty cycle and edges at the least and the largest swing, and its current with no swing

.include spice/beta_multiplier.spice
.include spice/squarer.spice
.include benches/regulator_input.spice

.param fxo = 16.39e6

* bias and squarer fed at a peak swing, the crystal node behind the 16 pF reactance
* the source amplitude is 1.417 times the swing at xo through the 600 ohm and 16 pF low-pass
.subckt fed_squarer clksq xo en squarer_supply bias_supply load_supply vss swing=0.3
xbias en iref ibsq bgood bias_supply vss beta_multiplier
xregulator iref load_supply vss regulator_input
cwire_ibsq ibsq vss 20f
cwire_bgood bgood vss 10f
vxtal xs vss sin(0.8 {1.417*swing} {fxo})
rxtal xs xo 600
c2 xo vss 16p
xsquarer xo ibsq bgood clksq squarer_supply vss squarer
cload clksq vss 100f
.ends

Vsupply vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vsquarer200 vdd vsq200 0
Vbias200 vdd vbias200 0
X200 clk200 xo200 en vsq200 vbias200 vdd 0 fed_squarer swing=0.2
Vsquarer500 vdd vsq500 0
Vbias500 vdd vbias500 0
X500 clk500 xo500 en vsq500 vbias500 vdd 0 fed_squarer swing=0.5

* no swing, the input at its trip point, where a stage limited by its devices rather than its bias draws most
Vsquarer0 vdd vsq0 0
Vbias0 vdd vbias0 0
X0 clk0 xo0 en vsq0 vbias0 vdd 0 fed_squarer swing=0

.save time v(vdd) v(clk200) v(clk500) v(xo200) v(xo500) i(vsquarer200) i(vbias200) i(vsquarer500) i(vbias500)
+ v(clk0) i(vsquarer0)
.control
set num_threads=1
option trtol=1

* from the operating point, where the coupling caps hold the dc level; the
* first 9 us let the input's mean settle after the rectification of the stage
* trtol at 1 puts the steps on the clock's edges, which a 0.2 ns cap alone would miss
tran 0.1n 10u 0 0.2n

let last = length(time) - 1
let vsup = v(vdd)[last]
let vmid = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let tw = time[last] - 10*61.0128e-9
let tend = time[last]
let idd_least = 1e9

foreach fig 200 500
  * whole periods at the end
  meas tran r1 when v(clk$fig)=$&vmid rise=1 td=$&tw
  meas tran r2 when v(clk$fig)=$&vmid rise=2 td=$&tw
  meas tran r3 when v(clk$fig)=$&vmid rise=3 td=$&tw
  meas tran r4 when v(clk$fig)=$&vmid rise=4 td=$&tw
  meas tran r5 when v(clk$fig)=$&vmid rise=5 td=$&tw
  meas tran f1 when v(clk$fig)=$&vmid fall=1 td=$&r1
  meas tran f2 when v(clk$fig)=$&vmid fall=2 td=$&r1
  meas tran f3 when v(clk$fig)=$&vmid fall=3 td=$&r1
  meas tran f4 when v(clk$fig)=$&vmid fall=4 td=$&r1
  let duty = 100*((f1 - r1) + (f2 - r2) + (f3 - r3) + (f4 - r4))/(r5 - r1)

  * edges, 20 to 80 percent of vdd
  meas tran ra20 when v(clk$fig)=$&v20 rise=1 td=$&tw
  meas tran ra80 when v(clk$fig)=$&v80 rise=1 td=$&ra20
  meas tran rb20 when v(clk$fig)=$&v20 rise=2 td=$&tw
  meas tran rb80 when v(clk$fig)=$&v80 rise=1 td=$&rb20
  meas tran fa80 when v(clk$fig)=$&v80 fall=1 td=$&tw
  meas tran fa20 when v(clk$fig)=$&v20 fall=1 td=$&fa80
  meas tran fb80 when v(clk$fig)=$&v80 fall=2 td=$&tw
  meas tran fb20 when v(clk$fig)=$&v20 fall=1 td=$&fb80
  let rise = 1e9*max(ra80 - ra20, rb80 - rb20)
  let fall = 1e9*max(fa20 - fa80, fb20 - fb80)

  * swing at xo and the currents over the same periods
  meas tran xmax max v(xo$fig) from=$&r1 to=$&r5
  meas tran xmin min v(xo$fig) from=$&r1 to=$&r5
  meas tran isq avg i(vsquarer$fig) from=$&r1 to=$&r5
  meas tran ibias avg i(vbias$fig) from=$&r1 to=$&r5
  let swing = 500*(xmax - xmin)
  let idd = 1e6*isq
  let idd_bias = 1e6*ibias

  echo "duty_{$fig}_pct = $&duty"
  echo "rise_{$fig}_ns = $&rise"
  echo "fall_{$fig}_ns = $&fall"
  echo "xo_swing_{$fig}_mv = $&swing"
  echo "idd_{$fig}_ua = $&idd"
  echo "idd_bias_{$fig}_ua = $&idd_bias"
  if idd lt idd_least
    let idd_least = idd
  end
end

* no swing, over the same ten periods
meas tran isq0 avg i(vsquarer0) from=$&tw to=$&tend
meas tran clk0_min min v(clk0) from=$&tw to=$&tend
meas tran clk0_max max v(clk0) from=$&tw to=$&tend
let idd_noswing = 1e6*isq0
let noswing_ratio = idd_noswing/idd_least
let clk_noswing_pp_pct = 100*(clk0_max - clk0_min)/vsup
echo "idd_noswing_ua = $&idd_noswing"
echo "clk_noswing_pp_pct = $&clk_noswing_pp_pct"
echo "noswing_ratio = $&noswing_ratio"
.endc
.end
