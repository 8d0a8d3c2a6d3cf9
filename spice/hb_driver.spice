* hb_driver

.subckt hb_driver SET RST EN PD_H IBIAS GP GN SW VDDH AGND PGND

* Every device is at the hv gate's rated length or longer (0.6 um NMOS, 0.5 um PMOS), because
* every node of the driver swings to VDDH. Logic widths grew with the length to keep their drive.

* enable
XPENB ENB EN VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XNENB ENB EN AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate
XPON1 ON_MID ENB VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; series pair of the NOR
XPON2 ON PD_H ON_MID VDDH sg13_hv_pmos w=2.5u l=0.5u ; series pair of the NOR
XNON1 ON ENB AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate
XNON2 ON PD_H AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate

* input complements
XPRSTB RSTB RST VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XNRSTB RSTB RST AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate
XPDELAYB DELAYB DELAYED VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XNDELAYB DELAYB DELAYED AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate

* set, masked after a fall of Q and by reset
XPSET1 SETB_GATE SET SET_P1 VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XPSET2 SETB_GATE RSTB VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XPSET3 SETB_GATE DELAYB SET_P1 VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XPSET4 SETB_GATE ON VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XNSET1 SETB_GATE SET SET_N1 AGND sg13_hv_nmos w=2.67u l=0.6u ; four in series
XNSET2 SET_N1 RSTB SET_N2 AGND sg13_hv_nmos w=2.67u l=0.6u ; four in series
XNSET3 SET_N2 DELAYB SET_N3 AGND sg13_hv_nmos w=2.67u l=0.6u ; four in series
XNSET4 SET_N3 ON AGND AGND sg13_hv_nmos w=2.67u l=0.6u ; four in series
XPSET5 SET_P1 TIMEOUT_LS VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; forced set, in series with the set pair
XNSET5 SETB_GATE TIMEOUT_LS SET_N5 AGND sg13_hv_nmos w=1u l=0.6u ; forced set, still yields to reset
XNSET6 SET_N5 RSTB SET_N6 AGND sg13_hv_nmos w=1u l=0.6u ; forced set, still yields to reset
XNSET7 SET_N6 ON AGND AGND sg13_hv_nmos w=1u l=0.6u ; forced set, still yields to reset
XPSETI SET_GATE SETB_GATE VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XNSETI SET_GATE SETB_GATE AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate

* reset, masked after a rise of Q, forced while off
XPRES1 RES_P1 RST VDDH VDDH sg13_hv_pmos w=3.75u l=0.5u ; parallel pair, then three in series
XPRES2 RES_P1 DELAYED VDDH VDDH sg13_hv_pmos w=3.75u l=0.5u ; parallel pair, then three in series
XPRES3 RES_P2 ENB RES_P1 VDDH sg13_hv_pmos w=3.75u l=0.5u ; four in series
XPRES4 RES_P3 PD_H RES_P2 VDDH sg13_hv_pmos w=3.75u l=0.5u ; four in series
XPRES5 RESB_GATE TIMEOUT_HS RES_P3 VDDH sg13_hv_pmos w=3.75u l=0.5u ; forced reset, in series
XNRES1 RESB_GATE RST RES_N1 AGND sg13_hv_nmos w=1.33u l=0.6u ; two in series
XNRES2 RES_N1 DELAYED AGND AGND sg13_hv_nmos w=1.33u l=0.6u ; two in series
XNRES3 RESB_GATE ENB AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate
XNRES4 RESB_GATE PD_H AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate
XNRES5 RESB_GATE TIMEOUT_HS AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; forced reset
XPRESI RES_GATE RESB_GATE VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XNRESI RES_GATE RESB_GATE AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate

* latch
XPQ1 Q_P1 RES_GATE VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; NOR pull-up
XPQ2 Q QB Q_P1 VDDH sg13_hv_pmos w=2.5u l=0.5u ; NOR pull-up
XNQ1 Q RES_GATE AGND AGND sg13_hv_nmos w=1.33u l=0.6u ; logic gate
XNQ2 Q QB AGND AGND sg13_hv_nmos w=1.33u l=0.6u ; logic gate
XPQB1 QB_P1 SET_GATE VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; NOR pull-up
XPQB2 QB Q QB_P1 VDDH sg13_hv_pmos w=2.5u l=0.5u ; NOR pull-up
XNQB1 QB SET_GATE AGND AGND sg13_hv_nmos w=1.33u l=0.6u ; logic gate
XNQB2 QB Q AGND AGND sg13_hv_nmos w=1.33u l=0.6u ; logic gate

* blanking bias
XPBIAS IBIAS IBIAS VDDH VDDH sg13_hv_pmos w=4u l=2u ; diode for the 10 uA sink
XPBIASN NBIAS IBIAS VDDH VDDH sg13_hv_pmos w=4u l=2u ; 10 uA to the NMOS diode
XNBIAS NBIAS NBIAS AGND AGND sg13_hv_nmos w=2u l=2u ; diode for the discharge mirror

* bias parked while off
* Without these the mirror gates float once hb_bias is cut and take microseconds to leak off,
* which shows as tens of microamps of power-down current.
XPBIASOFF IBIAS ON VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; switch only
XNBIASOFF1 NBIAS ENB AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; switch only
XNBIASOFF2 NBIAS PD_H AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; switch only

* blanking delay of both edges of Q
XPSTARVE DELAY_P IBIAS VDDH VDDH sg13_hv_pmos w=4u l=2u ; 10 uA charge
XPDELAY DELAY_NODE Q DELAY_P VDDH sg13_hv_pmos w=1.25u l=0.5u ; switch only
XNDELAY DELAY_NODE Q DELAY_N AGND sg13_hv_nmos w=0.67u l=0.6u ; switch only
XNSTARVE DELAY_N NBIAS AGND AGND sg13_hv_nmos w=2u l=2u ; 10 uA discharge
XCDELAY DELAY_NODE AGND cap_cmim w=12e-6 l=12e-6 ; 220 fF, 40 ns at 10 uA to mid-rail
XPDLY1 DELAYED DELAY_NODE VDDH VDDH sg13_hv_pmos w=1.25u l=0.5u ; logic gate
XNDLY1 DELAYED DELAY_NODE AGND AGND sg13_hv_nmos w=0.67u l=0.6u ; logic gate

* maximum on-time
* A comparator whose common mode, the output, has left its input range never trips. A timer on each
* side therefore ends any interval longer than the longest that the comparators still end, 1.39 us
* high and 2.33 us low at slow_cold at the range edges, and forces the latch over. Each runs from
* the IREF-derived blanking bias into a MIM, so its length tracks neither rhigh nor VDDH's ripple.
XPRUNH1 RUNB_HS Q VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ; NAND of Q and ON
XPRUNH2 RUNB_HS ON VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ; NAND of Q and ON
XNRUNH1 RUNB_HS Q RUNH_N AGND sg13_hv_nmos w=0.5u l=0.6u ; NAND of Q and ON
XNRUNH2 RUNH_N ON AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; NAND of Q and ON
XPTIMEH CHARGE_HS IBIAS VDDH VDDH sg13_hv_pmos w=0.8u l=4u ; 1 uA, a tenth of the blanking diode
XPRAMPH RAMP_HS RUNB_HS CHARGE_HS VDDH sg13_hv_pmos w=0.5u l=0.5u ; switch only
XNCLRH RAMP_HS RUNB_HS AGND AGND sg13_hv_nmos w=1u l=0.6u ; empties the ramp within nanoseconds
XCRAMPH RAMP_HS AGND cap_cmim w=32e-6 l=32e-6 ; about 2 us to mid-rail at 1 uA
XPTH1 TOUTB_HS RAMP_HS VDDH VDDH sg13_hv_pmos w=0.3u l=2u ; long, limits current while the ramp crawls
XNTH1 TOUTB_HS RAMP_HS AGND AGND sg13_hv_nmos w=0.3u l=2u ; long, limits current while the ramp crawls
XPTH2 TIMEOUT_HS TOUTB_HS VDDH VDDH sg13_hv_pmos w=1u l=0.5u ; one gate
XNTH2 TIMEOUT_HS TOUTB_HS AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; one gate
XPRUNL1 RUNB_LS QB VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ; NAND of QB and ON
XPRUNL2 RUNB_LS ON VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ; NAND of QB and ON
XNRUNL1 RUNB_LS QB RUNL_N AGND sg13_hv_nmos w=0.5u l=0.6u ; NAND of QB and ON
XNRUNL2 RUNL_N ON AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; NAND of QB and ON
XPTIMEL CHARGE_LS IBIAS VDDH VDDH sg13_hv_pmos w=0.8u l=4u ; 1 uA, a tenth of the blanking diode
XPRAMPL RAMP_LS RUNB_LS CHARGE_LS VDDH sg13_hv_pmos w=0.5u l=0.5u ; switch only
XNCLRL RAMP_LS RUNB_LS AGND AGND sg13_hv_nmos w=1u l=0.6u ; empties the ramp within nanoseconds
XCRAMPL RAMP_LS AGND cap_cmim w=40e-6 l=40e-6 ; about 3.1 us to mid-rail at 1 uA
XPTL1 TOUTB_LS RAMP_LS VDDH VDDH sg13_hv_pmos w=0.3u l=2u ; long, limits current while the ramp crawls
XNTL1 TOUTB_LS RAMP_LS AGND AGND sg13_hv_nmos w=0.3u l=2u ; long, limits current while the ramp crawls
XPTL2 TIMEOUT_LS TOUTB_LS VDDH VDDH sg13_hv_pmos w=1u l=0.5u ; one gate
XNTL2 TIMEOUT_LS TOUTB_LS AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; one gate

* gate sensing
* Thresholds sit near each switch's own threshold so the incoming side waits until the outgoing switch is off.
XPGPHI GP_LOW_RAW GP VDDH VDDH sg13_hv_pmos w=5u l=0.5u ; strong, trips with GP about 0.7 V below VDDH
XNGPHI GP_LOW_RAW GP AGND AGND sg13_hv_nmos w=0.3u l=2u ; weak, trips with GP about 0.7 V below VDDH
XPGPHI2 GP_HIGH GP_LOW_RAW VDDH VDDH sg13_hv_pmos w=0.3u l=1.65u ; slow, length trimmed for 2.3 ns of dead time at fast_cold
XNGPHI2 GP_HIGH GP_LOW_RAW AGND AGND sg13_hv_nmos w=0.3u l=1.65u ; slow, length trimmed for 2.3 ns of dead time at fast_cold
XPGNLO GN_LOW_RAW GN VDDH VDDH sg13_hv_pmos w=0.3u l=2u ; weak, trips with GN about 0.7 V
XNGNLO GN_LOW_RAW GN AGND AGND sg13_hv_nmos w=5.33u l=0.6u ; strong, trips with GN about 0.7 V
XPGNLO2 GN_HIGH GN_LOW_RAW VDDH VDDH sg13_hv_pmos w=0.3u l=1.7u ; slow, length trimmed for 2.3 ns of dead time at fast_cold
XNGNLO2 GN_HIGH GN_LOW_RAW AGND AGND sg13_hv_nmos w=0.3u l=1.7u ; slow, length trimmed for 2.3 ns of dead time at fast_cold
XPGNLO3 GN_LOW GN_HIGH VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; drives one NAND input
XNGNLO3 GN_LOW GN_HIGH AGND AGND sg13_hv_nmos w=1.33u l=0.6u ; drives one NAND input

* high side command
XPHS1 HS_ONB Q VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; NAND pull-up
XPHS2 HS_ONB GN_LOW VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; NAND pull-up
XPHS3 HS_ONB ON VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; NAND pull-up
XNHS1 HS_ONB Q HS_N1 AGND sg13_hv_nmos w=4u l=0.6u ; three in series
XNHS2 HS_N1 GN_LOW HS_N2 AGND sg13_hv_nmos w=4u l=0.6u ; three in series
XNHS3 HS_N2 ON AGND AGND sg13_hv_nmos w=4u l=0.6u ; three in series

* low side command
XPLS1 LS_ONB QB VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; NAND pull-up
XPLS2 LS_ONB GP_HIGH VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; NAND pull-up
XPLS3 LS_ONB ON VDDH VDDH sg13_hv_pmos w=2.5u l=0.5u ; NAND pull-up
XNLS1 LS_ONB QB LS_N1 AGND sg13_hv_nmos w=4u l=0.6u ; three in series
XNLS2 LS_N1 GP_HIGH LS_N2 AGND sg13_hv_nmos w=4u l=0.6u ; three in series
XNLS3 LS_N2 ON AGND AGND sg13_hv_nmos w=4u l=0.6u ; three in series

* high side taper
XPHT1 HS_T1 HS_ONB VDDH VDDH sg13_hv_pmos w=14u l=0.5u ; sized for the NAND that drives it
XNHT1 HS_T1 HS_ONB AGND AGND sg13_hv_nmos w=7.5u l=0.6u ; sized for the NAND that drives it
XPHT2 HS_T2 HS_T1 VDDH VDDH sg13_hv_pmos w=80u l=0.5u ; taper of about 6
XNHT2 HS_T2 HS_T1 AGND AGND sg13_hv_nmos w=43u l=0.6u ; taper of about 6
XPHT3 HS_T3 HS_T2 VDDH VDDH sg13_hv_pmos w=460u l=0.5u ng=46 ; taper of about 6
XNHT3 HS_T3 HS_T2 PGND PGND sg13_hv_nmos w=245u l=0.6u ng=25 ; taper of about 6
XPHOUT GP HS_T3 VDDH VDDH sg13_hv_pmos w=2600u l=0.5u ng=260 ; turns the high side off, 0.27 ns edge at typical
XNHOUT GP HS_T3 PGND PGND sg13_hv_nmos w=1100u l=0.6u ng=110 ; turns the high side on, 0.35 ns edge at typical

* low side taper
XPLT1 LS_T1 LS_ONB VDDH VDDH sg13_hv_pmos w=14u l=0.5u ; sized for the NAND that drives it
XNLT1 LS_T1 LS_ONB AGND AGND sg13_hv_nmos w=7.5u l=0.6u ; sized for the NAND that drives it
XPLT2 LS_T2 LS_T1 VDDH VDDH sg13_hv_pmos w=110u l=0.5u ; taper of about 8
XNLT2 LS_T2 LS_T1 PGND PGND sg13_hv_nmos w=58u l=0.6u ; taper of about 8
XPLOUT GN LS_T2 VDDH VDDH sg13_hv_pmos w=1100u l=0.5u ng=110 ; turns the low side on, 0.37 ns edge at typical
XNLOUT GN LS_T2 PGND PGND sg13_hv_nmos w=880u l=0.6u ng=88 ; turns the low side off, 0.32 ns edge at typical

* wire
CWGP GP PGND 50f ; wire
CWGN GN PGND 50f ; wire
CWSW SW PGND 5f ; wire
CWQ Q AGND 5f ; wire

.ends hb_driver
