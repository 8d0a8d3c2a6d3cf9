hopbridge power-down hold point

.include $ROOT/spice/hb_top.spice
.include $ROOT/spice/hb_core.spice
.include $ROOT/spice/hb_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/hb_board.spice

* supplies up, PD high, clock stopped
* The coupling capacitor settles to this point with a time constant of minutes, so only the
* operating point can show where switch leakage and the divider leave the output.
VSUPH vddh_s 0 dc {vdd}
VSUPL vddl_s 0 dc {vddl}
VPDS pd_s 0 dc {vddl}
VCLKS clk_s 0 dc 0
VTHPS thp_s out dc 30m
VTHVS thv_s out dc -30m

.control
op

* output against VDDH/2, both switches off
let hold_error = (v(out) - v(vddh) / 2) * 1e3
let gp_margin = v(xdut.xcore.gp) - v(vddh)
let gn_off = v(xdut.xcore.gn) - v(pgnd)
echo "hold_error_mv = $&hold_error"
echo "hold_gp_margin_v = $&gp_margin"
echo "hold_gn_off_v = $&gn_off"

* reference pin left open
let iref_pin = v(iref)
let iref_na = -i(virefs) * 1e9
echo "iref_open_v = $&iref_pin"
echo "iref_open_na = $&iref_na"
rusage time
rusage accept
.endc

.end
