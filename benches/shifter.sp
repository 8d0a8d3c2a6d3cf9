* shifter bench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
VH vddh 0 {vdd}
VL vddl 0 {vddl}

* input through a buffer cell
VIN drive 0 pulse(0 {vddl} 100n 1n 1n 200n 400n)
RIN drive drive_in 1k
XBUF in drive_in vddl 0 sg13g2_buf_1

* good from the monitor
VGOOD good_src 0 pwl(0 0 20n 0 21n {vdd} 420n {vdd} 421n 0)
RGOOD good_src good 1k

* shifter with its loads
XSHIFT in out outb good vddl vddh 0 hb_level_shifter
COUT out 0 100f ; two enable inputs
COUTB outb 0 100f ; driver power-down input

.save v(in) v(out) v(outb) v(vddh) v(vddl) i(vh) i(vl)

.control

* delays and static current at the corner
tran 20p 600n 0 0.5n
let vhigh = v(vddh)[0]
let vlow = v(vddl)[0]
let half_high = vhigh / 2
let half_low = vlow / 2
set vhigh = "$&vhigh"
set vlow = "$&vlow"
set half_high = "$&half_high"
set half_low = "$&half_low"
meas tran rise_delay trig v(in) val=$half_low rise=1 targ v(out) val=$half_high rise=1
meas tran fall_delay trig v(in) val=$half_low fall=1 targ v(out) val=$half_high fall=1
let shift_rise_ns = rise_delay * 1e9
let shift_fall_ns = fall_delay * 1e9
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"
meas tran ihigh avg i(vh) from=250n to=290n
meas tran ilow avg i(vh) from=50n to=90n
meas tran ilow_logic avg i(vl) from=50n to=90n
meas tran ihigh_logic avg i(vl) from=250n to=290n
let istatic_na = -1e9 * (ihigh + ilow + ihigh_logic + ilow_logic) / 2
echo "istatic_na = $&istatic_na"

* force with the input high
meas tran out_high_forced_v find v(out) at=590n
meas tran outb_high_forced_v find v(outb) at=590n
echo "out_high_forced_v = $&out_high_forced_v"
echo "outb_high_forced_v = $&outb_high_forced_v"

* force with vddl at 0 V
alter @vl[dc] = 0
alter @vgood[pwl] = [ 0 0 600n 0 ]
tran 20p 200n 0 1n
meas tran out_forced_v find v(out) at=190n
meas tran outb_forced_v find v(outb) at=190n
echo "out_forced_v = $&out_forced_v"
echo "outb_forced_v = $&outb_forced_v"

* bisect the lowest vddl that still flips
alter @vgood[pwl] = [ 0 0 20n 0 21n $vhigh ]
set pass_v = $vlow
set fail_v = 0.3
set step = 0
while $step lt 9
  let trial = ($pass_v + $fail_v) / 2
  set trial = "$&trial"
  alter @vl[dc] = $trial
  alter @vin[pulse] = [ 0 $trial 100n 1n 1n 200n 400n ]
  tran 0.1n 400n 0 2n
  let high_window = (time ge 280n) and (time le 290n)
  let low_window = (time ge 380n) and (time le 390n)
  let high_min = vecmin(v(out) + 10 * (1 - high_window))
  let low_max = vecmax(v(out) * low_window)
  let pass = (high_min gt 0.9 * $vhigh) and (low_max lt 0.1 * $vhigh)
  if pass
    set pass_v = $trial
  else
    set fail_v = $trial
  end
  echo "search step $step at $trial V: pass $&pass"
  let next = $step + 1
  set step = "$&next"
end
echo "vddl_flip_v = $pass_v"

rusage time
rusage accept
.endc
.end
