* driver bench

* supply through its bondwire
VSUP vddh_s 0 {vdd}
RSUP vddh_s vddh_b 10m
CDEC vddh_b vddh_esr 1u
RESR vddh_esr 0 20m
LBWVDDH vddh_b vddh_w 2n
RBWVDDH vddh_w vddh 0.1

* grounds through their bondwires
LBWAGND agnd agnd_w 2n
RBWAGND agnd_w 0 0.1
LBWPGND pgnd pgnd_w 2n
RBWPGND pgnd_w 0 0.1

* comparator outputs, enable and power-down
VSET set_s 0 pwl(0 0 250n 0 251n {vdd} 270n {vdd} 271n 0 420n 0 421n {vdd} 430n {vdd} 431n 0 550n 0 551n {vdd} 570n {vdd} 571n 0)
VRST rst_s 0 pwl(0 0 270n 0 271n {vdd} 280n {vdd} 281n 0 400n 0 401n {vdd} 420n {vdd} 421n 0 700n 0 701n {vdd} 720n {vdd} 721n 0)
VEN en_s 0 pwl(0 0 100n 0 101n {vdd})
VPD pd_s 0 pwl(0 0 800n 0 801n {vdd})
RSET set_s set 1k
RRST rst_s rst 1k
REN en_s en 1k
RPD pd_s pd_h 1k
CSET set 0 20f
CRST rst 0 20f

* blanking bias sink
IBIAS ibias agnd 10u

* driver and switch
XDRV set rst en pd_h ibias gp gn sw vddh agnd pgnd hb_driver
XSW gp gn sw vddh pgnd hb_switch

* coil current at each edge through the switch-node bondwire
* The sign is flipped mid-phase, so every edge sees the current that a 60 mA band gives at its trip.
LBWSW sw sw_w 2n
RBWSW sw_w sw_b 0.1
VMID mid 0 {vdd/2}
ILOAD sw_b mid pwl(0 0 100n 0 110n -30m 325n -30m 335n 30m 475n 30m 485n -30m 625n -30m 635n 30m)

.save v(set) v(rst) v(en) v(pd_h) v(gp) v(gn) v(sw) v(vddh) v(pgnd) v(xdrv.q) v(xdrv.delayed) i(vsup)

.control
tran 0.1n 900n 0 0.5n
let vhigh = v(vddh)[0]
let half_high = vhigh / 2
set half_high = "$&half_high"

* dead times, the second cycle
meas tran dead_rise trig v(gn) val=$half_high fall=2 targ v(gp) val=$half_high fall=2
meas tran dead_fall trig v(gp) val=$half_high rise=2 targ v(gn) val=$half_high rise=3
let dead_time_rise_ns = dead_rise * 1e9
let dead_time_fall_ns = dead_fall * 1e9
echo "dead_time_rise_ns = $&dead_time_rise_ns"
echo "dead_time_fall_ns = $&dead_time_fall_ns"

* input to gate delays, the second cycle
meas tran set_gp trig v(set) val=$half_high rise=3 targ v(gp) val=$half_high fall=2
meas tran rst_gn trig v(rst) val=$half_high rise=3 targ v(gn) val=$half_high rise=3
meas tran set_gn trig v(set) val=$half_high rise=3 targ v(gn) val=$half_high fall=2
meas tran rst_gp trig v(rst) val=$half_high rise=3 targ v(gp) val=$half_high rise=2
let set_to_gp_ns = set_gp * 1e9
let rst_to_gn_ns = rst_gn * 1e9
let set_to_gn_off_ns = set_gn * 1e9
let rst_to_gp_off_ns = rst_gp * 1e9
echo "set_to_gp_ns = $&set_to_gp_ns"
echo "rst_to_gn_ns = $&rst_to_gn_ns"
echo "set_to_gn_off_ns = $&set_to_gn_off_ns"
echo "rst_to_gp_off_ns = $&rst_to_gp_off_ns"

* gate edges, 10 to 90 %, the second cycle
let high_10 = 0.1 * vhigh
let high_90 = 0.9 * vhigh
set high_10 = "$&high_10"
set high_90 = "$&high_90"
* Start each edge 2 ns before its mid-rail crossing, because the rail's ring crosses 90 % earlier.
meas tran gp_fall_mid when v(gp)=$half_high fall=2
meas tran gp_rise_mid when v(gp)=$half_high rise=2
meas tran gn_rise_mid when v(gn)=$half_high rise=3
meas tran gn_fall_mid when v(gn)=$half_high fall=2
let gp_fall_from = gp_fall_mid - 2n
let gp_rise_from = gp_rise_mid - 2n
let gn_rise_from = gn_rise_mid - 2n
let gn_fall_from = gn_fall_mid - 2n
meas tran gp_fall trig v(gp) val=$high_90 fall=1 td=$&gp_fall_from targ v(gp) val=$high_10 fall=1 td=$&gp_fall_from
meas tran gp_rise trig v(gp) val=$high_10 rise=1 td=$&gp_rise_from targ v(gp) val=$high_90 rise=1 td=$&gp_rise_from
meas tran gn_rise trig v(gn) val=$high_10 rise=1 td=$&gn_rise_from targ v(gn) val=$high_90 rise=1 td=$&gn_rise_from
meas tran gn_fall trig v(gn) val=$high_90 fall=1 td=$&gn_fall_from targ v(gn) val=$high_10 fall=1 td=$&gn_fall_from
let gp_fall_ns = gp_fall * 1e9
let gp_rise_ns = gp_rise * 1e9
let gn_rise_ns = gn_rise * 1e9
let gn_fall_ns = gn_fall * 1e9
echo "gp_fall_ns = $&gp_fall_ns"
echo "gp_rise_ns = $&gp_rise_ns"
echo "gn_rise_ns = $&gn_rise_ns"
echo "gn_fall_ns = $&gn_fall_ns"

* blanking, mask length after each edge of Q
meas tran mask_rise trig v(xdrv.q) val=$half_high rise=1 targ v(xdrv.delayed) val=$half_high rise=1
* DELAYED also falls once when the parked bias is released, so look for its fall after Q's.
meas tran q_fall when v(xdrv.q)=$half_high fall=1
meas tran mask_fall trig v(xdrv.q) val=$half_high fall=1 targ v(xdrv.delayed) val=$half_high fall=1 td=$&q_fall
let blanking_ns = 1e9 * min(mask_rise, mask_fall)
let blanking_max_ns = 1e9 * max(mask_rise, mask_fall)
echo "blanking_ns = $&blanking_ns"
echo "blanking_max_ns = $&blanking_max_ns"

* pulses inside the mask must be ignored
meas tran q_after_masked_rst find v(xdrv.q) at=290n
meas tran q_after_masked_set find v(xdrv.q) at=440n
let masked_errors = (q_after_masked_rst lt $half_high) + (q_after_masked_set gt $half_high)
echo "masked_errors = $&masked_errors"

* overlap of both switches
let high_on = (v(vddh) - v(gp)) gt 0.5
let low_on = (v(gn) - v(pgnd)) gt 0.5
let both_on = high_on * low_on
let overlap_time = integ(both_on)
let overlap_ns = 1e9 * overlap_time[length(time) - 1]
echo "overlap_ns = $&overlap_ns"

* off states, enable low then power-down high
meas tran gp_en_off find v(gp) at=90n
meas tran gn_en_off find v(gn) at=90n
meas tran gp_pd_off find v(gp) at=890n
meas tran gn_pd_off find v(gn) at=890n
meas tran vddh_at_off find v(vddh) at=890n
let gp_off_v = min(gp_en_off, gp_pd_off)
let gn_off_v = max(gn_en_off, gn_pd_off)
echo "gp_off_v = $&gp_off_v"
echo "gn_off_v = $&gn_off_v"

* switch node excursions
meas tran sw_max max v(sw) from=100n to=900n
meas tran sw_min min v(sw) from=100n to=900n

rusage time
rusage accept
.endc
.end
