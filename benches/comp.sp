* comparator delay, peak instance
.param cm_shift=0
.param threshold={vdd/2+cm_shift}
.param overdrive=10m
.param slow_slope=0.094e6
.param fast_slope=0.34e6
.param span=20m
.param slow_time={span/slow_slope}
.param fast_time={span/fast_slope}

* supply, enable and bias
VDDH vddh 0 {vdd}
VEN enable_source 0 {vdd}
REN enable_source enable 1k
IBIAS bias 0 20u

* threshold source behind 10 kOhm
VTHP threshold_source 0 {threshold}
RTHP threshold_source vthp 10k

* sense network, SNS rests half the ramp span under the threshold
VSWK swk 0 {threshold-span/2}
XSENSE swk sns fb 0 hb_sense

* drive the step and ramps through FB, because the sense capacitor passes them to SNS exactly while SWK sets the DC level
* The step crosses the threshold by the overdrive on both edges, then SNS drifts back to its rest
* before the ramps, which keep their own span whatever the overdrive.
VFB fb 0 pwl(
+ 0 {threshold}
+ 100n {threshold} 100.2n {threshold+(span/2+overdrive)} 200n {threshold+(span/2+overdrive)} 200.2n {threshold-(overdrive-span/2)}
+ 300n {threshold} {300n+slow_time} {threshold+span} {350n+slow_time} {threshold+span} {350n+2*slow_time} {threshold}
+ {400n+2*slow_time} {threshold} {400n+2*slow_time+fast_time} {threshold+span}
+ {450n+2*slow_time+fast_time} {threshold+span} {450n+2*slow_time+2*fast_time} {threshold}
+ {500n+2*slow_time+2*fast_time} {threshold})

* comparator under test
XPEAK sns vthp enable bias out vddh 0 hb_comparator

* driver input and wire
CLOAD out 0 30f
CWIRE out 0 20f

.save v(sns) v(threshold_source) v(out) v(vddh) i(VDDH)

.control
tran 0.05n 1050n 0 0.5n

* measure step and ramp delays
let difference = v(sns) - v(threshold_source)
let output = v(out) - v(vddh)/2
meas tran step_rise_s trig difference val=0 rise=1 targ output val=0 rise=1
meas tran step_fall_s trig difference val=0 fall=1 targ output val=0 fall=1
meas tran slow_rise_s trig difference val=0 rise=2 targ output val=0 rise=2
meas tran slow_fall_s trig difference val=0 fall=2 targ output val=0 fall=2
meas tran fast_rise_s trig difference val=0 rise=3 targ output val=0 rise=3
meas tran fast_fall_s trig difference val=0 fall=3 targ output val=0 fall=3
meas tran supply_a avg i(VDDH) from=10n to=1040n

* report worst edges
let delay = 0.5e9*(step_rise_s + step_fall_s + abs(step_rise_s - step_fall_s))
let delay_slow = 0.5e9*(slow_rise_s + slow_fall_s + abs(slow_rise_s - slow_fall_s))
let delay_fast = 0.5e9*(fast_rise_s + fast_fall_s + abs(fast_rise_s - fast_fall_s))
let icomp = -1e6*supply_a
echo "delay_ns = $&delay"
echo "delay_ramp_slow_ns = $&delay_slow"
echo "delay_ramp_fast_ns = $&delay_fast"
echo "icomp_ua = $&icomp"

rusage time
rusage accept
.endc

.end
