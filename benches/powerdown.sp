hopbridge power-down current and hold

.include $ROOT/spice/hb_top.spice
.include $ROOT/spice/hb_core.spice
.include $ROOT/build/rtl/hb_sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/hb_board.spice

.param t_clock=0.1u t_stop=1.5u

* supplies up with PD held high and the clock running
* The run starts from the operating point of power-down, the state in which the macro spends it.
* A run that ramps the supplies first still decays by about 0.2 uA a microsecond at 8 us.
VSUPH vddh_s 0 dc {vdd}
VSUPL vddl_s 0 dc {vddl}
VPDS pd_s 0 dc {vddl}
VCLKS clk_s 0 pulse(0 {vddl} {t_clock} 1n 1n 49n 100n)
VTHPS thp_s out dc 30m
VTHVS thv_s out dc -30m

* output pre-charged to VDDH/2
.ic v(out)={vdd/2}

.save v(sw) v(out) v(xdut.xcore.gp) v(xdut.xcore.gn) v(vddh) v(iref) i(vsuph) i(vsupl) i(virefs)

.tran 0.2n {t_stop} 0 5n

.control
run

* current from both supplies and the reference once settled
meas tran ivddh avg i(vsuph) from=0.5u to=1.5u
meas tran ivddl avg i(vsupl) from=0.5u to=1.5u
meas tran iiref avg i(virefs) from=0.5u to=1.5u
meas tran iref_v avg v(iref) from=0.5u to=1.5u
let ipd = -(ivddh + ivddl + iiref) * 1e6
let ipd_vddh = -ivddh * 1e6
let ipd_vddl = -ivddl * 1e6
let ipd_iref = -iiref * 1e6
echo "ipd_ua = $&ipd"
echo "ipd_vddh_ua = $&ipd_vddh"
echo "ipd_vddl_ua = $&ipd_vddl"
echo "ipd_iref_ua = $&ipd_iref"
echo "iref_open_v = $&iref_v"

* switches held off
meas tran gp_min min v(xdut.xcore.gp) from=0.5u to=1.5u
meas tran gn_max max v(xdut.xcore.gn) from=0.5u to=1.5u
meas tran vddh_min min v(vddh) from=0.5u to=1.5u
let gp_margin = gp_min - vddh_min
echo "gp_margin_v = $&gp_margin"
echo "gn_off_v = $&gn_max"
rusage time
rusage accept
.endc

.end
