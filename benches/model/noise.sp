hopbridge model: comparator input noise

.param threshold={vdd/2}

* supply, reference and bias
VDDH vddh 0 {vdd}
VIREFS iref_s 0 {vdd}
IIREF iref_s iref 10u
VENS enable_s 0 {vdd}
REN enable_s enable 1k
XBIAS iref enable ib_pk ib_vl ib_drv vddh 0 hb_bias

* threshold behind 10 kOhm, the noise input
VTHPS thp_s 0 dc {threshold} ac 1
RTHP thp_s vthp 10k
CWVTHP vthp 0 30f

* sense network on the other input
VFB fb 0 {threshold}
XSENSE swk sns fb 0 hb_sense
XPEAK sns vthp enable ib_pk out vddh 0 hb_comparator
CWOUT out 0 20f

* driver input
CLOAD out 0 30f

* Hold the comparator at its trip point with a servo on SWK. The large L opens it above a few mHz and the
* large C makes SWK an AC ground, as the coil's Kelvin pad is.
BSERVO servo 0 v={threshold} + 0.01*(v(xpeak.xcore.third) - {threshold})
LSERVO servo swk 1e6
CSWK swk 0 1

.control
set num_threads=1
op

* audio band, density at 10 kHz and up to 100 MHz, each referred to the threshold source
* Each noise run leaves its own result as the current plot, so each is printed at once.
noise v(xpeak.xcore.third) vthps dec 20 20 20k 1
echo "comp_noise_audio_v = $&inoise_total"
noise v(xpeak.xcore.third) vthps lin 1 10k 10k
echo "comp_noise_density_v_per_rthz = $&inoise_spectrum"
let gain = onoise_spectrum / inoise_spectrum
set gain_10k = "$&gain"
noise v(xpeak.xcore.third) vthps dec 20 20 100meg 1
echo "comp_noise_wide_v = $&inoise_total"

* The input-referred density rises above the comparator's bandwidth, where its gain falls, so the
* noise at the third stage's output to 100 MHz over the gain at 10 kHz is printed beside it.
let third = onoise_total / $gain_10k
echo "comp_noise_third_wide_v = $&third"
rusage time
rusage accept
.endc

.end
