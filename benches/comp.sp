hopbridge comparator delay, peak instance
.param cm_shift=0
.param threshold={vdd/2+cm_shift}
.param overdrive=10m
.param slow_slope=0.094e6
.param fast_slope=0.34e6
.param span=20m
.param slow_time={span/slow_slope}
.param fast_time={span/fast_slope}

* The input range search runs only at the bench's own common mode and overdrive, so the common-mode
* row's runs and the overdrive sweep do not repeat it.
.param range_search={abs(cm_shift) < 1m && abs(overdrive - 10m) < 0.1m ? 1 : 0}
.param range_step=0.32
.param range_resolution=10m
.param range_bound={vdd/2}
.csparam range_search={range_search}
.csparam range_start={cm_shift}
.csparam range_step={range_step}
.csparam range_resolution={range_resolution}
.csparam range_bound={range_bound}

* supply, enable and bias
VDDH vddh 0 {vdd}
VEN enable_source 0 {vdd}
REN enable_source enable 1k
IBIAS bias 0 20u

* Every input source stands on SHIFT, which the input range search moves.
VSHIFT shift 0 dc 0

* threshold source behind 10 kOhm
VTHP threshold_source shift {threshold}
RTHP threshold_source vthp 10k

* sense network, SNS rests half the ramp span under the threshold
VSWK swk shift {threshold-span/2}
XSENSE swk sns fb 0 hb_sense

* drive the step and ramps through FB, because the sense capacitor passes them to SNS exactly while SWK sets the DC level
* The step crosses the threshold by the overdrive on both edges, then SNS drifts back to its rest
* before the ramps, which keep their own span whatever the overdrive.
VFB fb shift pwl(
+ 0 {threshold}
+ 100n {threshold} 100.2n {threshold+(span/2+overdrive)} 200n {threshold+(span/2+overdrive)} 200.2n {threshold-(overdrive-span/2)}
+ 300n {threshold} {300n+slow_time} {threshold+span} {350n+slow_time} {threshold+span} {350n+2*slow_time} {threshold}
+ {400n+2*slow_time} {threshold} {400n+2*slow_time+fast_time} {threshold+span}
+ {450n+2*slow_time+fast_time} {threshold+span} {450n+2*slow_time+2*fast_time} {threshold}
+ {500n+2*slow_time+2*fast_time} {threshold})

* comparator under test
XPEAK sns vthp enable bias out vddh 0 hb_comparator

* driver input and wire
CLOAD out 0 30f
CWIRE out 0 20f

.save v(sns) v(threshold_source) v(out) v(vddh) i(VDDH)

.control
tran 0.05n 1050n 0 0.5n

* measure step and ramp delays
let difference = v(sns) - v(threshold_source)
let output = v(out) - v(vddh)/2
meas tran step_rise_s trig difference val=0 rise=1 targ output val=0 rise=1
meas tran step_fall_s trig difference val=0 fall=1 targ output val=0 fall=1
meas tran slow_rise_s trig difference val=0 rise=2 targ output val=0 rise=2
meas tran slow_fall_s trig difference val=0 fall=2 targ output val=0 fall=2
meas tran fast_rise_s trig difference val=0 rise=3 targ output val=0 rise=3
meas tran fast_fall_s trig difference val=0 fall=3 targ output val=0 fall=3
meas tran supply_a avg i(VDDH) from=10n to=1040n

* report worst edges
let delay = 0.5e9*(step_rise_s + step_fall_s + abs(step_rise_s - step_fall_s))
let delay_slow = 0.5e9*(slow_rise_s + slow_fall_s + abs(slow_rise_s - slow_fall_s))
let delay_fast = 0.5e9*(fast_rise_s + fast_fall_s + abs(fast_rise_s - fast_fall_s))
let icomp = -1e6*supply_a
echo "delay_ns = $&delay"
echo "delay_ramp_slow_ns = $&delay_slow"
echo "delay_ramp_fast_ns = $&delay_fast"
echo "icomp_ua = $&icomp"

* search the input range
* Each probe repeats the step alone and passes if the output rests low, crosses within 15 ns of each
* input crossing and holds its new level until the next step. The search starts from this run's own
* common mode, which must pass the same test, and halves the bracket down to the resolution. Probes
* go no further than range_bound from VDDH/2, and a side that still passes there ends the run with an
* error, because no edge was found. A configuration that sets comp_range_off skips the search.
if range_search gt 0 and $?comp_range_off eq 0
  set range_probes = 0
  set range_start = "$&range_start"
  set range_step = "$&range_step"
  set range_resolution = "$&range_resolution"
  set range_bound = "$&range_bound"
  set range_probe = "$range_start"
  set range_state = 0
  set range_side = 1
  while $range_state lt 4
    * judge the current plot
    let difference = v(sns) - v(threshold_source)
    let output = v(out) - v(vddh)/2
    meas tran range_rise_s when difference=0 rise=1
    meas tran range_fall_s when difference=0 fall=1
    let range_rise_end = range_rise_s + 15n
    let range_fall_end = range_fall_s + 15n
    meas tran range_rest_v max output from=10n to=99n
    meas tran range_rise_v max output from=$&range_rise_s to=$&range_rise_end
    meas tran range_held_v find output at=199n
    meas tran range_fall_v min output from=$&range_fall_s to=$&range_fall_end
    meas tran range_after_v find output at=235n
    let range_good = (range_rest_v lt 0) and (range_rise_v gt 0) and (range_held_v gt 0) and (range_fall_v lt 0) and (range_after_v lt 0)

    * update the bracket of this side
    if $range_state = 0
      if range_good = 0
        echo "error: the input range search fails at its own start, cm_shift = $range_start"
        quit 1
      end
      set range_pass = "$range_start"
      set range_state = 1
    else
      if range_good gt 0
        set range_pass = "$range_probe"
      else
        set range_fail = "$range_probe"
        set range_state = 2
      end
    end

    * choose the next probe, or close this side
    let range_next = ($range_pass) + ($range_side) * ($range_step)
    if $range_state = 2
      let range_gap = abs(($range_fail) - ($range_pass))
      let range_next = (($range_pass) + ($range_fail)) / 2
      if range_gap le $range_resolution
        set range_state = 3
      end
    else
      if abs($range_pass) ge $range_bound
        echo "error: the comparator still passes at cm_shift = $range_pass, the bound of the search, so no range edge was found"
        quit 1
      end
      if abs(range_next) gt $range_bound
        let range_next = ($range_side) * ($range_bound)
      end
    end
    if $range_state = 3
      if $range_side gt 0
        set range_high = "$range_pass"
        set range_side = -1
        set range_state = 1
        set range_pass = "$range_start"
        let range_next = ($range_start) - ($range_step)
      else
        set range_low = "$range_pass"
        set range_state = 4
      end
    end

    * run the step at the next probe
    if $range_state lt 4
      set range_probe = "$&range_next"
      let range_count = $range_probes + 1
      set range_probes = "$&range_count"
      alter VSHIFT dc = ($range_probe) - ($range_start)
      tran 0.05n 240n 0 0.5n
    end
  end
  echo "cm_range_high_v = $range_high"
  echo "cm_range_low_v = $range_low"
  echo "range_probes = $range_probes"
end

rusage time
rusage accept
.endc

.end
