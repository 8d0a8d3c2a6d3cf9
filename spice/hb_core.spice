* hb_core

.subckt hb_core SW SWK FB VTHP VTHV IREF BIAS_EN COMP_EN DRV_EN PD_N GOOD_H VDDH VDDL AGND PGND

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

.ends hb_core
