hopbridge model: comparator offset without mismatch

.param threshold={vdd/2}
.param ramp=0.02e6 reach=6m hold=30n
.param t_ramp={2*reach/ramp}
.param t_up=50n t_down={t_up + t_ramp + hold} t_stop={t_down + t_ramp + hold}

* supply, reference and bias
VDDH vddh 0 {vdd}
VIREFS iref_s 0 {vdd}
IIREF iref_s iref 10u
VENS enable_s 0 {vdd}
REN enable_s enable 1k
XBIAS iref enable ib_pk ib_vl ib_drv vddh 0 hb_bias

* INP ramps up and back down across INN, both through 10 kOhm
VINPS inp_s 0 pwl(0 {threshold-reach} {t_up} {threshold-reach} {t_up+t_ramp} {threshold+reach}
+ {t_down} {threshold+reach} {t_down+t_ramp} {threshold-reach})
RINP inp_s inp 10k
VINNS inn_s 0 {threshold}
RINN inn_s inn 10k

* comparator into the driver's reset input, driver held off
XPEAK inp inn enable ib_pk out vddh 0 hb_comparator
CWOUT out 0 20f
RDRVEN drv_en 0 1k
RPDH enable_s pd_h 1k
RSETOFF set 0 1k
XDRV set out drv_en pd_h ib_drv gp gn 0 vddh 0 0 hb_driver

.save v(inp_s) v(inn_s) v(out) v(vddh)
.tran 0.2n {t_stop} 0 1n

.control
set num_threads=1
run

* input difference where OUT crosses mid-supply, the mean of both ways cancels the delay
let difference = v(inp_s) - v(inn_s)
let half = v(vddh) / 2
meas tran flip_up find difference when v(out)=half rise=1
meas tran flip_down find difference when v(out)=half fall=1
let offset = 0.5 * (flip_up + flip_down)
echo "comp_flip_up_v = $&flip_up"
echo "comp_flip_down_v = $&flip_down"
echo "comp_offset_v = $&offset"
rusage time
rusage accept
.endc

.end
