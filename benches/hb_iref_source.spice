* reference current source of the board

* A cascoded hv PMOS mirror stands in for the chip's 10 uA reference. Its output runs from a
* supply of its own, so a bench counts what the IREF pin takes, and its compliance stops the pin
* near that supply once the macro opens it.
.subckt hb_iref_source OUT SUPPLY REFSUPPLY
IREFSET GATE_C 0 10u
XDIODE GATE GATE REFSUPPLY REFSUPPLY sg13_hv_pmos w=10u l=4u ; long, to match the output
XDIODE_C GATE_C GATE_C GATE GATE sg13_hv_pmos w=10u l=1u ; cascode diode, same drain voltage on both
XOUT MID GATE SUPPLY SUPPLY sg13_hv_pmos w=10u l=4u ; copy of the diode
XOUT_C OUT GATE_C MID MID sg13_hv_pmos w=10u l=1u ; cascode, output resistance
.ends hb_iref_source
