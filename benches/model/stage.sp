hopbridge model: driver and switches on soft and hard edges

* coil current: positive flows out of SW into the coil
.param i_on=50m i_diode=40m

* supply through its bondwire
VSUPH vddh_s 0 {vdd}
RSUPH vddh_s vddh_b 10m
CDECH vddh_b vddh_esr 1u
RESRH vddh_esr 0 20m
LBWVDDH vddh_b vddh_w 2n
RBWVDDH vddh_w vddh 0.1

* grounds through their bondwires
LBWAGND agnd agnd_w 2n
RBWAGND agnd_w 0 0.1
LBWPGND pgnd pgnd_w 2n
RBWPGND pgnd_w 0 0.1

* reference and bias
VIREFS iref_s 0 {vdd}
IIREF iref_s iref 10u
VBIASENS bias_en_s 0 {vdd}
RBIASEN bias_en_s bias_en 1k
XBIAS iref bias_en ib_pk ib_vl ib_drv vddh agnd hb_bias

* comparator outputs, enable and power-down
* Valley trips (SET) at 100 and 300 ns and peak trips (RST) at 200 and 400 ns, so each edge sees
* the current of one direction. PD_H then turns both switches off for the body diodes.
VSETS set_s 0 pwl(0 0 100n 0 101n {vdd} 120n {vdd} 121n 0 300n 0 301n {vdd} 320n {vdd} 321n 0)
VRSTS rst_s 0 pwl(0 0 200n 0 201n {vdd} 220n {vdd} 221n 0 400n 0 401n {vdd} 420n {vdd} 421n 0)
VENS en_s 0 pwl(0 0 20n 0 25n {vdd})
VPDHS pd_h_s 0 pwl(0 0 450n 0 455n {vdd})
RSET set_s set 1k
RRST rst_s rst 1k
REN en_s en 1k
RPDH pd_h_s pd_h 1k
CWSET set agnd 20f
CWRST rst agnd 20f

* driver and switches
XDRV set rst en pd_h ib_drv gp gn sw vddh agnd pgnd hb_driver
XSW gp gn sw vddh pgnd hb_switch

* switch node pad and bondwire
CPADSW sw sw_pad 0.5p
RPADSW sw_pad 0 20
LBWSW sw sw_w 2n
RBWSW sw_w sw_b 0.1

* coil current
* Positive through the first valley and peak trips, negative through the second pair, then
* 40 mA each way with both switches off.
VMID mid 0 {vdd/2}
ILOAD sw_b mid pwl(0 0 30n 0 40n {i_on} 230n {i_on} 250n {-i_on} 430n {-i_on} 440n {-i_diode}
+ 510n {-i_diode} 530n {i_diode})

.save v(set) v(rst) v(gp) v(gn) v(sw) v(vddh) v(agnd) v(pgnd) v(xdrv.q) v(xdrv.delayed) i(lbwsw)
.tran 0.1n 600n 0 1n

.control
set num_threads=1
run
let logic_half = (v(vddh) + v(agnd)) / 2
let gate_half = (v(vddh) + v(pgnd)) / 2
let set_in = v(set) - logic_half
let rst_in = v(rst) - logic_half
let gp_mid = v(gp) - gate_half
let gn_mid = v(gn) - gate_half

* turn-off delays, comparator output to the outgoing gate
meas tran ls_off_positive trig set_in val=0 rise=1 targ gn_mid val=0 fall=1
meas tran hs_off_positive trig rst_in val=0 rise=1 targ gp_mid val=0 rise=1
meas tran ls_off_negative trig set_in val=0 rise=2 targ gn_mid val=0 fall=2
meas tran hs_off_negative trig rst_in val=0 rise=2 targ gp_mid val=0 rise=2
echo "drv_off_ls_s = $&ls_off_positive"
echo "drv_off_hs_s = $&hs_off_positive"
echo "drv_off_ls_negative_s = $&ls_off_negative"
echo "drv_off_hs_negative_s = $&hs_off_negative"

* dead times, outgoing gate to incoming gate
meas tran ls_hs_hard trig gn_mid val=0 fall=1 targ gp_mid val=0 fall=1
meas tran hs_ls_soft trig gp_mid val=0 rise=1 targ gn_mid val=0 rise=2
meas tran ls_hs_soft trig gn_mid val=0 fall=2 targ gp_mid val=0 fall=2
meas tran hs_ls_hard trig gp_mid val=0 rise=2 targ gn_mid val=0 rise=3
echo "dead_ls_hs_hard_s = $&ls_hs_hard"
echo "dead_hs_ls_soft_s = $&hs_ls_soft"
echo "dead_ls_hs_soft_s = $&ls_hs_soft"
echo "dead_hs_ls_hard_s = $&hs_ls_hard"

* on-resistances at 50 mA, at the cell's own terminals
let hs_drop = v(vddh) - v(sw)
let ls_drop = v(pgnd) - v(sw)
meas tran i_ls find i(lbwsw) at=90n
meas tran v_ls find ls_drop at=90n
meas tran i_hs find i(lbwsw) at=190n
meas tran v_hs find hs_drop at=190n
let ron_ls = v_ls / i_ls
let ron_hs = v_hs / i_hs
echo "ron_ls_ohm = $&ron_ls"
echo "ron_hs_ohm = $&ron_hs"

* switch-node capacitance from the soft edge's swing, 80 % to 20 % of VDDH at 50 mA
let sw_share = v(sw) / v(vddh)
meas tran swing_start when sw_share=0.8 fall=1 td=150n
meas tran swing_end when sw_share=0.2 fall=1 td=150n
let node_c = 50m * (swing_end - swing_start) / (0.6 * v(vddh)[0])
echo "switch_node_c_f = $&node_c"

* body diodes at 40 mA, both gates off
meas tran diode_hs find hs_drop at=500n
meas tran diode_ls find ls_drop at=580n
let diode_hs_v = -diode_hs
echo "diode_hs_v = $&diode_hs_v"
echo "diode_ls_v = $&diode_ls"

* blanking after each edge of the latch
* DELAYED also falls once when the parked bias is released, so its fall is read after Q's.
let q_mid = v(xdrv.q) - logic_half
let delayed_mid = v(xdrv.delayed) - logic_half
meas tran mask_rise trig q_mid val=0 rise=1 targ delayed_mid val=0 rise=1
meas tran q_fall when q_mid=0 fall=1
meas tran mask_fall trig q_mid val=0 fall=1 targ delayed_mid val=0 fall=1 td=$&q_fall
let blanking = min(mask_rise, mask_fall)
echo "blanking_s = $&blanking"

let points = length(time)
echo "stage_points = $&points"
rusage time
rusage accept
.endc

.end
