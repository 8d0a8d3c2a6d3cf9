* sense network testbench

* time constant, FB grounded
VDRIVE SWK 0 dc 0 ac 1
XSENSE SWK SNS 0 0 hb_sense

* board: coil current driven from the switch node
VSWITCH SW 0 dc 0 ac 1
LBONDSW SW BONDSW 2n
RBONDSW BONDSW COILSW 0.1
VCOIL COILSW COILIN 0
LCOIL COILIN COILMID 10u
RLOSS COILIN COILMID 4005 ; Q of 30 at 1.4 MHz with the DCR
RDCR COILMID OUT 1
COUT OUT 0 1u
CBULK OUT BULKESR 220u
RBULK BULKESR 0 32
LBONDSWK COILSW BONDSWK 2n
RBONDSWK BONDSWK BSWK 0.1
LBONDFB OUT BONDFB 2n
RBONDFB BONDFB BFB 0.1
XBOARD BSWK BSNS BFB 0 hb_sense

.save v(SWK) v(SNS) i(VDRIVE) v(BSNS) v(BFB) i(VCOIL)

.control
echo "sense: ac run"
ac dec 200 10 100meg

* time constant from the -3 dB point
let transfer = mag(v(SNS) / v(SWK))
meas ac corner_hz when transfer=0.70710678 fall=1
let tau_us = 1e6 / (2 * pi * corner_hz)
echo "tau_us = $&tau_us"

* resistance and capacitance
let impedance = v(SWK) / (-i(VDRIVE))
let z_real = real(impedance)
let z_imag = imag(impedance)
meas ac r_ohm find z_real at=1e6
meas ac x_ohm find z_imag at=100
let c_pf = 1e12 / (2 * pi * 100 * -x_ohm)
echo "c_pf = $&c_pf"

* board gain from coil current
let gain = mag((v(BSNS) - v(BFB)) / i(VCOIL))
meas ac gain_1k_mv_per_ma find gain at=1e3
meas ac gain_20k_mv_per_ma find gain at=20e3
meas ac gain_1m4_mv_per_ma find gain at=1.4e6
rusage time
rusage accept
.endc

.end
