hopbridge supply sequencing, VDDL dropped while running

.include $ROOT/spice/hb_top.spice
.include $ROOT/spice/hb_core.spice
.include $ROOT/spice/hb_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/hb_board.spice

* supply timing
* VDDL drops 0.4 us after the first valley trip at slow_cold, where the drivers are enabled at
* 9.2 us and the high side first turns on at 9.6 us, so the bridge is switching when it drops.
.param h_start=0 h_ramp=1u l_start=0 l_ramp=1u l_drop=10u

* supplies with PD held low, clock running from the start
VSUPH vddh_s 0 pwl(0 0 {h_start} 0 {h_start+h_ramp} {vdd})
VSUPL vddl_s 0 pwl(0 0 {l_start} 0 {l_start+l_ramp} {vddl} {l_drop} {vddl} {l_drop+1u} 0)
VPDS pd_s 0 dc 0
VCLKS clk_s 0 pulse(0 {vddl} 0 1n 1n 49n 100n)
VTHPS thp_s out dc 30m
VTHVS thv_s out dc -30m

* output pre-charged to VDDH/2
.ic v(out)={vdd/2}

.save v(sw) v(vddh) v(pgnd) v(xdut.xcore.gp) v(xdut.xcore.gn)
.save v(xdut.xcore.bias_en_h) v(xdut.xcore.comp_en_h) v(xdut.xcore.drv_en_h)

.tran 0.1n 12u 0 2n

.control
set filetype=binary
run
write supplies.raw
rusage time
rusage accept
.endc

.end
