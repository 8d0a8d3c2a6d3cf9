hopbridge model: threshold pins against the output node's slope

.param ramp=0.1e6 t_start=50n t_ramp=300n
.param t_stop={t_start + t_ramp + 20n}

* supply, reference and bias
VDDH vddh 0 {vdd}
VIREFS iref_s 0 {vdd}
IIREF iref_s iref 10u
VENS enable_s 0 {vdd}
REN enable_s enable 1k
XBIAS iref enable ib_pk ib_vl ib_drv vddh 0 hb_bias

* output node ramping, the sense and both thresholds riding on it
* SWK is tied to FB, so the sense sits at zero and neither comparator trips.
VFB fb 0 pwl(0 {vdd/2} {t_start} {vdd/2} {t_start+t_ramp} {vdd/2+ramp*t_ramp})
XSENSE fb sns fb 0 hb_sense
VTHPS thp_s fb 30m
RTHP thp_s vthp 10k
VTHVS thv_s fb -30m
RTHV thv_s vthv 10k
CWVTHP vthp 0 30f
CWVTHV vthv 0 30f

* pads of the threshold pins, as on the board
CPADVTHP vthp vthp_pad 0.5p
RPADVTHP vthp_pad 0 20
CPADVTHV vthv vthv_pad 0.5p
RPADVTHV vthv_pad 0 20

* both comparators on the sense node, as in the bridge
XPEAK sns vthp enable ib_pk out_pk vddh 0 hb_comparator
XVALLEY vthv sns enable ib_vl out_vl vddh 0 hb_comparator
CWOUTPK out_pk 0 20f
CWOUTVL out_vl 0 20f

.save v(vthp) v(thp_s) v(vthv) v(thv_s) v(out_pk) v(out_vl)
.tran 0.2n {t_stop} 0 1n

.control
set num_threads=1
run

* lag of each pin behind its source at the end of the ramp
* Keep the times and the slope equal to the parameters above, which .control cannot read.
let peak_lag = v(thp_s) - v(vthp)
let valley_lag = v(thv_s) - v(vthv)
meas tran peak_end find peak_lag at=350n
meas tran valley_end find valley_lag at=350n
meas tran peak_start find peak_lag at=50n
meas tran valley_start find valley_lag at=50n
let lag = ((peak_end - peak_start) + (valley_end - valley_start)) / 2 / 0.1e6
echo "threshold_lag_s = $&lag"
meas tran out_pk_max max v(out_pk)
meas tran out_vl_max max v(out_vl)
rusage time
rusage accept
.endc

.end
