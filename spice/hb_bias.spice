* hb_bias

.subckt hb_bias IREF EN IBC0 IBC1 IBD VDDH AGND

* reference diode
XDIODE IREF IREF AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; 10 uA unit at 0.2 V overdrive

* comparator tails
XTAIL0A IBC0 IREF AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; unit, long for 1 % over 2 V of drain swing
XTAIL0B IBC0 IREF AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; second unit for 20 uA
XTAIL1A IBC1 IREF AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; unit
XTAIL1B IBC1 IREF AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; second unit for 20 uA

* driver bias
XDRIVE IBD IREF AGND AGND sg13_hv_nmos w=36u l=8u ng=2 m=1 ; one unit for 10 uA

* enable
* While EN is low the gate line is shorted to AGND, which turns every output off and
* takes IREF to ground without letting the pin float up to the source's compliance.
XENINVP ENB EN VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 m=1 ; light load on EN
XENINVN ENB EN AGND AGND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; light load on EN
XOFF IREF ENB AGND AGND sg13_hv_nmos w=2u l=0.45u ng=1 m=1 ; 10 uA at under 20 mV

* wire
CWIREF IREF AGND 20f ; gate line along six units
CWENB ENB AGND 5f ; local
CWIBC0 IBC0 AGND 20f ; route to the peak comparator
CWIBC1 IBC1 AGND 20f ; route to the valley comparator
CWIBD IBD AGND 20f ; route to the driver

.ends hb_bias
