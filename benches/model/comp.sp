hopbridge model: comparator delay on sense ramps

.param threshold={vdd/2}
.param ramp_slow=0.1e6 ramp_fast=0.4e6
.param reach=20m hold=30n
.param t_slow={2*reach/ramp_slow} t_fast={2*reach/ramp_fast}
.param t_up_slow=50n
.param t_down_slow={t_up_slow + t_slow + hold}
.param t_up_fast={t_down_slow + t_slow + hold}
.param t_down_fast={t_up_fast + t_fast + hold}
.param t_stop={t_down_fast + t_fast + hold}

* supply, reference and bias
VDDH vddh 0 {vdd}
VIREFS iref_s 0 {vdd}
IIREF iref_s iref 10u
VENS enable_s 0 {vdd}
REN enable_s enable 1k
XBIAS iref enable ib_pk ib_vl ib_drv vddh 0 hb_bias

* thresholds at VDDH/2 through 10 kOhm
VTHPS thp_s 0 {threshold}
RTHP thp_s vthp 10k
VTHVS thv_s 0 {threshold}
RTHV thv_s vthv 10k
CWVTHP vthp 0 30f
CWVTHV vthv 0 30f

* sense ramps, slow then fast, up then down
* SWK is tied to FB, so the sense resistor carries no current and SNS follows FB exactly, while the
* sense capacitor keeps SNS as stiff as in the loop.
VFB fb 0 pwl(0 {threshold-reach}
+ {t_up_slow} {threshold-reach} {t_up_slow+t_slow} {threshold+reach}
+ {t_down_slow} {threshold+reach} {t_down_slow+t_slow} {threshold-reach}
+ {t_up_fast} {threshold-reach} {t_up_fast+t_fast} {threshold+reach}
+ {t_down_fast} {threshold+reach} {t_down_fast+t_fast} {threshold-reach})
XSENSE fb sns fb 0 hb_sense

* both comparators on the sense node, as in the bridge
XPEAK sns vthp enable ib_pk out_pk vddh 0 hb_comparator
XVALLEY vthv sns enable ib_vl out_vl vddh 0 hb_comparator
CWOUTPK out_pk 0 20f
CWOUTVL out_vl 0 20f

* driver inputs as the load, driver held off
RDRVEN drv_en 0 1k
RPDH enable_s pd_h 1k
XDRV out_vl out_pk drv_en pd_h ib_drv gp gn 0 vddh 0 0 hb_driver

.save v(sns) v(thp_s) v(thv_s) v(out_pk) v(out_vl) v(vddh)
.tran 0.2n {t_stop} 0 1n

.control
set num_threads=1
run

* sense crossing to output at mid-supply, peak on rising and valley on falling ramps
let over_peak = v(sns) - v(thp_s)
let under_valley = v(sns) - v(thv_s)
let out_peak = v(out_pk) - v(vddh) / 2
let out_valley = v(out_vl) - v(vddh) / 2
meas tran rise_slow trig over_peak val=0 rise=1 targ out_peak val=0 rise=1
meas tran fall_slow trig under_valley val=0 fall=1 targ out_valley val=0 rise=1
meas tran rise_fast trig over_peak val=0 rise=2 targ out_peak val=0 rise=2
meas tran fall_fast trig under_valley val=0 fall=2 targ out_valley val=0 rise=2
echo "comp_delay_rise_slow_s = $&rise_slow"
echo "comp_delay_fall_slow_s = $&fall_slow"
echo "comp_delay_rise_fast_s = $&rise_fast"
echo "comp_delay_fall_fast_s = $&fall_fast"

* slopes as applied, between 10 and 5 mV short of each peak crossing
meas tran slow_a when over_peak=-10m rise=1
meas tran slow_b when over_peak=-5m rise=1
meas tran fast_a when over_peak=-10m rise=2
meas tran fast_b when over_peak=-5m rise=2
let ramp_slow = 5e-3 / (slow_b - slow_a)
let ramp_fast = 5e-3 / (fast_b - fast_a)
echo "ramp_slow_v_per_s = $&ramp_slow"
echo "ramp_fast_v_per_s = $&ramp_fast"

let points = length(time)
echo "comp_points = $&points"
rusage time
rusage accept
.endc

.end
