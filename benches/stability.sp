* comparator common-mode loop stability

* supply, enable and bias
VDDH vddh 0 {vdd}
VEN enable_source 0 {vdd}
REN enable_source enable 1k
IBIAS bias 0 20u
IBIASCLOSED closed_bias 0 20u

* inputs at the trip point
VIN input_source 0 {vdd/2}
RINP input_source inp 10k
RINN input_source inn 10k

* This bench stays on the schematic core even once the comparator is drawn, because the flat extracted
* netlist has only the block's ports and the loop cannot be opened inside it.
XCORE inp inn enable bias out vddh 0 drainp drainn loadp loadn hb_comparator_core
CLOAD out 0 50f

* Break each drain-to-load branch with a 0 V probe, so the operating point is the closed loop's and
* both sides keep their own impedance. The voltage and current injections go in as common mode.
VPROBEP drainp loadp dc 0 ac 1
VPROBEN drainn loadn dc 0 ac 1
IINJECTP 0 drainp dc 0 ac 0
IINJECTN 0 drainn dc 0 ac 0

* closed schematic core beside it, to check that the probes keep the operating point
XCLOSED inp inn enable closed_bias closed_out vddh 0 closed_drainp closed_drainn closed_drainp closed_drainn
+ hb_comparator_core
CCLOSED closed_out 0 50f

* Step the input common mode of the drawn comparator, which cannot be opened, and watch its loads'
* gate settle. The step stays inside the VDDH/2 +- 0.3 V input range.
IBIASSTEP step_bias 0 20u
VSTEP step_source 0 pulse({vdd/2 - 0.15} {vdd/2 + 0.15} 20n 1n 1n 200n 400n)
RSTEPP step_source step_inp 10k
RSTEPN step_source step_inn 10k
XSTEP step_inp step_inn enable step_bias step_out vddh 0 hb_comparator
CSTEP step_out 0 50f

* same step on the schematic core, for comparison
IBIASSTEPCORE step_core_bias 0 20u
RSTEPCOREP step_source step_core_inp 10k
RSTEPCOREN step_source step_core_inn 10k
XSTEPCORE step_core_inp step_core_inn enable step_core_bias step_core_out vddh 0 step_drainp step_drainn
+ step_drainp step_drainn hb_comparator_core
CSTEPCORE step_core_out 0 50f

.save v(drainp) v(drainn) v(loadp) v(loadn) i(VPROBEP) i(VPROBEN) v(xcore.average) v(xclosed.average)
.save v(xstep.xcore.average) v(xstepcore.average) v(step_source)

.control
op
let shift = 1000*(v(xcore.average) - v(xclosed.average))
echo "break_shift_mv = $&shift"

* inject voltage
ac dec 40 1k 20g
let voltage_ratio = -(v(loadp) + v(loadn))/(v(drainp) + v(drainn))

* inject current
alter @VPROBEP[acmag] = 0
alter @VPROBEN[acmag] = 0
alter @IINJECTP[acmag] = 1
alter @IINJECTN[acmag] = 1
ac dec 40 1k 20g
let returned = -(i(VPROBEP) + i(VPROBEN))
let current_ratio = -returned/(returned + 2)

* combine the two runs by Middlebrook's double injection
let gain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let magnitude = abs(gain)
let phase_deg = 180/pi*cph(gain)
meas ac dc_gain find magnitude at=1k
meas ac crossover_hz when magnitude=1 fall=1
meas ac phase_cross find phase_deg when magnitude=1 fall=1
let margin = 180 + phase_cross
let dc_gain_db = 20*log10(dc_gain)
let crossover_mhz = crossover_hz/1e6
echo "loop_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&margin"

* step the common mode of both drains in the closed loop
alter @IINJECTP[pulse] = [ 0 2u 20n 0.1n 0.1n 40n 200n ]
alter @IINJECTN[pulse] = [ 0 2u 20n 0.1n 0.1n 40n 200n ]
tran 0.02n 100n 0 0.2n
meas tran average_peak max v(xcore.average) from=20n to=40n
meas tran average_final find v(xcore.average) at=59n
meas tran average_start find v(xcore.average) at=19n
let overshoot = 100*(average_peak - average_final)/(average_final - average_start)
echo "step_overshoot_pct = $&overshoot"

* settle the drawn comparator's loads after its common-mode step, beside the schematic core's
tran 0.05n 200n 0 0.5n
meas tran drawn_final find v(xstep.xcore.average) at=190n
meas tran core_final find v(xstepcore.average) at=190n
let drawn_deviation = abs(v(xstep.xcore.average) - drawn_final)
let core_deviation = abs(v(xstepcore.average) - core_final)
meas tran drawn_peak max drawn_deviation from=20n to=190n
meas tran core_peak max core_deviation from=20n to=190n
let drawn_band = 0.1*drawn_peak
let core_band = 0.1*core_peak
meas tran drawn_settled when drawn_deviation=drawn_band fall=last
meas tran core_settled when core_deviation=core_band fall=last
let drawn_peak_mv = 1000*drawn_peak
let core_peak_mv = 1000*core_peak
let drawn_settle_ns = 1e9*(drawn_settled - 20n)
let core_settle_ns = 1e9*(core_settled - 20n)
echo "drawn_step_peak_mv = $&drawn_peak_mv"
echo "drawn_step_settle_ns = $&drawn_settle_ns"
echo "core_step_peak_mv = $&core_peak_mv"
echo "core_step_settle_ns = $&core_settle_ns"

rusage time
rusage accept
.endc

* Wire loads of the schematic core, as estimated before layout. The comparator's schematic no
* longer holds them, because LVS compares it with the drawn comparator, whose extracted netlist
* carries its own. XCORE is the schematic core, so it gets them here.
CWTAIL xcore.tail 0 10f
CWDRAINP drainp 0 5f
CWDRAINN drainn 0 5f
CWAVERAGE xcore.average 0 3f
CWLEFT xcore.left 0 3f
CWRIGHT xcore.right 0 3f
CWTURN xcore.turn 0 3f
CWSECOND xcore.second 0 3f
CWTHIRD xcore.third 0 3f

.end
