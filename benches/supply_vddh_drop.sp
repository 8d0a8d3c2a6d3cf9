hopbridge supply sequencing, VDDH dropped while running and returned

.include $ROOT/spice/hb_top.spice
.include $ROOT/spice/hb_core.spice
.include $ROOT/spice/hb_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/hb_board.spice

* supply timing
* The run starts as a wake-up does, with VDDH up, the output held at VDDH/2 by the hold divider at
* its operating point, and VDDL ramping. VDDH starts to fall at 9.0 us, after the first valley trip
* at slow_cold (8.85 us), and the monitor turns the drivers off at 10.35 us, after one more edge.
* It falls to 1.8 V, under the monitor's VDDH trip at every corner and above the output, so no body
* diode conducts into VDDH, stays there for 1 us and comes back.
.param l_ramp=1u t_drop=9.0u t_back={t_drop + 2u} v_low=1.8
VSUPH vddh_s 0 pwl(0 {vdd} {t_drop} {vdd} {t_drop+1u} {v_low} {t_back} {v_low} {t_back+1u} {vdd})
VSUPL vddl_s 0 pwl(0 0 {l_ramp} {vddl})
BQUIET quiet 0 v=time > {t_drop + 1.5u} ? 1 : 0
RQUIET quiet 0 1meg

* clock following READY
* The chip runs CLK whenever PD is low and READY is low, and this one stops it once READY is high.
* Its level follows VDDL, because the logic that makes it sits on the same supply.
VCLKFREE clk_free 0 pulse(0 {vddl} 0 1n 1n 49n 100n)
BCLK clk_s 0 v=max(min(v(clk_free), v(vddl_s) - v(ready)), 0)
VPDS pd_s 0 dc 0
VTHPS thp_s out dc 30m
VTHVS thv_s out dc -30m

.save v(sw) v(vddh) v(pgnd) v(xdut.xcore.gp) v(xdut.xcore.gn) v(vddh_s) v(vddl_s) v(ready) v(clk)
.save v(xdut.xcore.bias_en_h) v(xdut.xcore.comp_en_h) v(xdut.xcore.drv_en_h)
.save @n.xdut.xcore.xsw.xhigh.nsg13_hv_pmos[ids] @n.xdut.xcore.xsw.xlow.nsg13_hv_nmos[ids]
.save v(quiet)

* The run stops 0.45 us after the drivers are enabled again, just after the first valley
* trip has turned the high side on (0.36 us at slow_cold).
.tran 0.1n 40u 0 10n

.control
set filetype=binary

* cross the supply ramps and the wake-up at a loose tolerance
option reltol=1e-3
stop when v(xdut.xcore.drv_en_h) > 1.5
run

* switch at the sign-off's tolerance until the drivers are off and the coil current is gone
delete all
option reltol=1e-4
stop when v(quiet) > 0.5
resume

* cross the return and the second wake-up at the loose tolerance again
delete all
option reltol=1e-3
stop when v(xdut.xcore.drv_en_h) > 1.5
resume

* switch at the sign-off's tolerance and end just after the first switch edge
delete all
option reltol=1e-4
let t_end = time[length(time) - 1] + 0.45e-6
stop when time > $&t_end
resume

write supplies.raw
rusage time
rusage accept
.endc

.end
