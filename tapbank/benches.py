# ------------------------------------------------------------------
# benches.py   line, latch and bitline decks for signoff
# ------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

from tapbank import ROOT
from tapbank.errors import SpecError, TapbankError
from tapbank.files import replace_text
from tapbank.kit import kit_file
from tapbank.spec import load_spec

OUTPUT = ROOT / "build" / "benches"
BANK_SPEF = ROOT / "build" / "tdc_bank16" / "results" / "ihp-sg13g2" / "tdc_bank16" / "base" / "6_final.spef"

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
let sub_gate_step_ps = dly_clock_ps - dly_data_ps
print dly_data_ps dly_clock_ps sub_gate_step_ps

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


# ------------------------------------------------------------------
# dly_sigma.sp
# ------------------------------------------------------------------

TAPS = 16


def sigma_deck(count):
    """A 16-tap line capped as in the block, and one stage alone, for mismatch samples."""
    groups = TAPS // count
    extra = TAPS - groups * count + 1
    measures = []
    for tap in range(1, TAPS + 1):
        measures += [f"meas tran tap{tap} trig v(n0) val=$&half rise=1 targ v(tp{tap}) val=$&half rise=1",
                     f"let tap_{tap}_ps = tap{tap} * 1e12"]
    printed = " ".join(f"tap_{tap}_ps" for tap in range(1, TAPS + 1))
    return f"""\
tdc_dly_1 tap delays of a capped line
* ------------------------------------------------------------------
* dly_sigma.sp   tap delays and one stage, for mismatch samples
* ------------------------------------------------------------------
* Written by python -m tapbank.benches from the slice spec, where n is {count}.
* Do not edit. The line is capped as the block's data line is, a cap after
* every {count} stages and a line-end stage after tap {TAPS}, at vctrl_data. Each tap's
* delay is taken from the line's input on the rising edge, which the
* converter times. One stage between a driver and a load is measured too,
* so that the taps' spread can be held against the stage's.

* supplies, bias and the rising edge
Vdd   vdd   0  {{vdd}}
Vctrl vctrl 0  {{vctrl_data}}
Vin   n0    0  pwl(0 0 1e-9 0 1.05e-9 {{vdd}})

* line of {groups} groups of {count} stages, each closed by a cap, and the line end
{line("", "tp", "vctrl", groups, count, extra)}

* one stage between a driver and a load
XS0 n0 sa sp0 vctrl vdd 0 tdc_dly_1
XS1 sa sb sp1 vctrl vdd 0 tdc_dly_1
XS2 sb sc sp2 vctrl vdd 0 tdc_dly_1

.control
tran 5p {1 + (TAPS + 2) * 0.3:.1f}n
let half = v(vdd)[0] / 2
{chr(10).join(measures)}
meas tran stage trig v(sa) val=$&half rise=1 targ v(sb) val=$&half rise=1
let stage_ps = stage * 1e12
print {printed} stage_ps
.endc
.end
"""


# ------------------------------------------------------------------
# vernier.sp and aperture.sp
# ------------------------------------------------------------------

VERNIER_TAP = 10
APERTURE_STEPS = 10
APERTURE_SPAN_PS = 150


def vernier_deck(count):
    """Data and clock lines of ten taps from one edge, each tap 10 on a flop pin."""
    groups = VERNIER_TAP // count
    extra = VERNIER_TAP - groups * count + 1
    return f"""\
vernier tap position at tap {VERNIER_TAP}
* ------------------------------------------------------------------
* vernier.sp   clock line less data line at tap {VERNIER_TAP}, for mismatch samples
* ------------------------------------------------------------------
* Written by python -m tapbank.benches from the slice spec, where n is {count}.
* Do not edit. One rising edge enters a data line at vctrl_data and a clock
* line at vctrl_clock, each capped after every {count} stages with a stage past tap
* {VERNIER_TAP}. Tap {VERNIER_TAP} of the data line drives D of a tdc_dff_1 and tap {VERNIER_TAP} of the clock
* line its CLK, and the tap position is the time from the first to the second
* at the flop's pins.

* supplies, biases and the rising edge
Vdd    vdd    0  {{vdd}}
Vdata  vdata  0  {{vctrl_data}}
Vclock vclock 0  {{vctrl_clock}}
Vin    n0     0  pwl(0 0 1e-9 0 1.05e-9 {{vdd}})
Vk0    k0     0  pwl(0 0 1e-9 0 1.05e-9 {{vdd}})

* data line
{line("", "dp", "vdata", groups, count, extra)}

* clock line
{line("k", "kp", "vclock", groups, count, extra)}

* the flop that compares them
XF dp{VERNIER_TAP} kp{VERNIER_TAP} q vdd 0 tdc_dff_1

.control
tran 5p {1 + (VERNIER_TAP + 2) * 0.35:.1f}n
let half = v(vdd)[0] / 2
meas tran data_tap  trig v(n0) val=$&half rise=1 targ v(dp{VERNIER_TAP}) val=$&half rise=1
meas tran clock_tap trig v(k0) val=$&half rise=1 targ v(kp{VERNIER_TAP}) val=$&half rise=1
let vernier_ps = (clock_tap - data_tap) * 1e12
let data_tap_ps = data_tap * 1e12
let clock_tap_ps = clock_tap * 1e12
print vernier_ps data_tap_ps clock_tap_ps
.endc
.end
"""


def aperture_deck():
    """tdc_dff_1 with D moved across CLK by bisection, for a rising and a falling D."""
    first = -APERTURE_SPAN_PS
    last = APERTURE_SPAN_PS
    return f"""\
tdc_dff_1 aperture offset
* ------------------------------------------------------------------
* aperture.sp   the data-to-clock offset at which the flop takes D
* ------------------------------------------------------------------
* Written by python -m tapbank.benches. Do not edit. CLK rises at 1 ns,
* where both flops take the old level, and again at 3 ns. D moves to the new
* level with its middle offset from CLK's middle, rising in one flop and
* falling in the other, and {APERTURE_STEPS} bisection steps from {first} to {last} ps find the
* offset past which Q keeps the old level after the second edge.

.param rise_at = 0
.param fall_at = 0

* supplies, clock and data
Vdd vdd 0 {{vdd}}
Vck ck  0 pwl(0 0 1n 0 1.05n {{vdd}} 2n {{vdd}} 2.05n 0 3n 0 3.05n {{vdd}})
Vdr dr  0 pwl(0 0 {{3n + rise_at}} 0 {{3.05n + rise_at}} {{vdd}})
Vdf df  0 pwl(0 {{vdd}} {{3n + fall_at}} {{vdd}} {{3.05n + fall_at}} 0)
XR  dr ck qr vdd 0 tdc_dff_1
XF  df ck qf vdd 0 tdc_dff_1

.control
let rise_low  = {first}e-12
let rise_high = {last}e-12
let fall_low  = {first}e-12
let fall_high = {last}e-12
repeat {APERTURE_STEPS}
  let rise_try = (rise_low + rise_high) / 2
  let fall_try = (fall_low + fall_high) / 2
  alterparam rise_at = $&rise_try
  alterparam fall_at = $&fall_try
  reset
  tran 5p 4n
  let half = v(vdd)[0] / 2
  meas tran rise_q find v(qr) at=3.9n
  meas tran fall_q find v(qf) at=3.9n
  if rise_q > half
    let rise_low = rise_try
  else
    let rise_high = rise_try
  end
  if fall_q < half
    let fall_low = fall_try
  else
    let fall_high = fall_try
  end
end
let aperture_rise_ps = (rise_low + rise_high) / 2 * 1e12
let aperture_fall_ps = (fall_low + fall_high) / 2 * 1e12
print aperture_rise_ps aperture_fall_ps
.endc
.end
"""


# ------------------------------------------------------------------
# latch_write.sp
# ------------------------------------------------------------------

# Each step of the write bench is one flop clock. D moves first, CLK rises
# 0.5 ns later, the written word's G is high from 1 to 2 ns and its RE from
# 2.5 to 3.5 ns, and the bitline is read at 3.4 ns.
WRITE_STEP_NS = 4
WRITTEN       = (0, 1, 0)


def pulse(start, width):
    """PWL points of a pulse to {vdd} with 50 ps edges, width ns from start."""
    return [f"{start:g}n 0", f"{start + 0.05:g}n {{vdd}}", f"{start + width:g}n {{vdd}}",
            f"{start + width + 0.05:g}n 0"]


def write_deck():
    """A tdc_dff_1 writes 0, 1 and 0 into one of four tdc_latrd_1 on its Q."""
    data, clock, gate, enable = ["0 0"], ["0 0"], ["0 0"], ["0 0"]
    previous = "0"
    for step, level in enumerate(WRITTEN):
        base = step * WRITE_STEP_NS
        value = "{vdd}" if level else "0"
        data += [f"{base + 0.2:g}n {previous}", f"{base + 0.25:g}n {value}"]
        previous = value
        clock += pulse(base + 0.5, 2)
        gate += pulse(base + 1, 1)
        enable += pulse(base + 2.5, 1)
    checks = []
    for step, level in enumerate(WRITTEN[1:], start=1):
        rail = "v(vdd)[0]" if level else "0"
        checks += [f"meas tran stored{step} find v(bl) at={step * WRITE_STEP_NS + 3.4:g}n",
                   f"let miss{step} = abs(stored{step} - {rail}) / v(vdd)[0]"]
    stop = len(WRITTEN) * WRITE_STEP_NS
    return f"""\
tdc_latrd_1 written by tdc_dff_1
* ------------------------------------------------------------------
* latch_write.sp   the sampling flop writes a latch bit of its column
* ------------------------------------------------------------------
* Written by python -m tapbank.benches. Do not edit. A tdc_dff_1 drives D of
* the four tdc_latrd_1 of a column, as in tdc_bank16. It takes {' '.join(str(level) for level in WRITTEN)} in
* turn, and after each the G of word 0 opens while the other three words
* keep G and RE low. Word 0's RE then reads the stored bit back onto the
* column's open bitline. The first write sets the bit from its power-up
* state, and the figure is the worse of the second (1 over 0) and the
* third (0 over 1).

* supplies, flop data and clock
Vdd vdd 0 {{vdd}}
Vd  d   0 pwl({' '.join(data)})
Vck ck  0 pwl({' '.join(clock)})

* write gate and read enable of word 0
Vg  g   0 pwl({' '.join(gate)})
Vre re  0 pwl({' '.join(enable)})

* flop and the column's four words
XF  d ck sample vdd 0 tdc_dff_1
XW0 sample g re bl vdd 0 tdc_latrd_1
XW1 sample 0 0  bl vdd 0 tdc_latrd_1
XW2 sample 0 0  bl vdd 0 tdc_latrd_1
XW3 sample 0 0  bl vdd 0 tdc_latrd_1

.control
tran 5p {stop}n
{chr(10).join(checks)}
{largest("write_miss", "miss", range(1, len(WRITTEN)))}
print write_miss
.endc
.end
"""


# ------------------------------------------------------------------
# bitline read
# ------------------------------------------------------------------

WORDS         = 4
STORED        = (1, 0, 1, 0)
READ_START_NS = 6
READ_NS       = 2
GAP_NS        = 2
KIT_SPICE     = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BITLINE       = re.compile(r"bitline_\d+")
CAPACITANCE   = {"FF": 1.0, "PF": 1e3, "NF": 1e6}


def routed_bitline(spef):
    """The bitline of the routed block with the most wire, and its wire in fF."""
    spef = Path(spef)
    if not spef.is_file():
        raise SpecError(f"routed block's parasitics missing: {spef}")
    text = spef.read_text()
    unit = re.search(r"(?m)^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text)
    if unit is None or unit.group(2).upper() not in CAPACITANCE:
        raise SpecError(f"{spef}: no capacitance unit that can be read")
    try:
        scale = float(unit.group(1)) * CAPACITANCE[unit.group(2).upper()]
    except ValueError:
        raise SpecError(f"{spef}: capacitance unit {unit.group(1)} {unit.group(2)} cannot be read") from None
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text))
    wires = {}
    for line in re.findall(r"(?m)^\*D_NET\s.*$", text):
        words = line.split()
        if len(words) != 3:
            raise SpecError(f"{spef}: cannot read '{line}'")
        name = names.get(words[1], words[1])
        if not BITLINE.fullmatch(name):
            continue
        try:
            wires[name] = float(words[2]) * scale
        except ValueError:
            raise SpecError(f"{spef}: cannot read the capacitance of {name} in '{line}'") from None
    if not wires:
        raise SpecError(f"{spef}: no bitline net")
    name = max(sorted(wires), key=lambda key: wires[key])
    return name, wires[name]


def largest(name, stem, indexes=range(WORDS)):
    """Control lines that set name to the largest of stem with each index."""
    first, *others = indexes
    lines = [f"let {name} = {stem}{first}"]
    for index in others:
        lines += [f"if {stem}{index} > {name}", f"  let {name} = {stem}{index}", "end"]
    return "\n".join(lines)


def bitline_deck(net, wire_ff):
    """Four latch bits on one bitline with the block's keeper, output buffer and routed wire."""
    words = []
    for word, level in enumerate(STORED):
        words.append(f"XW{word} d{word} g {f're{word}'} bl vdd 0 tdc_latrd_1")
        words.append(f"Vd{word} d{word} 0 {{{'vdd' if level else '0'}}}")
    # word 3 is read first as well, so that each of the four reads moves the bitline
    order = [WORDS - 1] + list(range(WORDS))
    windows = {word: [] for word in range(WORDS)}
    for slot, word in enumerate(order):
        windows[word].append(READ_START_NS + slot * (READ_NS + GAP_NS))
    enables = []
    for word in range(WORDS):
        points = ["0 0"]
        for start in windows[word]:
            points += pulse(start, READ_NS)
        enables.append(f"Vre{word} re{word} 0 pwl({' '.join(points)})")
    checks = []
    for word in range(WORDS):
        start = windows[word][-1]
        level = "v(vdd)[0]" if STORED[word] else "0"
        edge = "rise" if STORED[word] else "fall"
        checks += [
            f"meas tran read{word} find v(bl) at={start + READ_NS - 0.1:.2f}n",
            f"meas tran held{word} find v(bl) at={start + READ_NS + GAP_NS - 0.1:.2f}n",
            f"meas tran delay{word} trig v(re{word}) val=$&half rise={len(windows[word])} "
            f"targ v(bl) val=$&half {edge}=1 td={start}n",
            f"let miss{word} = abs(read{word} - {level}) / v(vdd)[0]",
            f"let drift{word} = abs(held{word} - {level}) / v(vdd)[0]",
        ]
    stop = READ_START_NS + len(order) * (READ_NS + GAP_NS)
    return f"""\
tdc_latrd_1 bitline read
* ------------------------------------------------------------------
* bitline_read.sp   four latch bits, keeper, output buffer and wire
* ------------------------------------------------------------------
* Written by python -m tapbank.benches from the routed block's parasitics.
* Do not edit. The four bits of one bitline are written at once, with
* {' '.join(str(level) for level in STORED)} in words 0 to 3, and read in turn, word 3 first as well, each read
* followed by a gap in which no word drives the bitline and the keeper
* holds it. The bitline carries the block's sg13g2_sighold keeper and
* sg13g2_buf_1 output buffer, and the routed wire of {net}, the block's
* bitline with the most, {wire_ff:.3f} fF.
.include {kit_file(KIT_SPICE)}

* supplies, write gate and data
Vdd vdd 0 {{vdd}}
Vg  g   0 pwl(0 0 1n 0 1.05n {{vdd}} 3n {{vdd}} 3.05n 0)
{chr(10).join(words)}

* read enables
{chr(10).join(enables)}

* keeper, output buffer, its load and the routed wire
XK bl vdd 0 sg13g2_sighold
XB out bl vdd 0 sg13g2_buf_1
CL out 0 5f
CW bl 0 {wire_ff:.4f}f

.control
tran 5p {stop}n
let half = v(vdd)[0] / 2
{chr(10).join(checks)}
{largest("bitline_miss", "miss")}
{largest("bitline_drift", "drift")}
{largest("read_delay", "delay")}
let read_delay_ps = read_delay * 1e12
print bitline_miss bitline_drift read_delay_ps
.endc
.end
"""


DECKS = {
    "dly_range.sp":     range_deck,
    "dly_lock.sp":      lock_deck,
    "dly_sigma.sp":     sigma_deck,
    "vernier.sp":       vernier_deck,
    "aperture.sp":      lambda count: aperture_deck(),
    "latch_write.sp":   lambda count: write_deck(),
}
BITLINE_DECK = "bitline_read.sp"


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
        replace_text(Path(folder) / name, deck(count), SpecError, make_folder=True)
        print(f"wrote {Path(folder) / name}")


def write_bitline(folder, spef):
    net, wire = routed_bitline(spef)
    replace_text(Path(folder) / BITLINE_DECK, bitline_deck(net, wire), SpecError, make_folder=True)
    print(f"wrote {Path(folder) / BITLINE_DECK} with {wire:.3f} fF of {net}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.benches")
    parser.add_argument("decks", choices=("lines", "bitline"))
    parser.add_argument("--spec",   type=Path, default=None)
    parser.add_argument("--spef",   type=Path, default=BANK_SPEF)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        if arguments.decks == "lines":
            write(arguments.output, load_spec(arguments.spec) if arguments.spec else load_spec())
        else:
            write_bitline(arguments.output, arguments.spef)
    except TapbankError as error:
        print(f"tapbank.benches: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
