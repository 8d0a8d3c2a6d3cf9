hopbridge model: short transistor loop, idle band then an off-centre band

* thresholds above the output node, and the run's timing
* The script that writes the deck sets the step and the run's end from the model at the corner.
.param idle_top=30m idle_bottom=-30m band_top=70m band_bottom=10m
.param t_bias=20n t_comp=0.4u t_release=1u t_step=5u t_stop=8u

.include $ROOT/benches/hb_core_enabled.spice

.include $ROOT/spice/hb_core.spice
.include $ROOT/benches/hb_board.spice

* supplies up from the operating point, PD and CLK idle
VSUPH vddh_s 0 dc {vdd}
VSUPL vddl_s 0 dc {vddl}
VPDS pd_s 0 dc 0
VCLKS clk_s 0 dc 0

* thresholds on the output node, stepped from the idle band to the off-centre band
VTHPS thp_s out pwl(0 {idle_top} {t_step} {idle_top} {t_step+5n} {band_top})
VTHVS thv_s out pwl(0 {idle_bottom} {t_step} {idle_bottom} {t_step+5n} {band_bottom})

* output pre-charged below VDDH/2 by the script, so that its drift while the off-centre band's mean
* current charges it carries the measured cycles across VDDH/2
.param out_start=0
.ic v(out)={vdd/2+out_start}

.save v(sw) v(vddh) v(pgnd) v(xdut.xcore.sns) v(fb) v(vthp) v(vthv) v(thp_s) v(thv_s) v(out)
.save v(xdut.xcore.gp) v(xdut.xcore.gn) i(lcoil)
.tran 0.1n {t_stop} 0 2n

.control
set num_threads=1
set filetype=binary
run
write loop.raw
rusage time
rusage accept
.endc

.end
