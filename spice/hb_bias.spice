* hb_bias

.subckt hb_bias IREF EN IBC0 IBC1 IBD VDDH AGND

* reference pass
* The pin opens in power-down, so the chip's reference stops at its own compliance instead of
* flowing into AGND. The gate sees VDDH against a pin that can rise to VDDH.
XPASS IREF EN GATE AGND sg13_hv_nmos w=2u l=0.6u ng=1 m=1 ; rated length, about 30 mV at 10 uA

* reference diode
XDIODE GATE GATE AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; 10 uA unit at 0.2 V overdrive

* comparator tails
XTAIL0A IBC0 GATE AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; unit, long for 1 % over 2 V of drain swing
XTAIL0B IBC0 GATE AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; second unit for 20 uA
XTAIL1A IBC1 GATE AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; unit
XTAIL1B IBC1 GATE AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; second unit for 20 uA

* driver bias
XDRIVE IBD GATE AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; one unit for 10 uA

* enable
XENINVP ENB EN VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; light load on EN, rated length
XENINVN ENB EN AGND AGND sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 ; light load on EN, rated length
XOFF GATE ENB AGND AGND sg13_hv_nmos w=1u l=0.6u ng=1 m=1 ; parks every mirror gate while the pass is open

* wire
CWIREF IREF AGND 5f ; pin to the pass device
CWGATE GATE AGND 20f ; gate line along six units
CWENB ENB AGND 5f ; local
CWIBC0 IBC0 AGND 20f ; route to the peak comparator
CWIBC1 IBC1 AGND 20f ; route to the valley comparator
CWIBD IBD AGND 20f ; route to the driver

.ends hb_bias
