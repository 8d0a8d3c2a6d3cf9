hopbridge model: short transistor loop, idle band then an off-centre band

* thresholds above the output node, and the run's timing
* The script that writes the deck sets the step and the run's end from the model at the corner.
.param idle_top=30m idle_bottom=-30m band_top=70m band_bottom=10m
.param t_bias=20n t_comp=0.4u t_release=1u t_step=5u t_stop=8u

* The board instantiates hb_top, so the loop's macro takes that name here. It holds the analog core
* alone. Sources at VDDL level through 1 kOhm stand in for the sequencer's buffered enables, and one
* at VDDH level for the supply monitor's GOOD_H.
.subckt hb_top SW SWK FB VTHP VTHV PD CLK READY IREF VDDH VDDL AGND PGND

* enables, power-down and supply good
VBIASEN bias_en_s AGND pwl(0 0 {t_bias} 0 {t_bias+5n} {vddl})
RBIASEN bias_en_s BIAS_EN 1k
VCOMPEN comp_en_s AGND pwl(0 0 {t_comp} 0 {t_comp+5n} {vddl})
RCOMPEN comp_en_s COMP_EN 1k
VDRVEN drv_en_s AGND pwl(0 0 {t_release} 0 {t_release+5n} {vddl})
RDRVEN drv_en_s DRV_EN 1k
VPDN pd_n_s AGND pwl(0 0 {t_release} 0 {t_release+5n} {vddl})
RPDN pd_n_s PD_N 1k
VGOOD good_s AGND {vdd}
RGOOD good_s GOOD_H 1k
RREADY READY AGND 1meg

XCORE SW SWK FB VTHP VTHV IREF BIAS_EN COMP_EN DRV_EN PD_N GOOD_H VDDH VDDL AGND PGND hb_core

.ends hb_top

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
