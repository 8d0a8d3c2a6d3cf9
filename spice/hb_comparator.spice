* hb_comparator

.subckt hb_comparator INP INN EN IBIAS OUT VDDH AGND
XCORE INP INN EN IBIAS OUT VDDH AGND DRAINP DRAINN DRAINP DRAINN hb_comparator_core
.ends hb_comparator

* Split the load drains onto their own ports, so the stability testbench can open the common-mode loop there.
.subckt hb_comparator_core INP INN EN IBIAS OUT VDDH AGND DRAINP DRAINN LOADP LOADN

* enable inverter
XENBP ENABLEB EN VDDH VDDH sg13_hv_pmos w=1u l=0.4u ; logic only
XENBN ENABLEB EN AGND AGND sg13_hv_nmos w=0.5u l=0.45u ; logic only

* bias input and gate switch
XBIASDIODE IBIAS IBIAS VDDH VDDH sg13_hv_pmos w=20u l=1u ng=2 ; 20 uA sunk by hb_bias
XBIASPASS IBIAS ENABLEB PBIAS VDDH sg13_hv_pmos w=2u l=0.4u ; closed while EN is high
XBIASOFF PBIAS EN VDDH VDDH sg13_hv_pmos w=1u l=0.4u ; parks every mirror off while EN is low

* tail source
XTAIL TAIL PBIAS VDDH VDDH sg13_hv_pmos w=20u l=1u ng=2 m=10 ; 200 uA, ten diode units

* input pair, own n-well on TAIL
XINP DRAINP INP TAIL TAIL sg13_hv_pmos w=144u l=0.6u ng=12 ; 0.5 mV threshold sigma each
XINN DRAINN INN TAIL TAIL sg13_hv_pmos w=144u l=0.6u ng=12 ; 0.5 mV threshold sigma each

* neutralization dummies
XNEUTP DRAINN INP DRAINN TAIL sg13_hv_pmos w=72u l=0.6u ng=6 ; two overlaps match one Cgd of the pair
XNEUTN DRAINP INN DRAINP TAIL sg13_hv_pmos w=72u l=0.6u ng=6 ; two overlaps match one Cgd of the pair

* averaged loads
XLOADP LOADP AVERAGE AGND AGND sg13_hv_nmos w=6u l=3u ; high overdrive keeps load offset and noise low
XLOADN LOADN AVERAGE AGND AGND sg13_hv_nmos w=6u l=3u ; high overdrive keeps load offset and noise low
XAVGP DRAINP AVERAGE AGND rhigh w=1u l=10.47u ; 15 kOhm, sets first stage gain and swing
XAVGN DRAINN AVERAGE AGND rhigh w=1u l=10.47u ; 15 kOhm, sets first stage gain and swing
XBYPASSP DRAINP AVERAGE cap_cmim w=2.6u l=2.6u ; 10 fF lead across the gate pole of the common-mode loop
XBYPASSN DRAINN AVERAGE cap_cmim w=2.6u l=2.6u ; 10 fF lead across the gate pole of the common-mode loop

* second stage
XSECP SECOND DRAINP AGND AGND sg13_hv_nmos w=1u l=1u ; 50 uA, small gate on the first stage
XSECN MIRROR DRAINN AGND AGND sg13_hv_nmos w=1u l=1u ; 50 uA, small gate on the first stage
XMIRRORD MIRROR MIRROR VDDH VDDH sg13_hv_pmos w=4u l=0.5u ; small, the second node swings rail to rail
XMIRRORO SECOND MIRROR VDDH VDDH sg13_hv_pmos w=4u l=0.5u ; small, the second node swings rail to rail

* third stage
XTHIRDP THIRD SECOND VDDH VDDH sg13_hv_pmos w=4u l=0.5u ; copy of the mirror diode
XTHIRDN THIRD AVERAGE AGND AGND sg13_hv_nmos w=1u l=1u ; same as XSECP, so THIRD balances at zero input

* disable clamps
XSECOFF SECOND EN VDDH VDDH sg13_hv_pmos w=1u l=0.4u ; third stage off while EN is low
XTHIRDOFF THIRD ENABLEB AGND AGND sg13_hv_nmos w=1u l=0.45u ; no floating gate in the logic

* output logic
XINVP RESULT THIRD VDDH VDDH sg13_hv_pmos w=4u l=0.4u ; fast first edge
XINVN RESULT THIRD AGND AGND sg13_hv_nmos w=2u l=0.45u ; fast first edge
XGATEPA GATED RESULT VDDH VDDH sg13_hv_pmos w=4u l=0.4u ; gate with EN
XGATEPB GATED EN VDDH VDDH sg13_hv_pmos w=4u l=0.4u ; gate with EN
XGATENA GATED RESULT STACK AGND sg13_hv_nmos w=4u l=0.45u ; series pair, doubled
XGATENB STACK EN AGND AGND sg13_hv_nmos w=4u l=0.45u ; series pair, doubled
XOUTP OUT GATED VDDH VDDH sg13_hv_pmos w=8u l=0.4u ; 50 fF driver input
XOUTN OUT GATED AGND AGND sg13_hv_nmos w=4u l=0.45u ; 50 fF driver input

* wire
CWTAIL TAIL AGND 10f
CWDRAINP DRAINP AGND 5f
CWDRAINN DRAINN AGND 5f
CWAVERAGE AVERAGE AGND 3f
CWSECOND SECOND AGND 3f
CWMIRROR MIRROR AGND 3f
CWTHIRD THIRD AGND 3f

.ends hb_comparator_core
