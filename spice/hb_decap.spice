* hb_decap

.subckt hb_decap VDDH VDDL AGND

* VDDL to AGND, damped
XRDL1 VDDL DECAPL1 AGND rsil w=4e-6 l=10e-6 b=0 m=1 ; 17 Ohm, two in parallel near sqrt(4 nH / 50 pF)
XRDL2 VDDL DECAPL2 AGND rsil w=4e-6 l=10e-6 b=0 m=1 ; half of the damping
XCDL1 DECAPL1 AGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit
XCDL2 DECAPL2 AGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit

* VDDH to AGND, damped
XRDH1 VDDH DECAPH1 AGND rsil w=4e-6 l=10e-6 b=0 m=1 ; 17 Ohm, two in parallel near sqrt(4 nH / 50 pF)
XRDH2 VDDH DECAPH2 AGND rsil w=4e-6 l=10e-6 b=0 m=1 ; half of the damping
XCDH1 DECAPH1 AGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit
XCDH2 DECAPH2 AGND cap_cmim w=129e-6 l=129e-6 ; 25 pF unit

.ends hb_decap
