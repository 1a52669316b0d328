tdc_dly_1 line delay at four VCTRL biases
* ------------------------------------------------------------------
* dly_line.sp   stage delay of a tdc_dly_1 line
* ------------------------------------------------------------------
* Delays are taken from the input of stage 3 to the input of stage 7, so
* each measured stage drives a real neighbour and its own tap buffer. The
* deck adds no wire to the line, because the Metal3 of each hop lies in
* the cells and arrives with extraction. vctrl_data and vctrl_clock come
* from the corner and have no default here, so a corner without them fails.

* bias of each run
.param pick  = 0
.param gap   = 10e-9
.param vctrl = {pick == 0 ? vdd - 0.15 : pick == 1 ? 0.45 : pick == 2 ? vctrl_data : vctrl_clock}

* supplies and input edge pair
Vdd   vdd   0  {vdd}
Vctrl vctrl 0  {vctrl}
Vin   n0    0  pwl(0 0 1e-9 0 1.05e-9 {vdd} {1e-9 + gap} {vdd} {1.05e-9 + gap} 0)

* line
X1 n0 n1 tp1 vctrl vdd 0 tdc_dly_1
X2 n1 n2 tp2 vctrl vdd 0 tdc_dly_1
X3 n2 n3 tp3 vctrl vdd 0 tdc_dly_1
X4 n3 n4 tp4 vctrl vdd 0 tdc_dly_1
X5 n4 n5 tp5 vctrl vdd 0 tdc_dly_1
X6 n5 n6 tp6 vctrl vdd 0 tdc_dly_1
X7 n6 n7 tp7 vctrl vdd 0 tdc_dly_1
X8 n7 n8 tp8 vctrl vdd 0 tdc_dly_1

.control

* fast end, VDD - 0.15 V
alterparam pick = 0
alterparam gap  = 10e-9
reset
tran 5p 21n
let half = v(vdd)[0] / 2
meas tran fast_rise trig v(n2) val=$&half rise=1 targ v(n6) val=$&half rise=1
meas tran fast_fall trig v(n2) val=$&half fall=1 targ v(n6) val=$&half fall=1
let dly_fast_rise_ps = fast_rise / 4 * 1e12
let dly_fast_fall_ps = fast_fall / 4 * 1e12
let dly_fast_ps      = (dly_fast_rise_ps + dly_fast_fall_ps) / 2
print dly_fast_ps dly_fast_rise_ps dly_fast_fall_ps

* slow end, 0.45 V
* The gap is long because ss at -40 C takes over 5 ns a stage here.
alterparam pick = 1
alterparam gap  = 60e-9
reset
tran 20p 121n
let half = v(vdd)[0] / 2
meas tran slow_rise trig v(n2) val=$&half rise=1 targ v(n6) val=$&half rise=1
meas tran slow_fall trig v(n2) val=$&half fall=1 targ v(n6) val=$&half fall=1
let dly_slow_rise_ps = slow_rise / 4 * 1e12
let dly_slow_fall_ps = slow_fall / 4 * 1e12
let dly_slow_ps      = (dly_slow_rise_ps + dly_slow_fall_ps) / 2
print dly_slow_ps dly_slow_rise_ps dly_slow_fall_ps

* data line lock point, vctrl_data
alterparam pick = 2
alterparam gap  = 10e-9
reset
tran 5p 21n
let half = v(vdd)[0] / 2
meas tran data_rise trig v(n2) val=$&half rise=1 targ v(n6) val=$&half rise=1
meas tran data_fall trig v(n2) val=$&half fall=1 targ v(n6) val=$&half fall=1
let dly_data_rise_ps = data_rise / 4 * 1e12
let dly_data_fall_ps = data_fall / 4 * 1e12
let dly_data_ps      = (dly_data_rise_ps + dly_data_fall_ps) / 2
print dly_data_ps dly_data_rise_ps dly_data_fall_ps

* clock line lock point, vctrl_clock
alterparam pick = 3
alterparam gap  = 10e-9
reset
tran 5p 21n
let half = v(vdd)[0] / 2
meas tran clock_rise trig v(n2) val=$&half rise=1 targ v(n6) val=$&half rise=1
meas tran clock_fall trig v(n2) val=$&half fall=1 targ v(n6) val=$&half fall=1
let dly_clock_rise_ps = clock_rise / 4 * 1e12
let dly_clock_fall_ps = clock_fall / 4 * 1e12
let dly_clock_ps      = (dly_clock_rise_ps + dly_clock_fall_ps) / 2
print dly_clock_ps dly_clock_rise_ps dly_clock_fall_ps

.endc
.end
