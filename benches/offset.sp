* comparator input offset, one mismatch sample
.param threshold={vdd/2}
.param slope=0.05e6
.param span=15m
.param ramp_time={2*span/slope}

* supply, enable and bias
VDDH vddh 0 {vdd}
VEN enable_source 0 {vdd}
REN enable_source enable 1k
IBIAS bias 0 20u

* inputs behind 10 kOhm, INP ramps up and back down across the threshold
VINP inp_source 0 pwl(0 {threshold-span} 100n {threshold-span} {100n+ramp_time} {threshold+span}
+ {200n+ramp_time} {threshold+span} {200n+2*ramp_time} {threshold-span})
RINP inp_source inp 10k
VINN inn_source 0 {threshold}
RINN inn_source inn 10k

* The offset row is taken from mismatch on the schematic, so the bench holds the schematic core with
* its drains tied to its loads, exactly as the comparator's own wrapper ties them.
XDUT inp inn enable bias out vddh 0 drainp drainn drainp drainn hb_comparator_core
CLOAD out 0 50f

.save v(inp_source) v(inn_source) v(out) v(vddh)

.control
tran 0.1n 1500n 0 2n

* read the input where OUT crosses mid-supply, the mean cancels the delay
let difference = v(inp_source) - v(inn_source)
let half = v(vddh)/2
meas tran trip_up find difference when v(out)=half rise=1
meas tran trip_down find difference when v(out)=half fall=1
let offset = 0.5e3*(trip_up + trip_down)
let trip_up_mv = 1e3*trip_up
let trip_down_mv = 1e3*trip_down
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "offset_mv = $&offset"

rusage time
rusage accept
.endc

.end
