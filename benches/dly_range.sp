tdc_dly_1 line at both ends of the VCTRL range
* ------------------------------------------------------------------
* dly_range.sp   stage delay of a capped tdc_dly_1 line
* ------------------------------------------------------------------
* The line is built as a tap column is, with a tdc_cap after every third
* stage, so its Metal3 crosses the cap between groups. Delays are taken from
* n3 to n9, six stages that carry two cap crossings, and every measured stage
* drives a real neighbour and its own tap buffer.

* bias of each run
.param pick = 0
.param gap  = 10e-9
.param vctrl = {pick == 0 ? vdd - 0.15 : 0.45}

* supplies and input edge pair
Vdd   vdd   0  {vdd}
Vctrl vctrl 0  {vctrl}
Vin   n0    0  pwl(0 0 1e-9 0 1.05e-9 {vdd} {1e-9 + gap} {vdd} {1.05e-9 + gap} 0)

* line of four groups of three stages, each group closed by a cap
X1  n0  n1  tp1  vctrl vdd 0 tdc_dly_1
X2  n1  n2  tp2  vctrl vdd 0 tdc_dly_1
X3  n2  n3  tp3  vctrl vdd 0 tdc_dly_1
XC3 vctrl n3 vdd 0 tdc_cap
X4  n3  n4  tp4  vctrl vdd 0 tdc_dly_1
X5  n4  n5  tp5  vctrl vdd 0 tdc_dly_1
X6  n5  n6  tp6  vctrl vdd 0 tdc_dly_1
XC6 vctrl n6 vdd 0 tdc_cap
X7  n6  n7  tp7  vctrl vdd 0 tdc_dly_1
X8  n7  n8  tp8  vctrl vdd 0 tdc_dly_1
X9  n8  n9  tp9  vctrl vdd 0 tdc_dly_1
XC9 vctrl n9 vdd 0 tdc_cap
X10 n9  n10 tp10 vctrl vdd 0 tdc_dly_1
X11 n10 n11 tp11 vctrl vdd 0 tdc_dly_1
X12 n11 n12 tp12 vctrl vdd 0 tdc_dly_1

* second simulation of the falling stage delay
* One stage between a driver and a load, alone and with a cap on its output,
* measured edge to edge. The line's six measured stages are four of the first
* kind and two of the second.
XS0 n0 sa sp0 vctrl vdd 0 tdc_dly_1
XS1 sa sb sp1 vctrl vdd 0 tdc_dly_1
XS2 sb sc sp2 vctrl vdd 0 tdc_dly_1
XT0 n0 ta tq0 vctrl vdd 0 tdc_dly_1
XT1 ta tb tq1 vctrl vdd 0 tdc_dly_1
XTC vctrl tb vdd 0 tdc_cap
XT2 tb tc tq2 vctrl vdd 0 tdc_dly_1

.control

* fast end, VDD - 0.15 V
alterparam pick = 0
alterparam gap  = 10e-9
reset
tran 5p 21n
let half = v(vdd)[0] / 2
meas tran fast_rise trig v(n3) val=$&half rise=1 targ v(n9) val=$&half rise=1
meas tran fast_fall trig v(n3) val=$&half fall=1 targ v(n9) val=$&half fall=1
let dly_fast_rise_ps = fast_rise / 6 * 1e12
let dly_fast_fall_ps = fast_fall / 6 * 1e12
let dly_fast_ps      = (dly_fast_rise_ps + dly_fast_fall_ps) / 2
print dly_fast_ps dly_fast_rise_ps dly_fast_fall_ps

* slow end, 0.45 V
* The gap is long because ss at -40 C takes over 8 ns a stage here.
alterparam pick = 1
alterparam gap  = 100e-9
reset
tran 20p 200n 0 50p
let half = v(vdd)[0] / 2
meas tran slow_rise trig v(n3) val=$&half rise=1 targ v(n9) val=$&half rise=1
meas tran slow_fall trig v(n3) val=$&half fall=1 targ v(n9) val=$&half fall=1
let dly_slow_rise_ps = slow_rise / 6 * 1e12
let dly_slow_fall_ps = slow_fall / 6 * 1e12
let dly_slow_ps      = (dly_slow_rise_ps + dly_slow_fall_ps) / 2
print dly_slow_ps dly_slow_rise_ps dly_slow_fall_ps

* second figure of the slow falling edge
meas tran plain_fall  trig v(sa) val=$&half fall=1 targ v(sb) val=$&half fall=1
meas tran capped_fall trig v(ta) val=$&half fall=1 targ v(tb) val=$&half fall=1
let second_slow_fall_ps = (4 * plain_fall + 2 * capped_fall) / 6 * 1e12
let slow_fall_to_second = dly_slow_fall_ps / second_slow_fall_ps
print second_slow_fall_ps slow_fall_to_second

.endc
.end
