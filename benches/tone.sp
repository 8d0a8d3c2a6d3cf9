hopbridge whole bridge with a 20 kHz tone

.include $ROOT/spice/hb_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/hb_board.spice

* timing of the run
.param t_ramp=1u t_release=2.5u t_tone=9u t_stop=34.5u

* supplies, power-down and clock
VSUPH vddh_s 0 pwl(0 0 {t_ramp} {vdd})
VSUPL vddl_s 0 pwl(0 0 {t_ramp} {vddl})
VPDS pd_s 0 pwl(0 0 {t_ramp} {vddl} {t_release} {vddl} {t_release+5n} 0)
VCLKS clk_s 0 pulse(0 {vddl} {t_ramp} 1n 1n 49n 100n)

* thresholds, 60 mA band moved by a 20 mA tone after wake-up
VTHPS thp_s out sin(30m 20m 20k {t_tone})
VTHVS thv_s out sin(-30m 20m 20k {t_tone})

.save v(sw) v(vddh) v(pgnd) v(xdut.sns) v(fb) v(vthp) v(vthv) v(thp_s) v(thv_s) v(out)
.save v(xdut.gp) v(xdut.gn) v(pd) v(xdut.drv_en_h) i(vsuph) i(vsupl) i(lcoil)

.tran 0.1n {t_stop} 0 2n

.control
set filetype=binary
run
write bridge.raw
rusage time
rusage accept
.endc

.end
