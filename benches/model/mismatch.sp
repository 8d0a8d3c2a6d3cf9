hopbridge model: comparator offset, one mismatch sample of the schematic core

.param threshold={vdd/2}
.param ramp=0.05e6 reach=6m hold=50n
.param t_ramp={2*reach/ramp}
.param t_up={hold} t_down={2*hold + t_ramp} t_stop={3*hold + 2*t_ramp}

* supply, enable and bias, as in the offset bench
VDDH vddh 0 {vdd}
VEN enable_s 0 {vdd}
REN enable_s enable 1k
IBIAS bias 0 20u

* INP ramps up and back down across INN, both through 10 kOhm
VINPS inp_s 0 pwl(0 {threshold-reach} {t_up} {threshold-reach} {t_up+t_ramp} {threshold+reach}
+ {t_down} {threshold+reach} {t_down+t_ramp} {threshold-reach})
RINP inp_s inp 10k
VINNS inn_s 0 {threshold}
RINN inn_s inn 10k

* Mismatch is drawn on the schematic, so the deck holds the core with its drains tied to its loads,
* as the comparator's own wrapper ties them.
XCORE inp inn enable bias out vddh 0 drainp drainn drainp drainn hb_comparator_core
CLOAD out 0 50f

.save v(inp_s) v(inn_s) v(out) v(vddh)
.tran 0.2n {t_stop} 0 1n

.control
set num_threads=1
run

* input difference where OUT crosses mid-supply, the mean of both ways cancels the delay
let difference = v(inp_s) - v(inn_s)
let half = v(vddh) / 2
meas tran flip_up find difference when v(out)=half rise=1
meas tran flip_down find difference when v(out)=half fall=1
let offset = 0.5 * (flip_up + flip_down)
echo "mismatch_offset_v = $&offset"
rusage time
rusage accept
.endc

.end
