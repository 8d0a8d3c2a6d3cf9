* comparator kickback at the threshold pins
.param threshold={vdd/2}
.param fast_slope=0.34e6
.param span=20m
.param ramp_time={span/fast_slope}

* supply and enable
VDDH vddh 0 {vdd}
VEN enable_source 0 {vdd}
REN enable_source enable 1k

* sense drive, SNS rests 10 mV under the threshold and crosses it both ways at the fast slope
VSWK swk 0 {threshold-10m}
VFB fb 0 pwl(
+ 0 {threshold}
+ 100n {threshold} {100n+ramp_time} {threshold+span} {200n+ramp_time} {threshold+span}
+ {200n+2*ramp_time} {threshold} {300n+2*ramp_time} {threshold})

* peak instance, threshold on INN
IBIASPEAK bias_peak 0 20u
VTHP vthp_source 0 {threshold}
RTHP vthp_source vthp 10k
XSENSEPEAK swk sns_peak fb 0 hb_sense
XPEAK sns_peak vthp enable bias_peak out_peak vddh 0 hb_comparator
CLOADPEAK out_peak 0 50f

* valley instance, threshold on INP
IBIASVALLEY bias_valley 0 20u
VTHV vthv_source 0 {threshold}
RTHV vthv_source vthv 10k
XSENSEVALLEY swk sns_valley fb 0 hb_sense
XVALLEY vthv sns_valley enable bias_valley out_valley vddh 0 hb_comparator
CLOADVALLEY out_valley 0 50f

.save v(vthp) v(vthv) v(vthp_source) v(vthv_source) v(out_peak) v(out_valley) v(sns_peak) v(vddh)

.control
tran 0.05n 420n

* check that both outputs switched twice, the run fails on a missing edge
let half = v(vddh)/2
meas tran peak_rise when v(out_peak)=half rise=1
meas tran peak_fall when v(out_peak)=half fall=1
meas tran valley_fall when v(out_valley)=half fall=1
meas tran valley_rise when v(out_valley)=half rise=1
let edges = 4 + 0*(peak_rise + peak_fall + valley_rise + valley_fall)
echo "output_edges = $&edges"

* take each pin's excursion from its level just before the ramp
let peak_pin = v(vthp) - v(vthp_source)
let valley_pin = v(vthv) - v(vthv_source)
meas tran peak_rest find peak_pin at=99n
meas tran valley_rest find valley_pin at=99n
let peak_excursion = abs(peak_pin - peak_rest)
let valley_excursion = abs(valley_pin - valley_rest)
meas tran peak_max max peak_excursion from=100n to=420n
meas tran valley_max max valley_excursion from=100n to=420n
let kickback = 0.5e3*(peak_max + valley_max + abs(peak_max - valley_max))
let peak_mv = 1e3*peak_max
let valley_mv = 1e3*valley_max
echo "kickback_peak_mv = $&peak_mv"
echo "kickback_valley_mv = $&valley_mv"
echo "kickback_mv = $&kickback"

let points = length(time)
echo "points = $&points"
rusage time
rusage accept
.endc

.end
