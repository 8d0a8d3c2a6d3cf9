* hb_top

.subckt hb_top SW SWK FB VTHP VTHV PD CLK IREF VDDH VDDL AGND PGND

* input gates, VDDL domain
* The pad clock is stopped at the first gate while the sequencer has nothing to count, so the
* clock tree draws nothing in power-down or once awake.
XGATECLK CLK_BUF CLK CLK_RUN VDDL AGND sg13g2_and2_1
XBUFPD PD_BUF PD VDDL AGND sg13g2_buf_1

* sequencer
* The bench includes its form, co-simulated RTL or kit cells, both with these pins.
XSEQ CLK_BUF PD_BUF RESET_L BIAS_EN_Q COMP_EN_Q DRV_EN_Q PD_N_Q CLK_RUN VDDL AGND hb_sequencer

* output buffers, one per enable
XBUFBIAS BIAS_EN BIAS_EN_Q VDDL AGND sg13g2_buf_1
XBUFCOMP COMP_EN COMP_EN_Q VDDL AGND sg13g2_buf_1
XBUFDRV DRV_EN DRV_EN_Q VDDL AGND sg13g2_buf_1
XBUFPDN PD_N PD_N_Q VDDL AGND sg13g2_buf_1

* supply monitor
XMON VDDL VDDH GOOD_H RESET_L AGND hb_supply_monitor

* level shifters into the VDDH domain
XLSBIAS BIAS_EN BIAS_EN_H BIAS_EN_HB GOOD_H VDDL VDDH AGND hb_level_shifter
XLSCOMP COMP_EN COMP_EN_H COMP_EN_HB GOOD_H VDDL VDDH AGND hb_level_shifter
XLSDRV DRV_EN DRV_EN_H DRV_EN_HB GOOD_H VDDL VDDH AGND hb_level_shifter
XLSPDN PD_N PD_N_H PD_H GOOD_H VDDL VDDH AGND hb_level_shifter

* quiet-supply decoupling
* The bondwires would otherwise ring with the few femtofarads of the logic and comparators.
XDECAP VDDH VDDL AGND hb_decap

* sense pad damping
XPADDAMP SWK FB AGND PGND hb_pad_damp

* bias
XBIAS IREF BIAS_EN_H IB_PK IB_VL IB_DRV VDDH AGND hb_bias

* sense network and comparators
XSENSE SWK SNS FB AGND hb_sense
XCLAMP SNS FB PD_H AGND hb_sense_clamp
XCOMPPK SNS VTHP COMP_EN_H IB_PK OUT_PK VDDH AGND hb_comparator
XCOMPVL VTHV SNS COMP_EN_H IB_VL OUT_VL VDDH AGND hb_comparator

* driver and switches
XDRV OUT_VL OUT_PK DRV_EN_H PD_H IB_DRV GP GN SW VDDH AGND PGND hb_driver
XSW GP GN SW VDDH PGND hb_switch

* wires
CWVTHP VTHP AGND 30f ; pad to comparator
CWVTHV VTHV AGND 30f ; pad to comparator
CWOUTPK OUT_PK AGND 20f ; comparator to driver
CWOUTVL OUT_VL AGND 20f ; comparator to driver
CWCOMPEN COMP_EN_H AGND 40f ; shifter to both comparators
CWGOOD GOOD_H AGND 60f ; monitor to four shifters

.ends hb_top
