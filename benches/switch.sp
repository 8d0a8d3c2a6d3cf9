* switch array testbench

* on-resistance and gate charge
VSUPPLY VDDH 0 {vdd}
VMIDDLE MIDDLE 0 {vdd/2}
VGATEP GATEP 0 pulse({vdd} 0 20n 2n 2n 100n 1)
VGATEN GATEN 0 pulse(0 {vdd} 160n 2n 2n 80n 1)
RGATEP GATEP GP 10 ; final driver stage
RGATEN GATEN GN 10 ; final driver stage
VSENSE SW LOAD 0
RLOAD LOAD MIDDLE 33 ; about 50 mA from either rail
XSWITCH GP GN SW VDDH 0 hb_switch

* ring-down through the bondwires
VBOARD BOARD 0 {vdd}
CBOARD BOARD BOARDESR 1u
RBOARD BOARDESR 0 20m
LBONDH BOARD BONDH 2n
RBONDH BONDH RINGVDDH 0.1
LBONDG RINGPGND BONDG 2n
RBONDG BONDG 0 0.1
RRINGP RINGVDDH RINGGP 1k ; high side held off
RRINGN RINGGN RINGPGND 1k ; low side held off
IRING RINGVDDH RINGPGND pulse(0 50m 50n 1n 1n 1 1)
XRING RINGGP RINGGN RINGSW RINGVDDH RINGPGND hb_switch

* leakage with SW held at mid-rail
VLEAKH LEAKVDDH 0 {vdd}
VLEAKG LEAKPGND 0 0
VLEAKSW LEAKSW 0 {vdd/2}
XLEAK LEAKVDDH LEAKPGND LEAKSW LEAKVDDH LEAKPGND hb_switch

* divider leg replicas
* Subtract these copies of the hold legs to split the cell's supply currents into divider and switch leakage.
VLEGTOP LEGTOP 0 {vdd}
VLEGMIDDLE LEGMIDDLE 0 {vdd/2}
XLEGTOP LEGTOP LEGMIDDLE 0 rhigh w=1e-6 l=672e-6 b=0 m=1
XLEGBOTTOM LEGMIDDLE 0 0 rhigh w=1e-6 l=672e-6 b=0 m=1

* hold point with nothing attached
VHOLDH HOLDVDDH 0 {vdd}
XHOLD HOLDVDDH 0 HOLDSW HOLDVDDH 0 hb_switch

.save v(SW) v(VDDH) v(GP) v(GN) v(RINGVDDH) v(RINGPGND) v(HOLDSW) v(HOLDVDDH) i(VSENSE) i(VGATEP) i(VGATEN)
.save i(VLEAKH) i(VLEAKG) i(VLEAKSW) i(VLEGTOP) i(VLEGMIDDLE) i(VHOLDH)

.control
echo "switch: dc leakage and hold point"
op
let leg = -i(VLEGTOP)
let leg_bottom = leg - i(VLEGMIDDLE)
let leak_hs = -i(VLEAKH) - leg
let leak_ls = i(VLEAKG) - leg_bottom
let leak_hs_na = 1e9 * leak_hs
let leak_ls_na = 1e9 * leak_ls
let leak_imbalance_na = 1e9 * (leak_hs - leak_ls)
let idiv_ua = 1e6 * leg
let ihold_ua = -1e6 * i(VHOLDH)
let hold_error_mv = 1e3 * (v(HOLDSW) - v(HOLDVDDH) / 2)
echo "leak_hs_na = $&leak_hs_na"
echo "leak_ls_na = $&leak_ls_na"
echo "leak_imbalance_na = $&leak_imbalance_na"
echo "idiv_ua = $&idiv_ua"
echo "ihold_ua = $&ihold_ua"
echo "hold_error_mv = $&hold_error_mv"

echo "switch: transient"
tran 0.05n 300n 0 1n

* resistances at 50 mA
meas tran ihs_a find i(VSENSE) at=100n
let vdrop = v(VDDH) - v(SW)
meas tran vhs_v find vdrop at=100n
meas tran ils_a find i(VSENSE) at=240n
meas tran vls_v find v(SW) at=240n
let ron_hs_ohm = vhs_v / ihs_a
let ron_ls_ohm = -vls_v / ils_a
echo "ron_hs_ohm = $&ron_hs_ohm"
echo "ron_ls_ohm = $&ron_ls_ohm"

* gate charges over each turn-on
meas tran qhs_c integ i(VGATEP) from=18n to=100n
meas tran qls_c integ i(VGATEN) from=158n to=240n
let qg_hs_nc = 1e9 * abs(qhs_c)
let qg_ls_nc = 1e9 * abs(qls_c)
echo "qg_hs_nc = $&qg_hs_nc"
echo "qg_ls_nc = $&qg_ls_nc"

* settling to 5 mV after the 50 mA step
let rail = v(RINGVDDH) - v(RINGPGND)
meas tran rail_final_v find rail at=299n
let ring_error = abs(rail - rail_final_v)
meas tran ring_peak_v max ring_error from=50n to=299n
meas tran ring_end_s when ring_error=5m cross=last
let ring_ns = 1e9 * (ring_end_s - 50n)
let ring_peak_mv = 1e3 * ring_peak_v
echo "ring_ns = $&ring_ns"
echo "ring_peak_mv = $&ring_peak_mv"

rusage time
rusage accept
.endc

.end
