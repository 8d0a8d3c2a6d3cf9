hopbridge model: sense network at the corner

* sense network at the loop's level
* SWK and FB sit at VDDH/2 as in the loop, so rhigh sees its working voltage to the substrate.
VDRIVE swk 0 dc {vdd/2} ac 1
VFB fb 0 dc {vdd/2}
XSENSE swk sns fb 0 hb_sense

.control
set num_threads=1
ac dec 20 10 10meg

* resistance and capacitance from the input impedance
let impedance = v(swk) / (-i(vdrive))
let z_real = real(impedance)
let z_imag = imag(impedance)
meas ac r_ohm find z_real at=100e3
meas ac x_ohm find z_imag at=100
let c_f = -1 / (2 * pi * 100 * x_ohm)
let tau_s = r_ohm * c_f
echo "sense_r_ohm = $&r_ohm"
echo "sense_c_f = $&c_f"
echo "sense_tau_s = $&tau_s"
rusage time
rusage accept
.endc

.end
