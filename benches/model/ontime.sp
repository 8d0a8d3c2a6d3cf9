hopbridge model: the driver's maximum on-time of each side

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

* one valley trip and no peak trip, so each side ends on its timer
VSETS set_s 0 pwl(0 0 100n 0 101n {vdd} 120n {vdd} 121n 0)
VENS en_s 0 pwl(0 0 20n 0 25n {vdd})
RSET set_s set 1k
RRST 0 rst 1k
REN en_s en 1k
RPDH 0 pd_h 1k
CWSET set agnd 20f
CWRST rst agnd 20f

* driver and switches into a resistive load
XDRV set rst en pd_h ib_drv gp gn sw vddh agnd pgnd hb_driver
XSW gp gn sw vddh pgnd hb_switch
CPADSW sw sw_pad 0.5p
RPADSW sw_pad 0 20
LBWSW sw sw_w 2n
RBWSW sw_w sw_b 0.1
VMID mid 0 {vdd/2}
RLOAD sw_b mid 100

.save v(gp) v(gn) v(vddh) v(pgnd)
.tran 1n 6.5u 0 10n

.control
set num_threads=1
run
let gate_half = (v(vddh) + v(pgnd)) / 2
let gp_mid = v(gp) - gate_half
let gn_mid = v(gn) - gate_half

* high side from the valley trip to its forced turn-off, then the low side to its forced one
meas tran hs_on when gp_mid=0 fall=1
meas tran hs_off when gp_mid=0 rise=1 td=$&hs_on
meas tran ls_on when gn_mid=0 rise=1 td=$&hs_off
meas tran ls_off when gn_mid=0 fall=1 td=$&ls_on
let max_on_hs = hs_off - hs_on
let max_on_ls = ls_off - ls_on
echo "max_on_hs_s = $&max_on_hs"
echo "max_on_ls_s = $&max_on_ls"
rusage time
rusage accept
.endc

.end
