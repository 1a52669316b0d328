tdc_dly_1 data and clock lines at their lock points
* ------------------------------------------------------------------
* dly_lock.sp   line delays at the stored biases, and the lock points
* ------------------------------------------------------------------
* Two capped lines as in dly_range.sp, the data line on vctrl_data and the
* clock line on vctrl_clock. After the run at the stored biases, each line's
* bias is bisected over the VCTRL range in a fixed count of steps toward the
* plan's stage delay, and the lock point found is printed beside the delay.

* supplies and input edge pair
Vdd    vdd 0  {vdd}
Vdata  vd  0  {vctrl_data}
Vclock vc  0  {vctrl_clock}
Vin    d0  0  pwl(0 0 1e-9 0 1.05e-9 {vdd} 8e-9 {vdd} 8.05e-9 0)
Ein    c0  0  d0 0 1

* data line
XD1  d0  d1  dt1  vd vdd 0 tdc_dly_1
XD2  d1  d2  dt2  vd vdd 0 tdc_dly_1
XD3  d2  d3  dt3  vd vdd 0 tdc_dly_1
XDC3 vd d3 vdd 0 tdc_cap
XD4  d3  d4  dt4  vd vdd 0 tdc_dly_1
XD5  d4  d5  dt5  vd vdd 0 tdc_dly_1
XD6  d5  d6  dt6  vd vdd 0 tdc_dly_1
XDC6 vd d6 vdd 0 tdc_cap
XD7  d6  d7  dt7  vd vdd 0 tdc_dly_1
XD8  d7  d8  dt8  vd vdd 0 tdc_dly_1
XD9  d8  d9  dt9  vd vdd 0 tdc_dly_1
XDC9 vd d9 vdd 0 tdc_cap
XD10 d9  d10 dt10 vd vdd 0 tdc_dly_1

* clock line
XC1  c0  c1  ct1  vc vdd 0 tdc_dly_1
XC2  c1  c2  ct2  vc vdd 0 tdc_dly_1
XC3  c2  c3  ct3  vc vdd 0 tdc_dly_1
XCC3 vc c3 vdd 0 tdc_cap
XC4  c3  c4  ct4  vc vdd 0 tdc_dly_1
XC5  c4  c5  ct5  vc vdd 0 tdc_dly_1
XC6  c5  c6  ct6  vc vdd 0 tdc_dly_1
XCC6 vc c6 vdd 0 tdc_cap
XC7  c6  c7  ct7  vc vdd 0 tdc_dly_1
XC8  c7  c8  ct8  vc vdd 0 tdc_dly_1
XC9  c8  c9  ct9  vc vdd 0 tdc_dly_1
XCC9 vc c9 vdd 0 tdc_cap
XC10 c9  c10 ct10 vc vdd 0 tdc_dly_1

.control

* plan's stage delays, Δt_d and Δt_c, in seconds
* The loop keeps its state in shell variables, because each tran opens a new
* plot and vectors of the last one are out of reach.
set target_data  = 200e-12
set target_clock = 250e-12

* stored biases
tran 5p 16n 0 50p
let half = v(vdd)[0] / 2
meas tran data_rise  trig v(d3) val=$&half rise=1 targ v(d9) val=$&half rise=1
meas tran data_fall  trig v(d3) val=$&half fall=1 targ v(d9) val=$&half fall=1
meas tran clock_rise trig v(c3) val=$&half rise=1 targ v(c9) val=$&half rise=1
meas tran clock_fall trig v(c3) val=$&half fall=1 targ v(c9) val=$&half fall=1
let dly_data_ps  = (data_rise + data_fall) / 12 * 1e12
let dly_clock_ps = (clock_rise + clock_fall) / 12 * 1e12
print dly_data_ps dly_clock_ps

* bisection of both biases over the range
let top = v(vdd)[0] - 0.15
set low_data   = 0.45
set high_data  = $&top
set low_clock  = 0.45
set high_clock = $&top
repeat 8
  let try_data  = ($low_data + $high_data) / 2
  let try_clock = ($low_clock + $high_clock) / 2
  set next_data  = $&try_data
  set next_clock = $&try_clock
  alter vdata  dc = $next_data
  alter vclock dc = $next_clock
  tran 5p 16n 0 50p
  let half = v(vdd)[0] / 2
  meas tran data_rise  trig v(d3) val=$&half rise=1 targ v(d9) val=$&half rise=1
  meas tran data_fall  trig v(d3) val=$&half fall=1 targ v(d9) val=$&half fall=1
  meas tran clock_rise trig v(c3) val=$&half rise=1 targ v(c9) val=$&half rise=1
  meas tran clock_fall trig v(c3) val=$&half fall=1 targ v(c9) val=$&half fall=1
  let data_stage  = (data_rise + data_fall) / 12
  let clock_stage = (clock_rise + clock_fall) / 12
  if data_stage > $target_data
    set low_data = $next_data
  else
    set high_data = $next_data
  end
  if clock_stage > $target_clock
    set low_clock = $next_clock
  else
    set high_clock = $next_clock
  end
end
let lock_data_v  = ($low_data + $high_data) / 2
let lock_clock_v = ($low_clock + $high_clock) / 2
print lock_data_v lock_clock_v

.endc
.end
