* hv device with a garbled length

.subckt garbled d g s b
XGOOD d g s b sg13_hv_nmos w=1u l=0.6u
XGARBLED d g s b sg13_hv_nmos w=1u l=0..6u
.ends garbled
