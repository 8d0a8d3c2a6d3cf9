* hb_supply_monitor

.subckt hb_supply_monitor VDDL VDDH GOOD_H RESET_L AGND

* VDDL detector, replica load
XPLOAD DETECT AGND VDDH VDDH sg13_hv_pmos w=0.3u l=48u ; shifter load at 24 times its length, 0.6 uA

* VDDL detector, weakened replica pull-down
* These copy the shifter's pull-downs at their rated length, and their drains can reach VDDH.
XNPULL1 DETECT VDDL PULL1 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL2 PULL1 VDDL PULL2 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL3 PULL2 VDDL PULL3 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL4 PULL3 VDDL PULL4 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL5 PULL4 VDDL PULL5 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL6 PULL5 VDDL PULL6 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL7 PULL6 VDDL PULL7 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL8 PULL7 VDDL PULL8 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL9 PULL8 VDDL PULL9 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL10 PULL9 VDDL PULL10 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL11 PULL10 VDDL PULL11 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL12 PULL11 VDDL PULL12 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL13 PULL12 VDDL PULL13 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL14 PULL13 VDDL PULL14 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL15 PULL14 VDDL PULL15 AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter
XNPULL16 PULL15 VDDL AGND AGND sg13_hv_nmos w=2u l=0.6u ; shifter pull-down unit, weakened so the trip lies above every shifter

* VDDL detector, hysteresis
XNHYSTGATE HYST GOOD_H PULL2 AGND sg13_hv_nmos w=0.4u l=0.6u ; switch only, rated length
XNHYSTPULL DETECT VDDL HYST AGND sg13_hv_nmos w=0.4u l=0.6u ; widens the pull-down while good, scaled with the units

* VDDL detector, start-up hold
XPHOLD VDDH DETECT VDDH VDDH sg13_hv_pmos w=4u l=8u ; gate capacitor, keeps DETECT high while VDDH ramps

* VDDH divider
* The divider is compared with VDDL, so the VDDH trip follows VDDL by its ratio of 2.175,
* 2.61 V rising at 1.2 V. The section shorted while VDDH is good sets 0.15 V of hysteresis.
XRTOP VDDH TOP AGND rhigh w=0.5e-6 l=1411e-6 b=0 m=1 ; 4.2 MOhm, 0.4 uA at 3.6 V with the rest
XRHYST TOP TAPH AGND rhigh w=0.5e-6 l=168e-6 b=0 m=1 ; 0.5 MOhm
XRBOTTOM TAPH AGND AGND rhigh w=0.5e-6 l=1344e-6 b=0 m=1 ; 4 MOhm
XNHYSTH TOP VDDH_GOOD TAPH AGND sg13_hv_nmos w=1u l=0.6u ; well under the 0.5 MOhm once on, rated length

* VDDH comparator against VDDL
XNTAPH MIRROR TAPH COMMON AGND sg13_hv_nmos w=1u l=1u ; pair, long enough for matching, small enough for 0.2 us at 0.2 uA
XNREF SENSEH VDDL COMMON AGND sg13_hv_nmos w=1u l=1u ; pair, long enough for matching, small enough for 0.2 us at 0.2 uA
XNTAIL COMMON VDDL AGND AGND sg13_hv_nmos w=0.3u l=20u ; about 0.2 uA, gate on VDDL alone
XPMIRROR MIRROR MIRROR VDDH VDDH sg13_hv_pmos w=0.5u l=2u ; mirror load, small gates for speed
XPSENSEH SENSEH MIRROR VDDH VDDH sg13_hv_pmos w=0.5u l=2u ; mirror load, SENSEH high once TAPH passes VDDL
XNQUIETH SENSEH DETECT AGND AGND sg13_hv_nmos w=0.3u l=0.6u ; holds SENSEH low without VDDL, where the pair has no tail, rated length

* VDDH detector buffers
XPBADH BADH SENSEH VDDH VDDH sg13_hv_pmos w=0.3u l=4u ; long, limits current while SENSEH crawls
XNBADH BADH SENSEH AGND AGND sg13_hv_nmos w=0.3u l=4u ; long, limits current while SENSEH crawls
XPGOODH VDDH_GOOD BADH VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ; one gate, rated length
XNGOODH VDDH_GOOD BADH AGND AGND sg13_hv_nmos w=0.4u l=0.6u ; one gate, rated length
XPHOLDH VDDH BADH VDDH VDDH sg13_hv_pmos w=2u l=4u ; gate capacitor, keeps BADH high while VDDH ramps

* both supplies good
XPSENSE1 GOOD_MID DETECT VDDH VDDH sg13_hv_pmos w=0.6u l=4u ; long, limits current while DETECT crawls, twice as wide in series
XPSENSE2 GOOD_RAW BADH GOOD_MID VDDH sg13_hv_pmos w=0.6u l=4u ; long, limits current while BADH crawls, twice as wide in series
XNSENSE1 GOOD_RAW DETECT AGND AGND sg13_hv_nmos w=0.3u l=4u ; long, limits current while DETECT crawls
XNSENSE2 GOOD_RAW BADH AGND AGND sg13_hv_nmos w=0.3u l=4u ; long, limits current while BADH crawls

* good buffers
XPBAD BAD GOOD_RAW VDDH VDDH sg13_hv_pmos w=0.8u l=0.5u ; drives the delay switches, rated length
XNBAD BAD GOOD_RAW AGND AGND sg13_hv_nmos w=0.4u l=0.6u ; drives the delay switches, rated length
XPGOOD GOOD_H BAD VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; four shifters and wire, about 60 fF, rated length
XNGOOD GOOD_H BAD AGND AGND sg13_hv_nmos w=1.4u l=0.6u ; four shifters and wire, about 60 fF, rated length

* delay current
XPCHARGE CHARGE AGND VDDH VDDH sg13_hv_pmos w=0.3u l=32u ; about 1.5 uA, 1.8 us into 1.3 pF
XPSTART DELAY BAD CHARGE VDDH sg13_hv_pmos w=0.4u l=0.5u ; switch only, rated length
XNCLEAR DELAY BAD AGND AGND sg13_hv_nmos w=2.7u l=0.6u ; empties the delay capacitor within a few ns, rated length
XCDELAY DELAY AGND cap_cmim w=29e-6 l=29e-6 ; 1.3 pF, at least 1 us at fast_cold and at most 2 us at slow_cold to keep a re-wake within 10 us

* ready buffers
XPREADY0 READY_A DELAY VDDH VDDH sg13_hv_pmos w=0.3u l=4u ; long, limits current on the slow ramp
XNREADY0 READY_A DELAY AGND AGND sg13_hv_nmos w=0.3u l=4u ; long, limits current on the slow ramp
XPHOLDR VDDH READY_A VDDH VDDH sg13_hv_pmos w=2u l=4u ; gate capacitor, keeps READY low while VDDH ramps
XPREADY1 READY READY_A VDDH VDDH sg13_hv_pmos w=0.8u l=0.5u ; two gates, rated length
XNREADY1 READY READY_A AGND AGND sg13_hv_nmos w=0.4u l=0.6u ; two gates, rated length
XPREADY2 HOLD READY VDDH VDDH sg13_hv_pmos w=0.8u l=0.5u ; one gate, rated length
XNREADY2 HOLD READY AGND AGND sg13_hv_nmos w=0.4u l=0.6u ; one gate, rated length

* release on VDDL
* READY is inverted on VDDL, so a missing VDDH reads as not ready and the sequencer stays in
* reset with VDDL up. READY at VDDH turns the PMOS fully off.
XPRELEASE RELEASE_B READY VDDL VDDL sg13_hv_pmos w=0.6u l=0.5u ; two gates, rated length
XNRELEASE RELEASE_B READY AGND AGND sg13_hv_nmos w=0.4u l=0.6u ; two gates, rated length

* reset output on VDDL
XPRESET RESET_L RELEASE_B VDDL VDDL sg13_hv_pmos w=2.5u l=0.5u ; sequencer reset input and wire, rated length
XNRESET RESET_L RELEASE_B AGND AGND sg13_hv_nmos w=1u l=0.6u ; holds reset low without VDDH, rated length
XNRESETH RESET_L HOLD AGND AGND sg13_hv_nmos w=1.4u l=0.6u ; gate at VDDH holds reset low while VDDL ramps, rated length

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
CWTAPH TAPH AGND 5f ; wire
CWSENSEH SENSEH AGND 5f ; wire
CWGOOD GOOD_H AGND 20f ; wire
CWRELEASE RELEASE_B AGND 5f ; wire
CWRESET RESET_L AGND 10f ; wire

.ends hb_supply_monitor
