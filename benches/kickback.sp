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

.save v(vthp) v(vthv) v(vthp_source) v(vthv_source) v(out_peak) v(out_valley) v(sns_peak) v(sns_valley) v(vddh)

.tran 0.05n 420n 0 0.5n

.control
set filetype=binary
run
write kickback.raw
rusage time
rusage accept
.endc

.end
