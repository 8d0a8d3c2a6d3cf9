* hb_level_shifter

.subckt hb_level_shifter IN OUT OUTB VDDL_GOOD VDDL VDDH AGND

* Every device is at the hv gate's rated length or longer (0.6 um NMOS, 0.5 um PMOS), widths
* scaled with the length. The longer pull-downs raise the lowest VDDL that flips by 40 to 80 mV.

* input complement
XPINV INB IN VDDL VDDL sg13_hv_pmos w=2.5u l=0.5u ; drives one pull-down gate
XNINV INB IN AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; drives one pull-down gate

* good complement
XPGOOD GOODB VDDL_GOOD VDDH VDDH sg13_hv_pmos w=0.63u l=0.5u ; static force path
XNGOOD GOODB VDDL_GOOD AGND AGND sg13_hv_nmos w=0.4u l=0.6u ; static force path

* cross-coupled loads
XPSETB SETB SET VDDH VDDH sg13_hv_pmos w=0.3u l=2u ; weak, so 1.08 V pull-downs win at ss -40 C
XPSET SET SETB VDDH VDDH sg13_hv_pmos w=0.3u l=2u ; weak, so 1.08 V pull-downs win at ss -40 C

* pull-downs
XNIN SETB IN GATED AGND sg13_hv_nmos w=5.33u l=0.6u ; overpowers the 0.3/2 load at 1.08 V
XNGATE GATED VDDL_GOOD AGND AGND sg13_hv_nmos w=5.33u l=0.6u ; VDDH gate drive, small series drop
XNINB SET INB AGND AGND sg13_hv_nmos w=5.33u l=0.6u ; overpowers the 0.3/2 load at 1.08 V
XNFORCE SET GOODB AGND AGND sg13_hv_nmos w=1.33u l=0.6u ; holds the off state while VDDL is not good

* output inverters
XPOUT OUT SETB VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; 1 ns edge into 100 fF
XNOUT OUT SETB AGND AGND sg13_hv_nmos w=1.33u l=0.6u ; 1 ns edge into 100 fF
XPOUTB OUTB SET VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; 1 ns edge into 100 fF
XNOUTB OUTB SET AGND AGND sg13_hv_nmos w=1.33u l=0.6u ; 1 ns edge into 100 fF

* wire
CWSET SET AGND 2f ; wire
CWSETB SETB AGND 2f ; wire

.ends hb_level_shifter
