* bias block testbench

* supplies and reference
VSUPPLY VDDH 0 {vdd}
VREFSUPPLY REFSUPPLY 0 {vdd}
VREFDIODE REFDIODE 0 {vdd}
XREFERENCE IREF REFSUPPLY REFDIODE hb_iref_source
.include $ROOT/benches/hb_iref_source.spice
VENABLE ENABLE 0 pulse(0 {vdd} 0.5u 5n 5n 4.5u 1)
RENABLE ENABLE EN 1k ; level shifter output

* outputs at the comparator's diode voltage
VIBC0 VLOAD IBC0 0
VIBC1 VLOAD IBC1 0
VIBD VLOAD IBD 0
VLOADSUPPLY VLOAD 0 {vdd - 1}
XBIAS IREF EN IBC0 IBC1 IBD VDDH 0 hb_bias

* output swing copy, always on
VSWINGSUPPLY SVDDH 0 {vdd}
XSWINGREF SIREF SVDDH SVDDH hb_iref_source
VSWINGMIDDLE SMIDDLE 0 {vdd/2}
VSWING SMIDDLE SOUT 0
VSWINGREST SVLOAD 0 {vdd - 1}
XSWING SIREF SVDDH SOUT SVLOAD SVLOAD SVDDH 0 hb_bias

.save v(IREF) v(EN) i(VSUPPLY) i(VREFSUPPLY) i(VIBC0) i(VIBC1) i(VIBD) i(VSWING)

.control
echo "bias: enable and disable transient"
tran 2n 7u

* outputs enabled
meas tran ibc0_a avg i(VIBC0) from=4u to=4.5u
meas tran ibc1_a avg i(VIBC1) from=4u to=4.5u
meas tran ibd_a avg i(VIBD) from=4u to=4.5u
meas tran iref_v avg v(IREF) from=4u to=4.5u
meas tran isupply_on_a avg i(VSUPPLY) from=4u to=4.5u
let ibc0_ua = 1e6 * ibc0_a
let ibc1_ua = 1e6 * ibc1_a
let ibd_ua = 1e6 * ibd_a
let ivddh_ua = -1e6 * isupply_on_a
echo "ibc0_ua = $&ibc0_ua"
echo "ibc1_ua = $&ibc1_ua"
echo "ibd_ua = $&ibd_ua"
echo "ivddh_ua = $&ivddh_ua"

* outputs cut
let ioutputs = i(VIBC0) + i(VIBC1) + i(VIBD)
meas tran ioff_a avg ioutputs from=6.5u to=7u
meas tran isupply_off_a avg i(VSUPPLY) from=6.5u to=7u
meas tran iref_off_v avg v(IREF) from=6.5u to=7u
meas tran iref_off_a avg i(VREFSUPPLY) from=6.5u to=7u
let ioff_na = 1e9 * ioff_a
let ivddh_off_na = -1e9 * isupply_off_a
let iref_off_na = -1e9 * iref_off_a
echo "ioff_na = $&ioff_na"
echo "ivddh_off_na = $&ivddh_off_na"
echo "iref_off_na = $&iref_off_na"


echo "bias: output swing of IBC0 over VDDH/2 +/- 1 V"
dc VSWING -1 1 0.1
let iswing = i(VSWING)
let swing_pct = 100 * (iswing[0] - iswing[20]) / iswing[10]
let rout_mohm = 2e-6 / (iswing[0] - iswing[20])
let low_pct = 100 * (iswing[20] / iswing[10] - 1)
echo "ibc0_swing_pct = $&swing_pct"
echo "ibc0_rout_mohm = $&rout_mohm"
echo "ibc0_low_end_pct = $&low_pct"
rusage time
rusage accept
.endc

.end
