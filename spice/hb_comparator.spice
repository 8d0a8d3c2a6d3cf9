* hb_comparator

.subckt hb_comparator INP INN EN IBIAS OUT VDDH AGND
XCORE INP INN EN IBIAS OUT VDDH AGND DRAINP DRAINN DRAINP DRAINN hb_comparator_core
.ends hb_comparator

* Split the load drains onto their own ports, so the stability testbench can open the common-mode loop there.
.subckt hb_comparator_core INP INN EN IBIAS OUT VDDH AGND DRAINP DRAINN LOADP LOADN

* enable inverter
XENBP ENABLEB EN VDDH VDDH sg13_hv_pmos w=1u l=0.5u ; rated length, EN swings to VDDH
XENBN ENABLEB EN AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; rated length, EN swings to VDDH

* bias input and gate switch
XBIASDIODE IBIAS IBIAS VDDH VDDH sg13_hv_pmos w=20u l=1u ng=2 ; 20 uA sunk by hb_bias
XBIASPASS IBIAS ENABLEB PBIAS VDDH sg13_hv_pmos w=2u l=0.5u ; closed while EN is high, rated length
XBIASOFF PBIAS EN VDDH VDDH sg13_hv_pmos w=1u l=0.5u ; parks every mirror off while EN is low, rated length

* nmos bias
XNBIASFEED NBIAS PBIAS VDDH VDDH sg13_hv_pmos w=5u l=1u ; 5 uA, quarter of the diode
XNBIASDIODE NBIAS NBIAS AGND AGND sg13_hv_nmos w=2u l=2u ; unit for every nmos source
XNBIASOFF NBIAS ENABLEB AGND AGND sg13_hv_nmos w=1u l=0.6u ; no floating gate while EN is low, rated length

* Keep added capacitance off TAIL and keep the dummies in the pair's well. Tied to a supply, either
* one carries the bounce at each switch edge through the pair's gates into the threshold pin.
XTAIL TAIL PBIAS VDDH VDDH sg13_hv_pmos w=20u l=1u ng=2 m=10 ; 200 uA, ten diode units

* input pair, own n-well on TAIL
XINP DRAINP INP TAIL TAIL sg13_hv_pmos w=240u l=0.8u ng=20 ; 0.8 um L cuts length-mismatch offset, 192 um2 balances flicker against Cgs
XINN DRAINN INN TAIL TAIL sg13_hv_pmos w=240u l=0.8u ng=20 ; 0.8 um L cuts length-mismatch offset, 192 um2 balances flicker against Cgs

* neutralization dummies
XNEUTP DRAINN INP DRAINN TAIL sg13_hv_pmos w=120u l=0.8u ng=10 ; two overlaps match one Cgd of the pair
XNEUTN DRAINP INN DRAINP TAIL sg13_hv_pmos w=120u l=0.8u ng=10 ; two overlaps match one Cgd of the pair

* averaged loads
XLOADP LOADP AVERAGE AGND AGND sg13_hv_nmos w=27u l=9u ng=4 ; high overdrive and 243 um2 keep load noise low
XLOADN LOADN AVERAGE AGND AGND sg13_hv_nmos w=27u l=9u ng=4 ; high overdrive and 243 um2 keep load noise low
XAVGP DRAINP AVERAGE AGND rppd w=1u l=42u ; 10.8 kOhm, a tenth more first-stage gain holds down second-stage noise at low rppd
XAVGN DRAINN AVERAGE AGND rppd w=1u l=42u ; 10.8 kOhm, a tenth more first-stage gain holds down second-stage noise at low rppd
XBYPASSP DRAINP AVERAGE cap_cmim w=2u l=2u ; 6 fF lead across the gate pole of the common-mode loop
XBYPASSN DRAINN AVERAGE cap_cmim w=2u l=2u ; 6 fF lead across the gate pole of the common-mode loop

* second stage pair
XSECONDP LEFT DRAINP SECONDTAIL AGND sg13_hv_nmos w=36u l=0.6u ng=4 ; near weak inversion, gm over the mirrors, rated length for 3.2 V gate-drain while disabled
XSECONDN RIGHT DRAINN SECONDTAIL AGND sg13_hv_nmos w=36u l=0.6u ng=4 ; near weak inversion, gm over the mirrors, rated length for 3.2 V gate-drain while disabled
XSECONDTAIL SECONDTAIL NBIAS AGND AGND sg13_hv_nmos w=4u l=2u m=6 ; 60 uA, twelve units

* diode loads and output mirrors
XLEFTDIODE LEFT LEFT VDDH VDDH sg13_hv_pmos w=4.2u l=1u ; 4.2 um2 halves the flicker, the diode pole still fast
XRIGHTDIODE RIGHT RIGHT VDDH VDDH sg13_hv_pmos w=4.2u l=1u ; 4.2 um2 halves the flicker, the diode pole still fast
XLEFTCOPY TURN LEFT VDDH VDDH sg13_hv_pmos w=4.2u l=1u ; copy of the left diode
XRIGHTCOPY SECOND RIGHT VDDH VDDH sg13_hv_pmos w=4.2u l=1u ; copy of the right diode
XTURNDIODE TURN TURN AGND AGND sg13_hv_nmos w=3u l=0.7u ; sets the balance level of SECOND
XTURNCOPY SECOND TURN AGND AGND sg13_hv_nmos w=3u l=0.7u ; copy of the turn diode

* The load returns SECOND to the turn diode, so SECOND rests near the third stage's trip level
* instead of at a rail, and a slow ramp finds it already there.
XSECONDLOAD SECOND TURN AGND rhigh w=1u l=60u ; 89 kOhm, second stage gain 19

* Feed the third-stage load from its own diode. A load gate on PBIAS would carry the 3 V swing of
* THIRD into the tail current and the drains' common mode, and from there to the threshold pin.
XTHIRDFEED THIRDBIAS NBIAS AGND AGND sg13_hv_nmos w=1.95u l=2u ; 5 uA, narrowed 5 % for its high drain voltage
XTHIRDDIODE THIRDBIAS THIRDBIAS VDDH VDDH sg13_hv_pmos w=1u l=0.5u ; unit of the third-stage load

* third stage
XTHIRDN THIRD SECOND AGND AGND sg13_hv_nmos w=3u l=0.7u ; copy of the turn diode, balanced at zero input
XTHIRDLOAD THIRD THIRDBIAS VDDH VDDH sg13_hv_pmos w=1u l=0.5u m=6 ; 30 uA, small drain on THIRD

* disable clamps
XSECONDOFF SECOND ENABLEB AGND AGND sg13_hv_nmos w=1u l=0.6u ; third stage off while EN is low, rated length
XTHIRDOFF THIRD ENABLEB AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; no floating gate in the logic, rated length

* output logic
XINVP RESULT THIRD VDDH VDDH sg13_hv_pmos w=1u l=0.5u ; small load on THIRD, rated length
XINVN RESULT THIRD AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; small load on THIRD, rated length
XGATEPA GATED RESULT VDDH VDDH sg13_hv_pmos w=2u l=0.5u ; gate with EN, rated length
XGATEPB GATED EN VDDH VDDH sg13_hv_pmos w=2u l=0.5u ; gate with EN, rated length
XGATENA GATED RESULT STACK AGND sg13_hv_nmos w=2u l=0.6u ; series pair, doubled, rated length
XGATENB STACK EN AGND AGND sg13_hv_nmos w=2u l=0.6u ; series pair, doubled, rated length
XOUTP OUT GATED VDDH VDDH sg13_hv_pmos w=8u l=0.5u ; 50 fF driver input, rated length
XOUTN OUT GATED AGND AGND sg13_hv_nmos w=4u l=0.6u ; 50 fF driver input, rated length

.ends hb_comparator_core
