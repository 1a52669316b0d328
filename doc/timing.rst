tapbank delay stage timing
==========================

1 Design
--------

tdc_dly_1 is a non-inverting stage of two NMOS-starved inverters, and a delay-locked loop outside the
library sets its bias VCTRL. The data line locks at Δt_d = 200 ps a stage and the clock line at
Δt_c = 250 ps, the values of the timing plan. Both lines must reach their lock point inside the VCTRL
range of 0.45 V to VDD - 0.15 V at every corner and temperature, with 15% to spare at either end.
This description gives the stage delays over that range on the extracted cell, the lock points that
become the corner parameters vctrl_data and vctrl_clock, and the sizing that makes both fit.

The rows below are judged by `signoff run` on the extracted cells at tt and ss. The first seven stand
in the limits file, and the last, a check on the bench itself, in the sign-off configuration.

.. csv-table::
   :header: "Row", "Bench figure", "Limit", "Temperatures"
   :widths: 18, 26, 30, 16

   "range_fast", "dly_range.dly_fast_ps", "at most 173.9 ps, Δt_d / 1.15", "-40 C and 125 C"
   "range_slow", "dly_range.dly_slow_ps", "at least 287.5 ps, 1.15 Δt_c", "-40 C and 125 C"
   "lock_data", "dly_lock.dly_data_ps", "196 to 204 ps, Δt_d within 2%", "the corner's own"
   "lock_clock", "dly_lock.dly_clock_ps", "245 to 255 ps, Δt_c within 2%", "the corner's own"
   "sub_gate_step", "dly_lock.sub_gate_step_ps", "45 to 55 ps, Δt_r = Δt_c - Δt_d within 10% of 50 ps", "the corner's own"
   "lock_point_data, lock_point_clock", "dly_lock.lock_data_v, lock_clock_v", "at least 0.45 V, printed only", "the corner's own"
   "range_slow_second", "dly_range.slow_fall_to_second", "0.99 to 1.01", "-40 C and 125 C"

2 Benches
---------

Both line decks are written into build/benches/ by `make benches`, from tapbank/benches.py and the
slice spec's n, the most slices between two cap columns, so that the lines are capped as a tap column
is. dly_range.sp drives a line of 4n extracted stages with a tdc_cap after each of the first three
groups of n, so that the line's Metal3 crosses a cap between groups. The stage delay is the delay
from node n to node 3n over 2n, the mean of the rising and falling edges, which covers two cap
crossings, and every measured stage drives a real neighbour and its own tap buffer. One run holds
VCTRL at VDD - 0.15 V and the next at 0.45 V. The gaps between the input edges grow with the 3n
stages before the last measured node, 10 ns and 100 ns for n = 3 and 14 ns and 134 ns for n = 4.

dly_lock.sp drives two capped lines of 3n + 1 stages from one edge pair, the data line on
vctrl_data and the clock line on vctrl_clock, and takes the stage delay over the same 2n stages. It
first measures both lines at the stored biases, then bisects each bias over the VCTRL range in 8
steps toward the plan's stage delay and prints the lock point found. The last interval is 2.3 mV
wide at tt and 1.9 mV at ss. `make lock` runs this bench at both corners and writes the lock points
into the corners to the millivolt. It refuses a lock point within one step of either end of the
range, since the plan's delay then lies outside the range or at its end. Sections 3 to 7 were
measured with n = 3 and section 8 with n = 4.

3 Sizing
--------

On the extracted line most of each node's load is wire, so at the fast end the first sizing was 1.6
to 1.7 times slower than its schematic. It met the slow end everywhere but took 195.9 ps at the fast
end at ss, and its slow end at ff and 125 C was 272.7 ps. The ratio that the plan needs across
corners, the slow end at ff over the fast end at ss, is 1.4375 x 1.15 = 1.65, and it was 1.39, so no
choice of Δt_d could have kept ff. The switching devices set the fast end, since the rising half of
each edge is unstarved, and the starving devices set the slow end. The switching devices were
therefore widened to the width of a single finger in their rows, and the starving devices narrowed
until the slow end at ff held.

The next table gives the sizings tried, each laid out, extracted and run through benches/dly_range.sp
with `signoff sim` at 125 C. Widths are in um, and the fast end is at ss and the slow ends at ff and
tt.

.. csv-table::
   :header: "Sizing", "XP1, XP2", "XN1, XN2", "XS1", "XS2", "Fast end ss (ps)", "Slow end ff (ps)", "Slow end tt (ps)"
   :widths: 12, 9, 9, 7, 7, 12, 12, 12

   "first", "0.84", "0.74", "1.10", "1.48", "195.9", "272.7", "449.3"
   "A", "1.20", "0.96", "1.10", "1.48", "166.6", "271.5", "445.7"
   "B", "1.24", "0.96", "0.96", "1.30", "172.6", "300.9", "499.4"
   "C, adopted", "1.24", "0.96", "1.00", "1.35", "170.4", "292.0", "483.0"

Sizing C leaves 2.0% at the fast end and 1.6% at the slow end at ff, and keeps tt and ss. Its
ratio across corners is 1.71. The placement is the same 14 slots as before, and the Δt_d and Δt_c
of the plan stand.

4 Range sweep
-------------

The stage delays of sizing C are given below. The tt and ss figures come from `signoff run
signoff/tapbank.toml --only spec` on the cells built from the commit that brought this description.
The ff figures come from `signoff sim` of the same bench with a study configuration that adds an ff
corner at 1.32 V, which is not committed, because ff is not a sign-off corner yet.

.. csv-table::
   :header: "Corner", "Temperature", "Fast end (ps)", "Slow end (ps)", "Slow over fast"
   :widths: 14, 12, 14, 14, 14

   "tt 1.20 V", "-40 C", "98.3", "1635.9", "16.6"
   "tt 1.20 V", "125 C", "107.1", "483.0", "4.51"
   "ss 1.08 V", "-40 C", "167.9", "8094.2", "48.2"
   "ss 1.08 V", "125 C", "170.4", "966.8", "5.67"
   "ff 1.32 V", "-40 C", "65.0", "608.0", "9.35"
   "ff 1.32 V", "125 C", "74.7", "292.0", "3.91"

The fast end is slowest at ss, where 170.4 ps meets the 173.9 ps limit, and the slow end is
fastest at ff and 125 C, where 292.0 ps meets 287.5 ps. The starving devices sit below their
zero-temperature-coefficient point at 0.45 V, so the slow end is fastest hot, as the plan expects.

5 Lock points
-------------

The lock points below were found by `make lock` on the same build, and the delays at the stored
biases come from the sign-off run named in section 4.

.. csv-table::
   :header: "Corner", "vctrl_data (V)", "vctrl_clock (V)", "Data line (ps)", "Clock line (ps)"
   :widths: 16, 14, 14, 14, 14

   "tt 1.20 V, 25 C", "0.653", "0.606", "200.74", "250.93"
   "ss 1.08 V, 125 C", "0.792", "0.685", "200.28", "250.42"

At ss the data line locks 138 mV below the top of the range, and at tt the clock line locks 156 mV
above its floor. The lock rows were not run at ff.

6 Checks on the figures
-----------------------

The range bench also measures one stage between a driver and a load, alone and with a cap on its
output, edge to edge, and weighs the two as the line's 2n measured stages are made up. The line's
falling delay at 0.45 V over that second figure was 0.999 to 1.002 at tt and ss at both temperatures,
in the sign-off run of section 4, and 1.008 and 1.010 at ff in the study. The row range_slow_second
holds it within 1% at tt and ss, where the rising delay differs from the falling one by 3.1 to 7.0%,
so an edge taken for the other is caught, and so is a factor of 2 in the line's division.

A hand figure, C ΔV / I of the starved falling edge, was tried first. The charge came from ramping Z
over the half swing with the starving device off and the current from Z held at 3/4 VDD with VCTRL at
0.45 V. It fell 18% short of the line's delay at tt and -40 C and 30% short at 125 C, which is too
loose to tell the falling edge from the rising one, so the second simulation stands in its place.

7 The slot placer's layout
--------------------------

The slot placer of tapbank layout generator section 2 lays tdc_dly_1 out again at the same 14 slots
and sizing C, with the first inverter's output on 2.63 fF of extracted capacitance against 1.62 fF
and the stage output on 3.06 fF against 4.47 fF. `make lock` then found the lock points below, and
the figures come from the spec rows of `signoff run signoff/tapbank.toml` on the cells built from the
commit that brought this section. Sections 4 and 5 give the circuit placer's layout.

.. csv-table::
   :header: "Corner", "Temperature", "Fast end (ps)", "Slow end (ps)"
   :widths: 14, 12, 14, 14

   "tt 1.20 V", "-40 C", "96.4", "1726.9"
   "tt 1.20 V", "125 C", "105.2", "501.4"
   "ss 1.08 V", "-40 C", "164.2", "8653.5"
   "ss 1.08 V", "125 C", "167.0", "1004.8"

The fast end at ss now leaves 4.0% to the 173.9 ps limit, and the slow end at tt 125 C is 501.4 ps
against 287.5 ps. The ff study of section 4 was not run again on this layout. The lock points and
the line delays at them are given in the next table.

.. csv-table::
   :header: "Corner", "vctrl_data (V)", "vctrl_clock (V)", "Data line (ps)", "Clock line (ps)"
   :widths: 16, 14, 14, 14, 14

   "tt 1.20 V, 25 C", "0.657", "0.611", "200.48", "249.63"
   "ss 1.08 V, 125 C", "0.783", "0.685", "199.70", "250.37"

The row range_slow_second gave 0.998 to 1.003 in the same run.

8 At the slice pitch of 19 sites
--------------------------------

With P set once more at 19 sites, tdc_dly_1 is drawn again at sizing C in the same 14 slots, and the
line benches cap the line after every fourth stage, since n is 4 at that pitch. Its extracted wiring
fell from 23.50 to 21.39 fF in all, and its output Z from 3.06 to 2.27 fF. The Metal1 of its rows
is now drawn at the square pad's width, which keeps M1.e. `make lock` found the lock points below on
the cells as now drawn, and the figures at tt and ss come from the spec rows of `signoff run
signoff/tapbank.toml` on them, in the commit that drew the Metal1 grid square for M1.e. Sections 4
to 7 give the 21-site layouts.

.. csv-table::
   :header: "Corner", "Temperature", "Fast end (ps)", "Slow end (ps)"
   :widths: 14, 12, 14, 14

   "tt 1.20 V", "-40 C", "82.8", "1500.5"
   "tt 1.20 V", "125 C", "90.6", "436.4"
   "ss 1.08 V", "-40 C", "140.6", "7434.2"
   "ss 1.08 V", "125 C", "143.3", "869.9"
   "ff 1.32 V", "-40 C", "55.9", "568.1"
   "ff 1.32 V", "125 C", "64.4", "268.6"

The fast end at ss now leaves 18% to the 173.9 ps limit. The ff rows come from `signoff sim` of the
same bench with a study configuration that is not committed, as in section 4, on the cells of the
commit that set the pitch, and there the slow end at 125 C misses 287.5 ps by 6.6%. ff is not a
sign-off corner yet, so this stands on the pending list, and the starving devices must narrow before ff
is signed off. The lock points and the line delays at them are given in the next table.

.. csv-table::
   :header: "Corner", "vctrl_data (V)", "vctrl_clock (V)", "Data line (ps)", "Clock line (ps)"
   :widths: 16, 14, 14, 14, 14

   "tt 1.20 V, 25 C", "0.627", "0.585", "199.13", "250.88"
   "ss 1.08 V, 125 C", "0.712", "0.642", "199.73", "250.72"

The row range_slow_second gave 0.999 to 1.000 in the same run, and 1.002 and 1.005 at ff in the
study.

The sub-gate step of the lock bench, the clock line's stage less the data line's at the stored
biases, was 51.745 ps at tt and 50.987 ps at ss in the same run, which equals 250.88 - 199.13 and
250.72 - 199.73 ps from the table above.

9 Spread of the taps
--------------------

The benches of this section are written by tapbank.benches. The bench dly_sigma sets a line capped as the block's data line is,
a cap after every n stages and a line-end stage after tap 16, at vctrl_data, and takes each tap's
delay from the line's input on the rising edge, the edge that the converter times. It also measures
one stage between a driver and a load. The bench vernier sends one rising edge into a data line at
vctrl_data and a clock line at vctrl_clock, and takes the time from the data line's tap 10 to the
clock line's at the pins of the tdc_dff_1 that compares them. The bench aperture moves D across the
second rising edge of CLK in ten bisection steps from -150 to 150 ps, for a rising and a falling D,
and finds the offset of D's middle from CLK's past which Q keeps the old level. `signoff run` draws
30 mismatch samples at tt for the rows below. The figures are from the same run as those of
section 8.

.. csv-table::
   :header: "Row or goal", "Figure", "Bound", "Value"
   :widths: 30, 36, 18, 16

   "tap_sigma", "sigma of tap 16's delay", "at most 12.5 ps", "40.72 ps"
   "stage_sigma", "sigma of one stage's delay", "printed", "8.90 ps"
   "tap_sigma_to_sixteen_stages", "tap_sigma over four times stage_sigma", "0.7 to 1.4", "1.14"
   "tap_sigma_within_quarter_step", "a quarter of sub_gate_step less tap_sigma", "at least 0", "-27.8 ps"
   "vernier_sigma", "sigma of the clock line's tap 10 less the data line's at the flop's pins", "at most 12.5 ps", "56.18 ps"
   "vernier_mean", "mean of the same", "printed", "549.5 ps"
   "aperture_mean_rise, aperture_mean_fall", "mean offset of D's middle from CLK's past which Q keeps the old level", "-140 to 140 ps", "-49.78 ps, -15.19 ps"
   "aperture_sigma_rise, aperture_sigma_fall", "sigma of the same", "at most 12.5 ps", "2.76 ps, 4.04 ps"

Each spread is held to a quarter of the sub-gate step by a goal of the same form as
tap_sigma_within_quarter_step. The aperture spreads meet it, and the tap and vernier spreads do not.
Sixteen stages that vary apart spread by four times one stage, 35.6 ps, and the line spreads by
40.72 ps, so the goal on the ratio holds the bench against its own second figure. The tap spread
misses its limit by a factor of 3.3. It stands on the pending list, and the starving devices of the
x1 stage must grow before the row can pass.
