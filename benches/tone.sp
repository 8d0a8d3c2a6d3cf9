hopbridge whole bridge with a 20 kHz tone

.include $ROOT/spice/hb_top.spice
.include $ROOT/spice/hb_core.spice
.include $ROOT/spice/hb_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/hb_board.spice

* timing of the run
* The tone starts at a zero crossing, where the band moves fastest, and the run ends one idle
* cycle after the crest, where the duty cycle is most extreme, so the cycle at the crest is whole.
.param t_release=0.3u t_tone=6.8u t_stop={t_tone + 12.5u + 1u}

* supplies settled, power-down released at once
* The supply ramp and the monitor's delay are shown by the idle bench, so this run starts from
* the operating point with both supplies up and PD high.
VSUPH vddh_s 0 dc {vdd}
VSUPL vddl_s 0 dc {vddl}
VPDS pd_s 0 pwl(0 {vddl} {t_release} {vddl} {t_release+5n} 0)
VCLKS clk_s 0 pulse(0 {vddl} 0.2u 1n 1n 49n 100n 62)

* thresholds, 60 mA band moved by a 20 mA tone after wake-up
VTHPS thp_s out sin(30m 20m 20k {t_tone})
VTHVS thv_s out sin(-30m 20m 20k {t_tone})

* output pre-charged to VDDH/2
.ic v(out)={vdd/2}

.save v(sw) v(vddh) v(pgnd) v(xdut.xcore.sns) v(fb) v(vthp) v(vthv) v(thp_s) v(thv_s) v(out)
.save v(xdut.xcore.gp) v(xdut.xcore.gn) v(pd) v(xdut.xcore.drv_en_h) i(vsuph) i(vsupl) i(lcoil)
.save @n.xdut.xcore.xsw.xhigh.nsg13_hv_pmos[ids] @n.xdut.xcore.xsw.xlow.nsg13_hv_nmos[ids] v(tight)

* the end of the wake-up
BTIGHT tight 0 v=time > {t_release + 4.9u} ? 1 : 0
RTIGHT tight 0 1meg

.tran 0.1n {t_stop} 0 2n

.control
set filetype=binary

* Cross the clocked wake-up at a looser tolerance, as the bridge run does, and tighten it before
* the drivers are enabled.
option reltol=1e-3
stop when v(tight) > 0.5
run
delete all
option reltol=1e-4
resume
write bridge.raw
rusage time
rusage accept
.endc

.end
