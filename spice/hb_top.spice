* hb_top

.subckt hb_top SW SWK FB VTHP VTHV PD CLK READY IREF VDDH VDDL AGND PGND

* input gates, VDDL domain
* The pad clock is stopped at the first gate while the sequencer has nothing to count, so the
* clock tree draws nothing in power-down or once awake.
XGATECLK CLK_BUF CLK CLK_RUN VDDL AGND sg13g2_and2_1
XBUFPD PD_BUF PD VDDL AGND sg13g2_buf_1

* sequencer
* The bench includes its form, co-simulated RTL or kit cells, both with these pins.
XSEQ CLK_BUF PD_BUF RESET_L BIAS_EN_Q COMP_EN_Q DRV_EN_Q PD_N_Q CLK_RUN READY_Q VDDL AGND hb_sequencer

* output buffers, one per enable
XBUFBIAS BIAS_EN BIAS_EN_Q VDDL AGND sg13g2_buf_1
XBUFCOMP COMP_EN COMP_EN_Q VDDL AGND sg13g2_buf_1
XBUFDRV DRV_EN DRV_EN_Q VDDL AGND sg13g2_buf_1
XBUFPDN PD_N PD_N_Q VDDL AGND sg13g2_buf_1

* ready output, sized for a pad
XBUFREADY READY READY_Q VDDL AGND sg13g2_buf_4

* supply monitor
XMON VDDL VDDH GOOD_H RESET_L AGND hb_supply_monitor

* analog core
* Every bench that includes this file includes spice/hb_core.spice too.
XCORE SW SWK FB VTHP VTHV IREF BIAS_EN COMP_EN DRV_EN PD_N GOOD_H VDDH VDDL AGND PGND hb_core

.ends hb_top
