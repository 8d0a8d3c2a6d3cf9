hopbridge model: short transistor loop with an off-centre band

* thresholds above the output node, and the run's timing
* The run's end follows the corner's sense time constant and is set by the script that writes the deck.
.param band_top=70m band_bottom=10m
.param t_bias=20n t_comp=0.4u t_release=1u t_stop=8u

* The board instantiates hb_top, so the loop's own macro takes that name here. It leaves out the
* sequencer, the level shifters and the supply monitor, and four sources at VDDH level through
* 1 kOhm stand in for the shifters' outputs.
.subckt hb_top SW SWK FB VTHP VTHV PD CLK IREF VDDH VDDL AGND PGND

* enables and power-down
VBIASEN bias_en_s AGND pwl(0 0 {t_bias} 0 {t_bias+5n} {vdd})
RBIASEN bias_en_s BIAS_EN_H 1k
VCOMPEN comp_en_s AGND pwl(0 0 {t_comp} 0 {t_comp+5n} {vdd})
RCOMPEN comp_en_s COMP_EN_H 1k
VDRVEN drv_en_s AGND pwl(0 0 {t_release} 0 {t_release+5n} {vdd})
RDRVEN drv_en_s DRV_EN_H 1k
VPDH pd_h_s AGND pwl(0 {vdd} {t_release} {vdd} {t_release+5n} 0)
RPDH pd_h_s PD_H 1k

* quiet-supply decoupling and sense pad damping
XDECAP VDDH VDDL AGND hb_decap
XPADDAMP SWK FB AGND PGND hb_pad_damp

* bias, sense network and comparators
XBIAS IREF BIAS_EN_H IB_PK IB_VL IB_DRV VDDH AGND hb_bias
XSENSE SWK SNS FB AGND hb_sense
XCLAMP SNS FB PD_H AGND hb_sense_clamp
XCOMPPK SNS VTHP COMP_EN_H IB_PK OUT_PK VDDH AGND hb_comparator
XCOMPVL VTHV SNS COMP_EN_H IB_VL OUT_VL VDDH AGND hb_comparator

* driver and switches
XDRV OUT_VL OUT_PK DRV_EN_H PD_H IB_DRV GP GN SW VDDH AGND PGND hb_driver
XSW GP GN SW VDDH PGND hb_switch

* wires
CWVTHP VTHP AGND 30f
CWVTHV VTHV AGND 30f
CWOUTPK OUT_PK AGND 20f
CWOUTVL OUT_VL AGND 20f
CWCOMPEN COMP_EN_H AGND 40f

.ends hb_top

.include $ROOT/benches/hb_board.spice

* supplies up from the operating point, PD and CLK idle
VSUPH vddh_s 0 dc {vdd}
VSUPL vddl_s 0 dc {vddl}
VPDS pd_s 0 dc 0
VCLKS clk_s 0 dc 0

* thresholds on the output node
VTHPS thp_s out dc {band_top}
VTHVS thv_s out dc {band_bottom}

* output pre-charged below VDDH/2 by the script, so that its drift while the coil's mean current
* charges it carries the measured cycles across VDDH/2
.param out_start=0
.ic v(out)={vdd/2+out_start}

.save v(sw) v(vddh) v(pgnd) v(xdut.sns) v(fb) v(vthp) v(vthv) v(thp_s) v(thv_s) v(out)
.save v(xdut.gp) v(xdut.gn) i(lcoil)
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
