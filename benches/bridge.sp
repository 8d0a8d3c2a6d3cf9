hopbridge whole bridge at idle

.include $ROOT/spice/hb_top.spice
.include $ROOT/spice/hb_core.spice
.include $ROOT/spice/hb_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/hb_board.spice

* timing of the run
* PD is released once the supply monitor has let the sequencer go at every corner. The idle
* stretch holds about 13.9 cycles at the corner's own frequency, which follows VDDH and the sense
* time constant. rhigh falls by 2300 ppm/K, so a hot corner switches about 40 % faster than a cold
* one at the same supply. A parameter cannot read the temperature, so PD's entry and the end of
* the run come from behavioural sources that can.
.param t_ramp=1u t_release=6.5u
.param t_idle_cold={vdd < 3.15 ? 18.5u : (vdd < 3.45 ? 11u : 7.9u)}
.param t_idle_hot={vdd < 3.15 ? 13u : (vdd < 3.45 ? 11u : 5.7u)}
.param t_entry_cold={t_release + 5.5u + t_idle_cold} t_entry_hot={t_release + 5.5u + t_idle_hot}
.param t_stop={t_entry_cold + 0.8u}

* supplies, power-down and clock
* The run starts as a wake-up does, with VDDH up, PD high and the output held by the hold
* divider at its operating point. Only VDDL ramps.
VSUPH vddh_s 0 dc {vdd}
VSUPL vddl_s 0 pwl(0 0 {t_ramp} {vddl})
VPDS pd_s pd_entry pwl(0 0 {t_ramp} {vddl} {t_release} {vddl} {t_release+5n} 0)
BPDENTRY pd_entry 0 v={vddl}*min(max((time - (temper > 75 ? {t_entry_hot} : {t_entry_cold}))/5n, 0), 1)
BDONE done 0 v=time > (temper > 75 ? {t_entry_hot} : {t_entry_cold}) + 0.8u ? 1 : 0
RDONE done 0 1meg
BTIGHT tight 0 v=time > {t_release + 4.9u} ? 1 : 0
RTIGHT tight 0 1meg
* The clock runs from just before release until the sequencer has gated it off.
VCLKS clk_s 0 pulse(0 {vddl} {t_release - 0.3u} 1n 1n 49n 100n 60)

* thresholds, 60 mA band on the output node
* make offcentre moves the band wholly above zero through these two parameters.
.param band_top=30m band_bottom=-30m
VTHPS thp_s out dc {band_top}
VTHVS thv_s out dc {band_bottom}

.save v(sw) v(vddh) v(pgnd) v(xdut.xcore.sns) v(fb) v(vthp) v(vthv) v(thp_s) v(thv_s) v(out)
.save v(xdut.xcore.gp) v(xdut.xcore.gn) v(pd) v(xdut.xcore.drv_en_h) i(vsuph) i(vsupl) i(lcoil)
.save @n.xdut.xcore.xsw.xhigh.nsg13_hv_pmos[ids] @n.xdut.xcore.xsw.xlow.nsg13_hv_nmos[ids] v(done) v(tight)

.tran 0.1n {t_stop} 0 2n

.control
set filetype=binary

* Cross the supply ramp and the clocked wake-up at a looser tolerance, and tighten it 0.35 us
* before the drivers are enabled. This took the typical run from 45,096 to 38,556 points.
option reltol=1e-3
stop when v(tight) > 0.5
run
delete all
option reltol=1e-4
stop when v(done) > 0.5
resume
write bridge.raw
rusage time
rusage accept
.endc

.end
