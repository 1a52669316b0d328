# ------------------------------------------------------------------
# linebench.py   tap and replica delays on the extracted bank lines
# ------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

from tapbank import ROOT
from tapbank.block.bank import LOCK_STAGES, TAPS
from tapbank.errors import TapbankError
from tapbank.spec import load_spec
from tapbank.spice import run

LINES    = ROOT / "build" / "lines" / "tdc_bank16_lines.spice"
CAP      = ROOT / "build" / "extracted" / "tdc_cap.spice"
EDGES    = ("rise", "fall")
RISE_AT  = 1.0
FALL_AT  = 7.0
STOP_NS  = 13.0
STEP_PS  = 5
SPAN     = LOCK_STAGES[1] - LOCK_STAGES[0]


class BenchError(TapbankError):
    pass


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

DECK = """\
routed data line and replica of tdc_bank16
* Written by python -m tapbank.block.linebench. The lines come from the
* routed block's GDS, and the second simulation sets two abutted stages
* with and without a cap on the measured stage's output.
.include {header}
.include {cells}
.include {cap}
.include {lines}

* supplies, bias and edges
Vdd    VDD        0 {vdd}
Vss    VSS        0 0
Vctrl  vctrl      0 {vctrl}
Vhit   hit        0 pwl(0 0 {rise}n 0 {rise_end}n {vdd} {fall}n {vdd} {fall_end}n 0)
Vref   replica_in 0 pwl(0 0 {rise}n 0 {rise_end}n {vdd} {fall}n {vdd} {fall_end}n 0)
{clocks}

* second simulation
XP0 hit p1 pt0 vctrl VDD VSS tdc_dly_1
XP1 p1  p2 pt1 vctrl VDD VSS tdc_dly_1
XP2 p2  p3 pt2 vctrl VDD VSS tdc_dly_1
XC0 hit c1 ct0 vctrl VDD VSS tdc_dly_1
XC1 c1  c2 ct1 vctrl VDD VSS tdc_dly_1
XCC vctrl c2 VDD VSS tdc_cap
XC2 c2  c3 ct2 vctrl VDD VSS tdc_dly_1

.control
tran {step}p {stop}n
{measures}
.endc
.end
"""


def probes():
    """Each net whose crossings the bench measures, in order."""
    nets = [f"tap_{index}" for index in range(1, TAPS + 1)] + ["line_out"]
    nets += [f"line_hop_{index}" for index in range(1, TAPS + 1)]
    nets += [f"lock_{stage}" for stage in LOCK_STAGES] + ["p1", "p2", "c1", "c2"]
    return nets


def deck_text(header, cells, lines, vdd, vctrl, clocks, cap=CAP):
    half = vdd / 2
    measures = []
    for net in probes():
        for edge in EDGES:
            key = f"{edge}_{net}"
            measures.append(f"meas tran {key} when v({net})={half:.4f} {edge}=1")
            measures.append(f"echo @ {key} $&{key}")
    sources = "\n".join(f"Vclk_{name} {name} 0 0" for name in clocks)
    return DECK.format(header=header, cells=cells, cap=cap, lines=lines, vdd=vdd, vctrl=vctrl, clocks=sources,
                       rise=RISE_AT, rise_end=RISE_AT + 0.05, fall=FALL_AT, fall_end=FALL_AT + 0.05,
                       step=STEP_PS, stop=STOP_NS, measures="\n".join(measures))


def clocks_of(lines):
    """The flop clock nets that the extraction's header names."""
    lines = Path(lines)
    if not lines.is_file():
        raise BenchError(f"line netlist missing: {lines}")
    for line in lines.read_text().splitlines():
        if line.startswith("* clocks:"):
            names = line.split(":", 1)[1].split()
            if names:
                return names
    raise BenchError(f"{lines}: no clock line in the header")


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

def crossings(results, edge, nets):
    """The times in ps at which the nets cross half the supply on one edge."""
    times = []
    for net in nets:
        key = f"{edge}_{net}"
        if key not in results:
            raise BenchError(f"no {edge} time for {net}")
        value = results[key]
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{edge} time of {net} is {value}")
        times.append(value * 1e12)
    return times


def tap_delays(taps):
    """The delay from each tap to the next, the last to the line's output."""
    if len(taps) != TAPS + 1:
        raise BenchError(f"{len(taps)} tap times, not {TAPS + 1}")
    delays = [later - earlier for earlier, later in zip(taps, taps[1:])]
    if any(delay <= 0 for delay in delays):
        raise BenchError("a tap comes no later than the tap ahead of it")
    return delays


def hop_equality(hops, count):
    """The mean delay of the stages whose output crosses a cap against the others', in %.

    hops holds the line's node after each stage, so stage k runs from node
    k - 1 to node k. Stage 1 is driven by the block's input pin, unlike the
    rest, and is left out.
    """
    if len(hops) != TAPS:
        raise BenchError(f"{len(hops)} hop times, not {TAPS}")
    stages = {stage: hops[stage - 1] - hops[stage - 2] for stage in range(2, TAPS + 1)}
    if any(delay <= 0 for delay in stages.values()):
        raise BenchError("a hop comes no later than the hop ahead of it")
    crossing = [delay for stage, delay in stages.items() if stage % count == 0]
    other = [delay for stage, delay in stages.items() if stage % count]
    if not crossing or not other:
        raise BenchError(f"no {'crossing' if not crossing else 'other'} stage at n = {count}")
    mean_crossing = sum(crossing) / len(crossing)
    mean_other = sum(other) / len(other)
    return mean_crossing, mean_other, 100 * (mean_crossing / mean_other - 1)


def worst(values):
    """The value farthest from zero, the first of equals."""
    return max(values, key=abs)


def figures(results, count):
    """The bench's printed figures from ngspice's crossing times."""
    taps = [f"tap_{index}" for index in range(1, TAPS + 1)] + ["line_out"]
    hops = [f"line_hop_{index}" for index in range(1, TAPS + 1)]
    printed, equality = {}, []
    for edge in EDGES:
        for index, delay in enumerate(tap_delays(crossings(results, edge, taps)), 1):
            printed[f"tap_to_tap_{edge}_{index}_ps"] = delay
        crossing, other, percent = hop_equality(crossings(results, edge, hops), count)
        printed[f"hop_cross_{edge}_ps"] = crossing
        printed[f"hop_other_{edge}_ps"] = other
        equality.append(percent)
    printed["hop_equality_pct"] = worst(equality)

    spans = []
    for edge in EDGES:
        first, second = crossings(results, edge, [f"lock_{stage}" for stage in LOCK_STAGES])
        if second <= first:
            raise BenchError(f"lock_{LOCK_STAGES[1]} {edge}s no later than lock_{LOCK_STAGES[0]}")
        printed[f"replica_span_{edge}_ps"] = second - first
        spans.append(second - first)
    printed["replica_span_ps"] = sum(spans) / len(spans)
    printed["replica_stage_ps"] = printed["replica_span_ps"] / SPAN

    second = []
    for edge in EDGES:
        p1, p2, c1, c2 = crossings(results, edge, ["p1", "p2", "c1", "c2"])
        plain, capped = p2 - p1, c2 - c1
        if plain <= 0 or capped <= 0:
            raise BenchError(f"the second simulation's {edge} stage delay is not positive")
        second.append(100 * (capped / plain - 1))
    printed["hop_equality_second_pct"] = worst(second)
    return printed


# ------------------------------------------------------------------
# run
# ------------------------------------------------------------------

def measure(header, cells, folder, vdd, vctrl, lines=LINES, count=None):
    """Runs the bench in folder and returns its figures."""
    count = count or load_spec().slice.max_slices_between_caps
    deck = deck_text(header, cells, lines, vdd, vctrl, clocks_of(lines))
    return figures(run(deck, folder, "linebench"), count)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.block.linebench")
    parser.add_argument("--lines", default=str(LINES))
    args = parser.parse_args(argv)
    try:
        printed = measure(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                          Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_VDD")),
                          float(environment("SIGNOFF_VCTRL_DATA")), Path(args.lines))
    except (TapbankError, ValueError) as error:
        print(f"tapbank.block.linebench: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
