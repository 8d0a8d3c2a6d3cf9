* hopbridge core with its enables from the bench

* The board instantiates hb_top, so this stand-in takes that name. It holds the analog core
* alone. Sources at VDDL level through 1 kOhm stand in for the sequencer's buffered enables, and one
* at VDDH level for the supply monitor's GOOD_H. The deck sets t_bias, t_comp and t_release.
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
