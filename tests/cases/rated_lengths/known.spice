* known hv lengths

* top level, below
XTOP d g s b sg13_hv_nmos w=1u l=0.45u

.subckt above d g s b
* XCOMMENT d g s b sg13_hv_nmos w=1u l=0.1u
XNLONG d g s b sg13_hv_nmos w=1u l=0.7u ; XFAKE d g s b sg13_hv_nmos l=0.1u
XPLONG d g s b sg13_hv_pmos w=0.3u l=2u
XNRATED d g s b sg13_hv_nmos w=1u l=6e-7
XPRATED d g s b sg13_hv_pmos w=1u l=0.5um
XNLV d g s b sg13_lv_nmos w=1u l=0.13u
RLOAD d s 1k
.ends above

.subckt below d g s b
XNSHORT d g s b sg13_hv_nmos w=1u l=0.45u
XPSHORT d g s b sg13_hv_pmos w=2u l=4E-7 ng=2
XNCONT d g s b sg13_hv_nmos
+ w=4u
+ l=599n m=2
XPUPPER d g s b SG13_HV_PMOS W=1U L=0.499U
XPNANO d g s b sg13_hv_pmos w=1u l=450n
.ends below
