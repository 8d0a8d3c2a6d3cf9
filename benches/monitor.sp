* monitor bench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, VDDH first, then VDDL up, VDDH dipped and removed, then VDDL down
* Ramp VDDL over 20 us rather than 1 ms to keep the run short, because the monitor is static apart from its delay.
* The dip takes VDDH to 1.9 V, under the falling trip at the lowest VDDL, at about 0.16 V/us.
VH vddh 0 pwl(0 0 10u {vdd} 45u {vdd} 53u 1.9 61u {vdd} 75u {vdd} 77u 0 85u 0 87u {vdd})
VL vddl 0 pwl(0 0 20u 0 40u {vddl} 95u {vddl} 115u 0)

* monitor with its loads
XMON vddl vddh good reset 0 hb_supply_monitor
CGOOD good 0 40f ; four shifter inputs
CRESET reset 0 10f ; sequencer reset input

* shifter on the same VDDL, released from its off state at 20 us
VHSHIFT vddh_shift 0 pwl(0 0 10u {vdd})
VLSHIFT vddl_shift 0 pwl(0 0 20u 0 40u {vddl} 95u {vddl} 115u 0)
VCLOCK clock 0 pulse(0 1.32 20u 1n 1n 200n 400n 60)
RCLOCK clock clock_in 1k
XBUF in clock_in vddl_shift 0 sg13g2_buf_1
VGSHIFT good_shift 0 pwl(0 0 20u 0 20.01u {vdd})
XSHIFT in out outb good_shift vddl_shift vddh_shift 0 hb_level_shifter
COUT out 0 100f ; two enable inputs
COUTB outb 0 10f ; wire

.save v(vddl) v(vddh) v(good) v(reset) v(out) v(vddl_shift) i(vh) i(vl)

.control
tran 50n 115u
let vhigh = v(vddh)[length(time) - 1]
let half_high = vhigh / 2
set half_high = "$&half_high"

* trip points
meas tran trip_rise_v find v(vddl) when v(good)=$half_high rise=1
meas tran trip_fall_v find v(vddl) when v(good)=$half_high fall=1 td=95u
meas tran good_rise when v(good)=$half_high rise=1
meas tran reset_rise when v(reset)=0.3 rise=1
let reset_delay_us = (reset_rise - good_rise) * 1e6
echo "reset_delay_us = $&reset_delay_us"
meas tran good_fall when v(good)=$half_high fall=1 td=95u
meas tran reset_fall when v(reset)=0.3 fall=1 td=95u
let reset_fall_ns = (reset_fall - good_fall) * 1e9
echo "reset_fall_ns = $&reset_fall_ns"

* VDDL release against its lowest rated level
let release_vddl_v = trip_rise_v
echo "release_vddl_v = $&release_vddl_v"

* VDDH trip points with VDDL up
meas tran vddh_trip_fall_v find v(vddh) when v(good)=$half_high fall=1 td=44u
meas tran vddh_trip_rise_v find v(vddh) when v(good)=$half_high rise=1 td=53u
let vddh_hysteresis_mv = (vddh_trip_rise_v - vddh_trip_fall_v) * 1000
echo "vddh_hysteresis_mv = $&vddh_hysteresis_mv"
meas tran vddh_good_fall when v(good)=$half_high fall=1 td=44u
meas tran vddh_reset_fall when v(reset)=0.3 fall=1 td=44u
let vddh_reset_fall_ns = (vddh_reset_fall - vddh_good_fall) * 1e9
echo "vddh_reset_fall_ns = $&vddh_reset_fall_ns"

* VDDH removed with VDDL up
meas tran vddh_off_reset_v max v(reset) from=78u to=85u
meas tran vddh_off_good_v max v(good) from=78u to=85u
meas tran vddh_return when v(vddh)=$half_high rise=1 td=85u
meas tran vddh_reset_return when v(reset)=0.3 rise=1 td=85u
let vddh_return_us = (vddh_reset_return - vddh_return) * 1e6
echo "vddh_return_us = $&vddh_return_us"

* start-up with VDDL at 0 V
meas tran startup_good_v max v(good) from=0 to=20u
meas tran startup_reset_v max v(reset) from=0 to=20u

* quiescent current, good and not good
meas tran ihigh_good avg i(vh) from=66u to=75u
meas tran ilow_good avg i(vl) from=66u to=75u
meas tran ihigh_off avg i(vh) from=12u to=20u
let imon_ua = -1e6 * (ihigh_good + ilow_good)
let imon_off_na = -1e9 * ihigh_off
echo "imon_ua = $&imon_ua"
echo "imon_off_na = $&imon_off_na"

* shifter flip on the same ramp
meas tran shifter_rise when v(out)=$half_high rise=1
meas tran shifter_fall when v(out)=$half_high fall=1 td=shifter_rise
meas tran shifter_flip_v find v(vddl) at=shifter_fall
let trip_margin_mv = (trip_rise_v - shifter_flip_v) * 1000
let fall_margin_mv = (trip_fall_v - shifter_flip_v) * 1000
echo "trip_margin_mv = $&trip_margin_mv"
echo "fall_margin_mv = $&fall_margin_mv"

rusage time
rusage accept
.endc
.end
