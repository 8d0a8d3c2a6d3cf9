* comparator input noise, 20 Hz to 20 kHz
.param threshold={vdd/2}

* supply, enable and bias
VDDH vddh 0 {vdd}
VEN enable_source 0 {vdd}
REN enable_source enable 1k
IBIAS bias 0 20u

* threshold source behind 10 kOhm, the noise input
VTHP threshold_source 0 dc {threshold} ac 1
RTHP threshold_source vthp 10k

* sense network on the other input
VFB fb 0 {threshold}
XSENSE swk sns fb 0 hb_sense
XPEAK sns vthp enable bias out vddh 0 hb_comparator
CLOAD out 0 50f

* Hold the comparator at its trip point with a servo on SWK. The large L opens it above a few mHz and the
* large C makes SWK an AC ground, as the coil's Kelvin pad is.
BSERVO servo 0 v={threshold} + 0.01*(v(xpeak.xcore.third) - {threshold})
LSERVO servo swk 1e6
CSWK swk 0 1

.control
op
let third = v(xpeak.xcore.third)
echo "trip_third_v = $&third"

* refer the noise at the third stage to the threshold source
noise v(xpeak.xcore.third) VTHP dec 50 20 20k 1
setplot noise2
let total = 1e6*inoise_total
echo "noise_uvrms = $&total"

* The sense node carries only the sense rhigh's noise and the threshold pin only the 10 kOhm's, because
* the gate current noise of the pair is negligible. Read each there to split the total.
noise v(sns) VTHP dec 50 20 20k 1
setplot noise4
let sense = 1e6*onoise_total
noise v(vthp) VTHP dec 50 20 20k 1
setplot noise6
let source = 1e6*onoise_total
let comparator = sqrt(noise2.total^2 - noise4.sense^2 - source^2)
let sense = noise4.sense
echo "noise_sense_uvrms = $&sense"
echo "noise_source_uvrms = $&source"
echo "noise_comp_uvrms = $&comparator"

rusage time
rusage accept
.endc

.end
