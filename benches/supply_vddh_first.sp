hopbridge supply sequencing, VDDH first, VDDL slowly after it

.include $ROOT/spice/hb_top.spice
.include $ROOT/spice/hb_core.spice
.include $ROOT/spice/hb_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/hb_board.spice

* supply timing
* The slow VDDL ramp lasts 10 us rather than a millisecond to fit CI. The order in which the
* enables arrive depends on where the monitor releases the sequencer against where the shifters
* can flip, which the ramp rate does not change once it is far slower than the 1 us reset delay.
.param h_start=0 h_ramp=1u l_start=1.5u l_ramp=10u l_drop=1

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

* The run ends just after the first valley trip has turned the high side on at slow_cold, where
* the drivers are enabled at 18.4 us and the high side turns on at 18.8 us. The sequencing rows need
* no more switching, and steady switching is held by the bridge bench at every corner.
.tran 0.1n 18.9u 0 2n

.control
set filetype=binary
run
write supplies.raw
rusage time
rusage accept
.endc

.end
