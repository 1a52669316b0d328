# ------------------------------------------------------------------
# benches.py   capped line decks written from the slice spec
# ------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from tapbank import ROOT
from tapbank.errors import SpecError, TapbankError
from tapbank.files import replace_file
from tapbank.spec import load_spec

OUTPUT = ROOT / "build" / "benches"

# Gaps between the input edges, in ns for the nine stages before node 9 of
# a line of threes, scaled to the 3n stages before the last measured node.
LOCK_GAP = 7
FAST_GAP = 10
SLOW_GAP = 100


def gap(nanoseconds, count):
    return math.ceil(nanoseconds * count / 3)


# ------------------------------------------------------------------
# lines
# ------------------------------------------------------------------

def line(prefix, tap, bias, groups, count, extra):
    """groups of count stages, each closed by a cap, then extra stages."""
    rows = []
    last = groups * count + extra
    width = len(str(last))
    for stage in range(1, last + 1):
        name = f"X{prefix.upper()}{stage}".ljust(1 + len(prefix) + width)
        node = prefix or "n"
        rows.append(f"{name} {(node + str(stage - 1)).ljust(len(node) + width)} "
                    f"{(node + str(stage)).ljust(len(node) + width)} {(tap + str(stage)).ljust(len(tap) + width)} "
                    f"{bias} vdd 0 tdc_dly_1")
        if stage % count == 0 and stage <= groups * count:
            rows.append(f"X{prefix.upper()}C{stage} {bias} {node}{stage} vdd 0 tdc_cap")
    return "\n".join(rows)


def measured(count):
    """First and last node of the measured span, and its stage count."""
    return count, 3 * count, 2 * count


# ------------------------------------------------------------------
# dly_range.sp
# ------------------------------------------------------------------

def end_run(end, pick, gap_ns, tran, first, last, stages):
    """One end of the VCTRL range: the run and the line's stage delays."""
    return f"""\
alterparam pick = {pick}
alterparam gap  = {gap_ns}e-9
reset
{tran}
let half = v(vdd)[0] / 2
meas tran {end}_rise trig v(n{first}) val=$&half rise=1 targ v(n{last}) val=$&half rise=1
meas tran {end}_fall trig v(n{first}) val=$&half fall=1 targ v(n{last}) val=$&half fall=1
let dly_{end}_rise_ps = {end}_rise / {stages} * 1e12
let dly_{end}_fall_ps = {end}_fall / {stages} * 1e12
let dly_{end}_ps      = (dly_{end}_rise_ps + dly_{end}_fall_ps) / 2
print dly_{end}_ps dly_{end}_rise_ps dly_{end}_fall_ps"""


def range_deck(count):
    first, last, stages = measured(count)
    plain = stages - 2
    fast, slow = gap(FAST_GAP, count), gap(SLOW_GAP, count)
    return f"""\
tdc_dly_1 line at both ends of the VCTRL range
* ------------------------------------------------------------------
* dly_range.sp   stage delay of a capped tdc_dly_1 line
* ------------------------------------------------------------------
* Written by python -m tapbank.benches from the slice spec, where n is {count}.
* Do not edit. The line is built as a tap column is, with a tdc_cap after
* every {count} stages, so its Metal3 crosses the cap between groups. Delays are
* taken from n{first} to n{last}, {stages} stages that carry two cap crossings, and every
* measured stage drives a real neighbour and its own tap buffer.

* bias of each run
.param pick = 0
.param gap  = {fast}e-9
.param vctrl = {{pick == 0 ? vdd - 0.15 : 0.45}}

* supplies and input edge pair
Vdd   vdd   0  {{vdd}}
Vctrl vctrl 0  {{vctrl}}
Vin   n0    0  pwl(0 0 1e-9 0 1.05e-9 {{vdd}} {{1e-9 + gap}} {{vdd}} {{1.05e-9 + gap}} 0)

* line of four groups of {count} stages, the first three closed by a cap
{line("", "tp", "vctrl", 3, count, count)}

* second simulation of the falling stage delay
* One stage between a driver and a load, alone and with a cap on its output,
* measured edge to edge. The line's {stages} measured stages are {plain} of the
* first kind and two of the second.
XS0 n0 sa sp0 vctrl vdd 0 tdc_dly_1
XS1 sa sb sp1 vctrl vdd 0 tdc_dly_1
XS2 sb sc sp2 vctrl vdd 0 tdc_dly_1
XT0 n0 ta tq0 vctrl vdd 0 tdc_dly_1
XT1 ta tb tq1 vctrl vdd 0 tdc_dly_1
XTC vctrl tb vdd 0 tdc_cap
XT2 tb tc tq2 vctrl vdd 0 tdc_dly_1

.control

* fast end, VDD - 0.15 V
{end_run("fast", 0, fast, f"tran 5p {2 * fast + 1}n", first, last, stages)}

* slow end, 0.45 V
* The gap is long because ss at -40 C takes over 8 ns a stage here.
{end_run("slow", 1, slow, f"tran 20p {2 * slow}n 0 50p", first, last, stages)}

* second figure of the slow falling edge
meas tran plain_fall  trig v(sa) val=$&half fall=1 targ v(sb) val=$&half fall=1
meas tran capped_fall trig v(ta) val=$&half fall=1 targ v(tb) val=$&half fall=1
let second_slow_fall_ps = ({plain} * plain_fall + 2 * capped_fall) / {stages} * 1e12
let slow_fall_to_second = dly_slow_fall_ps / second_slow_fall_ps
print second_slow_fall_ps slow_fall_to_second

.endc
.end
"""


# ------------------------------------------------------------------
# dly_lock.sp
# ------------------------------------------------------------------

def measures(data, clock, first, last):
    rows = []
    for name, node in (("data", data), ("clock", clock)):
        for edge in ("rise", "fall"):
            rows.append(f"meas tran {name}_{edge}{' ' * (5 - len(name))} trig v({node}{first}) val=$&half "
                        f"{edge}=1 targ v({node}{last}) val=$&half {edge}=1")
    return "\n".join(rows)


def lock_deck(count):
    first, last, stages = measured(count)
    fall = 1 + gap(LOCK_GAP, count)
    stop = f"{2 * fall}n"
    spans = measures("d", "c", first, last)
    return f"""\
tdc_dly_1 data and clock lines at their lock points
* ------------------------------------------------------------------
* dly_lock.sp   line delays at the stored biases, and the lock points
* ------------------------------------------------------------------
* Written by python -m tapbank.benches from the slice spec, where n is {count}.
* Do not edit. Two capped lines as in dly_range.sp, the data line on
* vctrl_data and the clock line on vctrl_clock. After the run at the stored
* biases, each line's bias is bisected over the VCTRL range in a fixed count
* of steps toward the plan's stage delay, and the lock point found is printed
* beside the delay.

* supplies and input edge pair
Vdd    vdd 0  {{vdd}}
Vdata  vd  0  {{vctrl_data}}
Vclock vc  0  {{vctrl_clock}}
Vin    d0  0  pwl(0 0 1e-9 0 1.05e-9 {{vdd}} {fall}e-9 {{vdd}} {fall}.05e-9 0)
Ein    c0  0  d0 0 1

* data line
{line("d", "dt", "vd", 3, count, 1)}

* clock line
{line("c", "ct", "vc", 3, count, 1)}

.control

* plan's stage delays, Δt_d and Δt_c, in seconds
* The loop keeps its state in shell variables, because each tran opens a new
* plot and vectors of the last one are out of reach.
set target_data  = 200e-12
set target_clock = 250e-12

* stored biases
tran 5p {stop} 0 50p
let half = v(vdd)[0] / 2
{spans}
let dly_data_ps  = (data_rise + data_fall) / {2 * stages} * 1e12
let dly_clock_ps = (clock_rise + clock_fall) / {2 * stages} * 1e12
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
  tran 5p {stop} 0 50p
  let half = v(vdd)[0] / 2
{indent(spans)}
  let data_stage  = (data_rise + data_fall) / {2 * stages}
  let clock_stage = (clock_rise + clock_fall) / {2 * stages}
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
"""


def indent(text):
    return "\n".join("  " + row for row in text.splitlines())


DECKS = {
    "dly_range.sp": range_deck,
    "dly_lock.sp":  lock_deck,
}


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def stage_count(spec):
    count = spec.slice.max_slices_between_caps
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise SpecError(f"max_slices_between_caps = {count!r} is not a positive whole number")
    return count


def write(folder, spec):
    count = stage_count(spec)
    for name, deck in DECKS.items():
        text = deck(count)
        replace_file(Path(folder) / name, lambda path: Path(path).write_text(text), SpecError, make_folder=True)
        print(f"wrote {Path(folder) / name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.benches")
    parser.add_argument("--spec",   type=Path, default=None)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        write(arguments.output, load_spec(arguments.spec) if arguments.spec else load_spec())
    except TapbankError as error:
        print(f"tapbank.benches: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
