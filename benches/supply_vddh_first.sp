hopbridge supply sequencing, VDDH first, VDDL slowly after it

.include $ROOT/spice/hb_top.spice
.include $ROOT/spice/hb_core.spice
.include $ROOT/spice/hb_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/hb_board.spice

* supply timing
* The system starts cold, with the output and the coupling capacitor at 0 V. The slow VDDL ramp
* lasts 10 us rather than a millisecond to fit CI. The order in which the enables arrive depends on
* where the monitor releases the sequencer against where the shifters can flip, which the ramp rate
* does not change once it is far slower than the monitor's reset delay.
.param h_ramp=1u l_start=1.5u l_ramp=10u
VSUPH vddh_s 0 pwl(0 0 {h_ramp} {vdd})
VSUPL vddl_s 0 pwl(0 0 {l_start} 0 {l_start+l_ramp} {vddl})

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

* The run stops 0.2 us after the drivers are enabled, once the low side is on. The output
* starts at 0 V, so no valley trip follows and the low side stays on.
.tran 0.1n 40u 0 10n

.control
set filetype=binary

* cross the supply ramps and the wake-up at a loose tolerance
option reltol=1e-3
stop when v(xdut.xcore.drv_en_h) > 1.5
run

* turn the low side on at the sign-off's tolerance
delete all
option reltol=1e-4
let t_end = time[length(time) - 1] + 0.2e-6
stop when time > $&t_end
resume

write supplies.raw
rusage time
rusage accept
.endc

.end
