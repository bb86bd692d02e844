bias start-up of the beta multiplier on supply ramps, loaded by its next stages
.include spice/beta_multiplier.spice
.include spice/squarer.spice
.include benches/regulator_input.spice

.param tfast=1u tslow=1m

* the squarer on ibsq, its input held at a dc level behind the crystal node
.subckt squarer_load ibsq bgood supply vss
vxo xs vss {0.5*vdd}
rxo xs xo 600
c2 xo vss 16p
xsquarer xo ibsq bgood clksq supply vss squarer
cload clksq vss 100f
.ends

* fast ramp, en tied to vdd
vfast vddf 0 pwl(0 0 {tfast} {vdd})
xfast vddf irefpf ibsqf bgoodf vddf 0 beta_multiplier
vireff irefpf ireff 0
xloadf1 ireff vddf 0 regulator_input
xloadf2 ibsqf bgoodf vddf 0 squarer_load

* slow ramp, en tied to vdd
vslow vdds 0 pwl(0 0 {tslow} {vdd})
xslow vdds irefps ibsqs bgoods vdds 0 beta_multiplier
virefs irefps irefs 0
xloads1 irefs vdds 0 regulator_input
xloads2 ibsqs bgoods vdds 0 squarer_load

* running reference
* the expected iref comes from this copy, whose loop is forced on by .ic at the operating point
* and then released, so it holds even when the start-up branch is broken
vrun vddr 0 {vdd}
vrunbias vddr vddrb 0
xrun vddrb irefpr ibsqpr bgoodr vddrb 0 beta_multiplier
virefr irefpr irefr 0
vibsqr ibsqpr ibsqr 0
xloadr1 irefr vddr 0 regulator_input
xloadr2 ibsqr bgoodr vddr 0 squarer_load
.ic v(xrun.vbn)=0.7 v(xrun.vbp)={vdd-0.7}

* enable edge with the supply up, through the driver's resistance
ven enraw 0 pwl(0 0 20u 0 20.001u {vdd})
ren enraw ene 1k
ven2 vdde 0 {vdd}
xen ene irefpe ibsqe bgoode vdde 0 beta_multiplier
virefe irefpe irefe 0
xloade1 irefe vdde 0 regulator_input
xloade2 ibsqe bgoode vdde 0 squarer_load

.save v(vddf) v(vdds) v(bgoodf) v(bgoods) v(bgoodr) v(bgoode) i(vireff) i(virefs) i(virefr) i(vibsqr) i(virefe) i(vrunbias)

.control
set num_threads=1

* fast ramp
tran 10n 60u 0 20n
let n = length(time) - 1
let vfin = v(vddf)[n]
let v98 = 0.98*vfin
meas tran t98f when v(vddf)=$&v98 rise=1
let ifin = i(vireff)[n]
let outside = abs(i(vireff) - ifin) gt 0.05*abs(ifin)
let tsettle = vecmax(outside*time)
let start_fast_us = max((tsettle - t98f)*1e6, 0)
let iref_fast = ifin
let bgood_fast = v(bgoodf)[n]
let iref_run = i(virefr)[n]
let ibsq_run = i(vibsqr)[n]
let highf = v(bgoodf) gt 0.5*vfin
let tbf = vecmin(time + (1 - highf))
let bgood_pct_fast = 100*vecmax(i(vireff)*(time eq tbf))/ifin
let idd_run = i(vrunbias)[n]

* how long bgood stays low once the supply is above 1 v, so that a qualifier that powers up in
* any state is reset with a working supply
let abovef = v(vddf) ge 1
let t1f = vecmin(time + 1 - abovef)
let setf = abovef*(v(bgoodf) gt 0.5*v(vddf))
let bgood_low_fast = vecmin(time + 1 - setf) - t1f

* enable edge at 20 us
let ifin_en = i(virefe)[n]
let outside_en = abs(i(virefe) - ifin_en) gt 0.05*abs(ifin_en)
let start_en_us = max((vecmax(outside_en*time) - 20e-6)*1e6, 0)
if v(bgoode)[n] lt 0.9*vfin
  let start_en_us = 1000
end
let bgood_en = v(bgoode)[n]
let ioff = vecmax(abs(i(virefe)) * (time lt 19e-6))

* slow ramp
tran 100n 1.06m 0 100n
let m = length(time) - 1
let vfins = v(vdds)[m]
let v98s = 0.98*vfins
meas tran t98s when v(vdds)=$&v98s rise=1
let ifins = i(virefs)[m]
let outsides = abs(i(virefs) - ifins) gt 0.05*abs(ifins)
let start_slow_us = max((vecmax(outsides*time) - t98s)*1e6, 0)
let iref_slow = ifins
let bgood_slow = v(bgoods)[m]

* iref in percent of its final value when bgood first passes half the supply
let highs = v(bgoods) gt 0.5*vfins
let tbs = vecmin(time + (1 - highs))
let bgood_pct_slow = 100*vecmax(i(virefs)*(time eq tbs))/ifins

let aboves = v(vdds) ge 1
let t1s = vecmin(time + 1 - aboves)
let sets = aboves*(v(bgoods) gt 0.5*v(vdds))
let bgood_low_slow = vecmin(time + 1 - sets) - t1s

* a ramp passes only with bgood high and iref within 10% of the running copy
let iref_run = tran1.iref_run
let ok_fast = (tran1.bgood_fast gt 0.9*tran1.vfin)*(abs(tran1.iref_fast - iref_run) lt 0.1*iref_run)*(iref_run gt 1e-6)
let ok_slow = (bgood_slow gt 0.9*vfins)*(abs(iref_slow - iref_run) lt 0.1*iref_run)*(iref_run gt 1e-6)
let worst = max(tran1.start_fast_us, start_slow_us)
if ok_fast*ok_slow
  let start_us = worst
else
  let start_us = 1000
end

let iref_ua = tran1.iref_fast*1e6
let ibsq_ua = tran1.ibsq_run*1e6
let iref_run_ua = iref_run*1e6
let bgood_v = tran1.bgood_fast
let bgood_slow_v = bgood_slow
let idd_ua = tran1.idd_run*1e6
let ioff_na = tran1.ioff*1e9
echo "start_us = $&start_us"
echo "start_fast_us = $&tran1.start_fast_us"
echo "start_slow_us = $&start_slow_us"
echo "start_en_us = $&tran1.start_en_us"
echo "iref_ua = $&iref_ua"
echo "ibsq_ua = $&ibsq_ua"
echo "iref_run_ua = $&iref_run_ua"
echo "bgood_v = $&bgood_v"
echo "bgood_slow_v = $&bgood_slow_v"
echo "bgood_en_v = $&tran1.bgood_en"
echo "idd_ua = $&idd_ua"
let bgood_iref_pct = min(tran1.bgood_pct_fast, bgood_pct_slow)
echo "bgood_iref_pct = $&bgood_iref_pct"
let bgood_low_us = 1e6*min(tran1.bgood_low_fast, bgood_low_slow)
let bgood_low_fast_us = 1e6*tran1.bgood_low_fast
let bgood_low_slow_us = 1e6*bgood_low_slow
echo "bgood_low_fast_us = $&bgood_low_fast_us"
echo "bgood_low_slow_us = $&bgood_low_slow_us"
echo "bgood_low_us = $&bgood_low_us"
echo "ioff_na = $&ioff_na"
.endc
.end
