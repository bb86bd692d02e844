squarer start-up from power-up, self-bias settling, duty, edges and current

.include spice/beta_multiplier.spice
.include spice/squarer.spice
.include benches/regulator_input.spice

.param fxo = 16.39e6

* supply ramp, then the enable through its driver's resistance
Vsupply vdd 0 pwl(0 0 1u {vdd})
Vsense vdd vddq 0
Vbiassense vdd vddb 0
Ven en_drive 0 pwl(0 0 1.5u 0 1.501u {vdd})
Ren en_drive en 1k

* bias with its loads, top-level wires as in xo16m
Xbias en iref ibsq bgood vddb 0 beta_multiplier
Xregulator iref vdd 0 regulator_input
Cwire_ibsq ibsq 0 20f
Cwire_bgood bgood 0 10f

* crystal node: sine behind the 16 pF reactance, C2 to ground
* the 425 mV source gives 300 mV at xo through the 600 ohm and 16 pF low-pass
Vxtal xs 0 sin(0.8 0.425 {fxo})
Rxtal xs xo 600
C2 xo 0 16p

Xsquarer xo ibsq bgood clksq vddq 0 squarer
Cload clksq 0 100f

.save time v(vdd) v(xo) v(clksq) v(bgood) v(xsquarer.in) v(xsquarer.rep) i(vsense) i(vbiassense)

.control
set num_threads=1
option trtol=1
* trtol at 1 puts the steps on the clock's edges
* tstep is 1/64 of the period, so linearize puts 64 samples in each cycle
tran 0.953325n 30u 0 0.25n

let last = length(time) - 1
let tend = time[last]
let vsup = v(vdd)[last]
let vmid = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let tw = tend - 10*61.0128e-9

* clock and current with the supply up and the enable low
meas tran clk_idle max v(clksq) from=1.1u to=1.49u
meas tran iidle avg i(vsense) from=1.1u to=1.49u
meas tran ibidle avg i(vbiassense) from=1.1u to=1.49u
let clk_idle_mv = 1e3*clk_idle
let idd_idle = 1e6*(iidle + ibidle)

* whole periods at the end
meas tran r1 when v(clksq)=$&vmid rise=1 td=$&tw
meas tran r5 when v(clksq)=$&vmid rise=5 td=$&tw
meas tran f1 when v(clksq)=$&vmid fall=1 td=$&r1
meas tran f2 when v(clksq)=$&vmid fall=2 td=$&r1
meas tran f3 when v(clksq)=$&vmid fall=3 td=$&r1
meas tran f4 when v(clksq)=$&vmid fall=4 td=$&r1
meas tran r2 when v(clksq)=$&vmid rise=2 td=$&tw
meas tran r3 when v(clksq)=$&vmid rise=3 td=$&tw
meas tran r4 when v(clksq)=$&vmid rise=4 td=$&tw
let duty = 100*((f1 - r1) + (f2 - r2) + (f3 - r3) + (f4 - r4))/(r5 - r1)

* edges, 20 to 80 percent of vdd
meas tran ra20 when v(clksq)=$&v20 rise=1 td=$&tw
meas tran ra80 when v(clksq)=$&v80 rise=1 td=$&ra20
meas tran rb20 when v(clksq)=$&v20 rise=2 td=$&tw
meas tran rb80 when v(clksq)=$&v80 rise=1 td=$&rb20
meas tran fa80 when v(clksq)=$&v80 fall=1 td=$&tw
meas tran fa20 when v(clksq)=$&v20 fall=1 td=$&fa80
meas tran fb80 when v(clksq)=$&v80 fall=2 td=$&tw
meas tran fb20 when v(clksq)=$&v20 fall=1 td=$&fb80
let rise = 1e9*max(ra80 - ra20, rb80 - rb20)
let fall = 1e9*max(fa20 - fa80, fb20 - fb80)

* squarer and bias supply currents over the same periods
meas tran iavg avg i(vsense) from=$&r1 to=$&r5
meas tran ibavg avg i(vbiassense) from=$&r1 to=$&r5
let idd = 1e6*iavg
let idd_bias = 1e6*ibavg

* swing at xo
meas tran xmax max v(xo) from=$&r1 to=$&r5
meas tran xmin min v(xo) from=$&r1 to=$&r5
let xo_mv = 500*(xmax - xmin)

echo "duty_pct = $&duty"
echo "rise_ns = $&rise"
echo "fall_ns = $&fall"
echo "idd_ua = $&idd"
echo "idd_bias_ua = $&idd_bias"
echo "xo_swing_mv = $&xo_mv"
echo "clk_idle_mv = $&clk_idle_mv"
echo "idd_idle_ua = $&idd_idle"

* running mean of the stage input over one period
linearize v(xsquarer.in)
let n = length(time)
let vin = v(xsquarer.in)
let total = integ(vin)
let dt = time[1] - time[0]
let mean_in = (total[64,n-1] - total[0,n-65])/(64*dt)
let t_mean = time[64,n-1]
let m = length(mean_in)
let final = mean(mean_in[m-512,m-1])
let off = abs(mean_in - final) gt 5m
let settle = 1e6*vecmax(off*t_mean)
let final_mv = 1e3*final

echo "settle_us = $&settle"
echo "bias_final_mv = $&final_mv"
.endc
.end
