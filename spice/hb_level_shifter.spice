* hb_level_shifter

.subckt hb_level_shifter IN OUT OUTB VDDL_GOOD VDDL VDDH AGND

* input complement
XPINV INB IN VDDL VDDL sg13_hv_pmos w=2u l=0.4u ; drives one pull-down gate
XNINV INB IN AGND AGND sg13_hv_nmos w=0.5u l=0.45u ; drives one pull-down gate

* good complement
XPGOOD GOODB VDDL_GOOD VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u ; static force path
XNGOOD GOODB VDDL_GOOD AGND AGND sg13_hv_nmos w=0.3u l=0.45u ; static force path

* cross-coupled loads
XPSETB SETB SET VDDH VDDH sg13_hv_pmos w=0.3u l=2u ; weak, so 1.08 V pull-downs win at ss -40 C
XPSET SET SETB VDDH VDDH sg13_hv_pmos w=0.3u l=2u ; weak, so 1.08 V pull-downs win at ss -40 C

* pull-downs
XNIN SETB IN GATED AGND sg13_hv_nmos w=4u l=0.45u ; overpowers the 0.3/2 load at 1.08 V
XNGATE GATED VDDL_GOOD AGND AGND sg13_hv_nmos w=4u l=0.45u ; VDDH gate drive, small series drop
XNINB SET INB AGND AGND sg13_hv_nmos w=4u l=0.45u ; overpowers the 0.3/2 load at 1.08 V
XNFORCE SET GOODB AGND AGND sg13_hv_nmos w=1u l=0.45u ; holds the off state while VDDL is not good

* output inverters
XPOUT OUT SETB VDDH VDDH sg13_hv_pmos w=2u l=0.4u ; 1 ns edge into 100 fF
XNOUT OUT SETB AGND AGND sg13_hv_nmos w=1u l=0.45u ; 1 ns edge into 100 fF
XPOUTB OUTB SET VDDH VDDH sg13_hv_pmos w=2u l=0.4u ; 1 ns edge into 100 fF
XNOUTB OUTB SET AGND AGND sg13_hv_nmos w=1u l=0.45u ; 1 ns edge into 100 fF

* wire
CWSET SET AGND 2f ; wire
CWSETB SETB AGND 2f ; wire

.ends hb_level_shifter
