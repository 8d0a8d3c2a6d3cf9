* hb_supply_monitor

.subckt hb_supply_monitor VDDL VDDH GOOD_H RESET_L AGND

* replica load
XPLOAD DETECT AGND VDDH VDDH sg13_hv_pmos w=0.3u l=48u ; shifter load at 24 times its length, 0.6 uA

* weakened replica pull-down
XNPULL1 DETECT VDDL PULL1 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL2 PULL1 VDDL PULL2 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL3 PULL2 VDDL PULL3 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL4 PULL3 VDDL PULL4 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL5 PULL4 VDDL PULL5 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL6 PULL5 VDDL PULL6 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL7 PULL6 VDDL PULL7 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL8 PULL7 VDDL PULL8 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL9 PULL8 VDDL PULL9 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL10 PULL9 VDDL PULL10 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL11 PULL10 VDDL PULL11 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL12 PULL11 VDDL PULL12 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL13 PULL12 VDDL PULL13 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL14 PULL13 VDDL PULL14 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL15 PULL14 VDDL PULL15 AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL16 PULL15 VDDL AGND AGND sg13_hv_nmos w=1.5u l=0.45u ; shifter pull-down unit, weakened so the trip lies above every shifter

* hysteresis
XNHYSTGATE HYST GOOD_H PULL2 AGND sg13_hv_nmos w=0.3u l=0.45u ; switch only
XNHYSTPULL DETECT VDDL HYST AGND sg13_hv_nmos w=0.3u l=0.45u ; widens the pull-down while good, for hysteresis

* start-up hold
XPHOLD VDDH DETECT VDDH VDDH sg13_hv_pmos w=4u l=8u ; gate capacitor, keeps DETECT high while VDDH ramps

* good buffers
XPSENSE GOOD_RAW DETECT VDDH VDDH sg13_hv_pmos w=0.3u l=4u ; long, limits current while DETECT crawls
XNSENSE GOOD_RAW DETECT AGND AGND sg13_hv_nmos w=0.3u l=4u ; long, limits current while DETECT crawls
XPBAD BAD GOOD_RAW VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ; drives the delay switches
XNBAD BAD GOOD_RAW AGND AGND sg13_hv_nmos w=0.3u l=0.45u ; drives the delay switches
XPGOOD GOOD_H BAD VDDH VDDH sg13_hv_pmos w=2u l=0.4u ; four shifters and wire, about 60 fF
XNGOOD GOOD_H BAD AGND AGND sg13_hv_nmos w=1u l=0.45u ; four shifters and wire, about 60 fF

* delay current
XPCHARGE CHARGE AGND VDDH VDDH sg13_hv_pmos w=0.3u l=32u ; about 1.5 uA, 2.7 us into 2 pF
XPSTART DELAY BAD CHARGE VDDH sg13_hv_pmos w=0.3u l=0.4u ; switch only
XNCLEAR DELAY BAD AGND AGND sg13_hv_nmos w=2u l=0.45u ; empties the delay capacitor within a few ns
XCDELAY DELAY AGND cap_cmim w=36e-6 l=36e-6 ; 2 pF

* ready buffers
XPREADY0 READY_A DELAY VDDH VDDH sg13_hv_pmos w=0.3u l=4u ; long, limits current on the slow ramp
XNREADY0 READY_A DELAY AGND AGND sg13_hv_nmos w=0.3u l=4u ; long, limits current on the slow ramp
XPREADY1 READY READY_A VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ; one gate
XNREADY1 READY READY_A AGND AGND sg13_hv_nmos w=0.3u l=0.45u ; one gate
XPREADY2 HOLD READY VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ; one gate
XNREADY2 HOLD READY AGND AGND sg13_hv_nmos w=0.3u l=0.45u ; one gate

* reset output on VDDL
XPRESET RESET_L HOLD VDDL VDDL sg13_hv_pmos w=2u l=0.4u ; sequencer reset input and wire
XNRESET RESET_L HOLD AGND AGND sg13_hv_nmos w=1u l=0.45u ; gate at VDDH holds reset low while VDDL ramps

* wire
CWPULL1 PULL1 AGND 1f ; wire
CWPULL2 PULL2 AGND 1f ; wire
CWPULL3 PULL3 AGND 1f ; wire
CWPULL4 PULL4 AGND 1f ; wire
CWPULL5 PULL5 AGND 1f ; wire
CWPULL6 PULL6 AGND 1f ; wire
CWPULL7 PULL7 AGND 1f ; wire
CWPULL8 PULL8 AGND 1f ; wire
CWPULL9 PULL9 AGND 1f ; wire
CWPULL10 PULL10 AGND 1f ; wire
CWPULL11 PULL11 AGND 1f ; wire
CWPULL12 PULL12 AGND 1f ; wire
CWPULL13 PULL13 AGND 1f ; wire
CWPULL14 PULL14 AGND 1f ; wire
CWPULL15 PULL15 AGND 1f ; wire
CWDETECT DETECT AGND 5f ; wire
CWGOOD GOOD_H AGND 20f ; wire
CWRESET RESET_L AGND 10f ; wire

.ends hb_supply_monitor
