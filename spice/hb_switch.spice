* hb_switch

.subckt hb_switch GP GN SW VDDH PGND

* high side
* Each side is one instance with m=4 in place of four copies, because no mismatch matters in the
* array and the transient then evaluates one model instead of four.
XHIGH SW GP VDDH VDDH sg13_hv_pmos w=1400u l=0.5u ng=140 m=4 ; rated length, 1.7 Ohm at slow_hot, 10 um fingers (the model's widest)

* low side
XLOW SW GN PGND PGND sg13_hv_nmos w=480u l=0.6u ng=48 m=4 ; rated length, 1.6 Ohm at slow_hot

* leakage balance
* The off PMOS leaks several times more per width than the off NMOS at 125 C, so this gate-grounded
* NMOS adds the missing pull-down leakage and keeps SW near VDDH/2 in power-down. At the rated
* length an NMOS leaks about a quarter as much per width at fast_hot as at 0.45 um, so the device is wide and
* puts about 7 pF on SW.
XBALANCE SW PGND PGND PGND sg13_hv_nmos w=5240u l=0.6u ng=524 m=4 ; rated length since its gate faces SW, matches the high side's excess leakage at fast_hot

* hold divider
XHOLDUP VDDH SW PGND rhigh w=1e-6 l=672e-6 b=0 m=1 ; 1 MOhm at 27 C
XHOLDDOWN SW PGND PGND rhigh w=1e-6 l=672e-6 b=0 m=1 ; 1 MOhm at 27 C

* damped decoupling
XDAMP1 VDDH DECAP1 PGND rsil w=4e-6 l=10e-6 b=0 m=1 ; 17 Ohm, four in parallel match sqrt(4 nH / 200 pF)
XDAMP2 VDDH DECAP2 PGND rsil w=4e-6 l=10e-6 b=0 m=1 ; quarter of the damping
XDAMP3 VDDH DECAP3 PGND rsil w=4e-6 l=10e-6 b=0 m=1 ; quarter of the damping
XDAMP4 VDDH DECAP4 PGND rsil w=4e-6 l=10e-6 b=0 m=1 ; quarter of the damping
XDECAP1A DECAP1 PGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit
XDECAP1B DECAP1 PGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit
XDECAP2A DECAP2 PGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit
XDECAP2B DECAP2 PGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit
XDECAP3A DECAP3 PGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit
XDECAP3B DECAP3 PGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit
XDECAP4A DECAP4 PGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit
XDECAP4B DECAP4 PGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit

* wire
CWGP GP VDDH 30f ; gate bus across the high-side array
CWGN GN PGND 30f ; gate bus across the low-side array
CWSW SW PGND 60f ; switch bus to the pad

.ends hb_switch
