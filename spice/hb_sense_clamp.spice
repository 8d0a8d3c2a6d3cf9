* hb_sense_clamp

.subckt hb_sense_clamp SNS FB CLAMP AGND

* sense capacitor short while the switches are off
* The comparators draw channel charge from SNS when they are enabled, about 12 mV on the
* 100 pF, which would otherwise decay with the 10 us sense time constant after the drivers
* start and offset the coil current by the same number of milliamps.
XCLAMP SNS CLAMP FB AGND sg13_hv_nmos w=2.67u l=0.6u ; rated length, about 2 kOhm, 0.2 us with 100 pF, 10 fC released

.ends hb_sense_clamp
