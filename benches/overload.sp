hopbridge overload: the band drives the output beyond the comparators' range and back

* timing and bands
* The idle band settles the loop with the output 0.06 V inside the comparators' upper range edge at
* the corner (comp bench, cm_range_high_v). A band of +30 to +90 mA then drives the output across
* the edge at the load's pace, the case of a loop filter at full scale, and a band of -90 to
* -30 mA brings it back.
.param t_bias=20n t_comp=0.4u t_release=1u
.param t_over=3.5u t_back=9.5u t_stop=13.5u
.param range_high={vdd < 3.15 ? 0.785 : (vdd < 3.45 ? 1.055 : 1.195)}
.param out_start={range_high - 0.06}

.include $ROOT/benches/hb_core_enabled.spice
.include $ROOT/spice/hb_core.spice
.include $ROOT/benches/hb_board.spice

* supplies up from the operating point, PD and CLK idle
VSUPH vddh_s 0 dc {vdd}
VSUPL vddl_s 0 dc {vddl}
VPDS pd_s 0 dc 0
VCLKS clk_s 0 dc 0

* thresholds on the output node
VTHPS thp_s out pwl(0 30m {t_over} 30m {t_over+5n} 90m {t_back} 90m {t_back+5n} -30m)
VTHVS thv_s out pwl(0 -30m {t_over} -30m {t_over+5n} 30m {t_back} 30m {t_back+5n} -90m)

* output and coupling capacitor charged to the start, so that the idle band holds the output there
.ic v(out)={vdd/2+out_start} v(load)=0

* range edge for the measurement
BEDGE range_edge 0 v={range_high}
REDGE range_edge 0 1meg

.save v(sw) v(vddh) v(pgnd) v(xdut.xcore.sns) v(fb) v(thp_s) v(thv_s) v(out)
.save v(xdut.xcore.gp) v(xdut.xcore.gn) i(lcoil) v(range_edge)
.tran 0.1n {t_stop} 0 2n

.control
set filetype=binary
run
write overload.raw
rusage time
rusage accept
.endc

.end
