# ------------------------------------------------------------------
# characterise.py   timing, energy and capacitance from ngspice
# ------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from tapbank import ROOT
from tapbank.errors import TapbankError
from tapbank.files import replace_text
from tapbank.spec import load_spec
from tapbank.spice import corners_of, header, run

# ------------------------------------------------------------------
# grids and limits
# ------------------------------------------------------------------
SLEWS_NS        = (0.02, 0.08, 0.25, 0.6)
LOADS_PF        = (0.001, 0.005, 0.02, 0.05)
CONSTRAINT_NS   = (0.02, 0.25)
SIDE_SLEW_NS    = 0.02
CAP_SLEW_NS     = 0.1
BISECTION_STEPS = 10
TIME_STEP_PS    = 5
SEARCH_STEP_PS  = 10
SEARCH_NS       = (-0.6, 0.6)
SETTLED_NS      = 1.5
PASS_SHARE      = 0.1
START_SHARE     = 0.02
RELEASE_SHARE   = 0.1
ENERGY_NS       = 4.5

# A slew is the 20% to 80% time of a straight ramp, so the full ramp
# lasts the slew over 0.6.
FULL_RAMP = 1 / 0.6

# Event times of a timing run, and the related edge of a constraint run, in
# ns. Nothing moves for PULSE after a measured edge, so the slowest output
# settles inside the energy window. A side edge never starts where the
# slowest ramp ends, since two breakpoints at one instant stall the solver.
FIRST      = 2.0
PULSE      = 4.6
SECOND     = FIRST + PULSE + 2.6
CONSTRAINT = 3.0

# slices of each tap-column array
ARRAY_SLICES = load_spec().slice.max_slices_between_caps

# A delay stage settles within LINE_WINDOW of its input edge, at ss with the
# slowest slew and the largest load, and each further stage of the delay
# array adds STAGE_WINDOW before its last tap settles.
LINE_START   = 0.5
LINE_WINDOW  = 3.0
STAGE_WINDOW = 0.25
ARRAY_WINDOW = LINE_WINDOW + STAGE_WINDOW * (ARRAY_SLICES - 1)

LIMITS  = ROOT / "signoff" / "tapbank.limits.toml"
NETLIST = ROOT / "build" / "extracted" / "{cell}.spice"
RUNS    = ROOT / "build" / "characterise"


class CharacteriseError(TapbankError):
    pass


# ------------------------------------------------------------------
# cells
# ------------------------------------------------------------------
# An event is (pin, time in ns, level), and a level of "slew" ramps at the
# grid's slew while every other edge ramps at the side slew. The inputs in
# an arc's high start at the supply, so that the operating point at time
# zero already holds the outputs where the first measured edge expects them.

@dataclass(frozen=True)
class Arc:
    name:      str
    related:   str
    pin:       str
    kind:      str
    sense:     str
    when:      str
    events:    tuple
    edges:     tuple
    precharge: tuple = ()
    release:   bool = False
    window:    float = ENERGY_NS
    high:      tuple = ()


@dataclass(frozen=True)
class Constraint:
    name:         str
    pin:          str
    related:      str
    kind:         str
    related_edge: str
    observe:      str


@dataclass(frozen=True)
class Hidden:
    """A clock or enable pin toggled with its output held at each level in turn.

    Each state is (level, events), the events setting the output there
    before the pin rises at FIRST and falls at FIRST + PULSE. A held output
    is pinned at its level by a source, as a bitline that another bit drives.
    groups holds (when, edges) for each Liberty group, the edges that the
    condition leaves without an output move and so count here.
    """
    pin:    str
    output: str
    states: tuple
    held:   bool = False
    groups: tuple = (("", ("rise", "fall")),)


@dataclass(frozen=True)
class CellModel:
    """A cell's pins and logic as Liberty states them, with what is measured on it.

    functions maps each output to the one signal it follows, storage holds
    (kind, state, control, data) for each flop or latch, and three_state maps
    an output to the enable that drives it. stages maps each output of a cell
    whose edge switches several outputs to the nets on the drains and sources
    of its own stage, and hidden lists the pins whose edges draw energy with
    the outputs unchanged. start gives inner nodes and the levels that every
    run's operating point is led to.
    """
    name:        str
    ports:       tuple
    inputs:      tuple
    outputs:     tuple
    bias:        dict
    arcs:        tuple
    constraints: tuple
    leakage:     tuple
    capacitance: tuple
    functions:   dict = field(default_factory=dict)
    storage:     tuple = ()
    three_state: dict = field(default_factory=dict)
    wires:       tuple = ()
    stages:      dict = field(default_factory=dict)
    hidden:      tuple = ()
    start:       tuple = ()


def slewed(pin, time, level):
    return (pin, time, level, True)


def side(pin, time, level):
    return (pin, time, level, False)


def line_arc(name, related, pin, window):
    """A stage's arc, which needs no state, so its edges start early and its windows fit its slowest edge."""
    second = LINE_START + window + 0.2
    return Arc(name, related, pin, "combinational", "positive_unate", "",
               (slewed(related, LINE_START, 1), slewed(related, second, 0)),
               ((LINE_START, "rise", "rise"), (second, "fall", "fall")), window=window)


DLY = CellModel(
    name="tdc_dly_1",
    ports=("A", "Z", "TP", "VCTRL", "VDD", "VSS"),
    inputs=("A",),
    outputs=("Z", "TP"),
    bias={"VCTRL": "vctrl_data"},
    arcs=(
        line_arc("a_z", "A", "Z", LINE_WINDOW),
        line_arc("a_tp", "A", "TP", LINE_WINDOW),
    ),
    constraints=(),
    leakage=(("!A", ()), ("A", (side("A", 0.5, 1),))),
    capacitance=(("A", ()), ("VCTRL", ())),
    functions={"Z": "A", "TP": "A"},
    stages={"Z": ("mid", "s1", "s2", "Z"), "TP": ("buf", "TP")},
)

# The flop starts with a clock pulse on D low, so the first measured edge
# always moves Q.
DFF_START = (side("CLK", 0.4, 1), side("CLK", 0.9, 0))

DFF = CellModel(
    name="tdc_dff_1",
    ports=("D", "CLK", "Q", "VDD", "VSS"),
    inputs=("D", "CLK"),
    outputs=("Q",),
    bias={},
    arcs=(
        Arc("clk_q", "CLK", "Q", "rising_edge", "non_unate", "",
            DFF_START + (side("D", 1.2, 1), slewed("CLK", FIRST, 1), slewed("CLK", FIRST + PULSE, 0),
                         side("D", FIRST + PULSE + 1.25, 0), slewed("CLK", SECOND, 1),
                         slewed("CLK", SECOND + PULSE, 0)),
            ((FIRST, "rise", "rise"), (SECOND, "rise", "fall"))),
    ),
    constraints=(
        Constraint("setup", "D", "CLK", "setup_rising", "rise", "Q"),
        Constraint("hold",  "D", "CLK", "hold_rising",  "rise", "Q"),
    ),
    leakage=(
        ("!CLK&!D&!Q", DFF_START),
        ("!CLK&D&!Q",  DFF_START + (side("D", 1.2, 1),)),
        ("!CLK&D&Q",   DFF_START + (side("D", 1.2, 1), side("CLK", 1.6, 1), side("CLK", 2.1, 0))),
        ("!CLK&!D&Q",  DFF_START + (side("D", 1.2, 1), side("CLK", 1.6, 1), side("CLK", 2.1, 0),
                                    side("D", 2.4, 0))),
        ("CLK&!D&!Q",  DFF_START + (side("CLK", 1.6, 1),)),
        ("CLK&D&Q",    DFF_START + (side("D", 1.2, 1), side("CLK", 1.6, 1))),
    ),
    capacitance=(("D", ()), ("CLK", ())),
    functions={"Q": "IQ"},
    storage=(("ff", "IQ", "CLK", "D"),),
    # A rising CLK with D unlike Q moves Q, and Q's own energy holds it.
    hidden=(Hidden("CLK", "Q", ((0, DFF_START), (1, (side("D", 0.1, 1),) + DFF_START)),
                   groups=(("D&Q | !D&!Q", ("rise", "fall")), ("D&!Q | !D&Q", ("fall",)))),),
)

# The latch bit opens its driver at once and stores D low, so BL starts low.
LATRD_START = (side("RE", 0.2, 1), side("G", 0.4, 1), side("G", 0.8, 0))
LATRD_WRITE = (side("G", 0.4, 1), side("G", 0.8, 0))

# A bitline that the operating point leaves floating high takes over 2 ns to
# fall through 50 fF at ss, so the bitline arcs start with the latch open and
# its driver on, and BL is low at time zero.
LATRD_OPEN = ("G", "RE")

LATRD = CellModel(
    name="tdc_latrd_1",
    ports=("D", "G", "RE", "BL", "VDD", "VSS"),
    inputs=("D", "G", "RE"),
    outputs=("BL",),
    bias={},
    arcs=(
        Arc("d_bl", "D", "BL", "combinational", "positive_unate", "G&RE",
            (slewed("D", FIRST, 1), slewed("D", SECOND, 0)),
            ((FIRST, "rise", "rise"), (SECOND, "fall", "fall")), high=LATRD_OPEN),
        Arc("g_bl", "G", "BL", "rising_edge", "non_unate", "RE",
            (side("G", 0.8, 0), side("D", 1.2, 1), slewed("G", FIRST, 1), slewed("G", FIRST + PULSE, 0),
             side("D", FIRST + PULSE + 1.25, 0), slewed("G", SECOND, 1), slewed("G", SECOND + PULSE, 0)),
            ((FIRST, "rise", "rise"), (SECOND, "rise", "fall")), high=LATRD_OPEN),
        # An enabled output starts at the other rail, so a switch holds BL
        # there until just before RE rises. The falling edge comes first, from
        # a latch that the operating point has settled at 0.
        Arc("re_bl", "RE", "BL", "three_state_enable", "positive_unate", "",
            (side("G", 0.6, 0), slewed("RE", FIRST, 1), slewed("RE", FIRST + PULSE, 0),
             side("D", FIRST + PULSE + 0.4, 1), side("G", FIRST + PULSE + 0.8, 1),
             side("G", FIRST + PULSE + 1.2, 0), slewed("RE", SECOND, 1)),
            ((FIRST, "rise", "fall"), (SECOND, "rise", "rise")),
            precharge=((0.0, FIRST - 0.3, 1), (FIRST + PULSE + 1.9, SECOND - 0.3, 0)), high=("G",)),
        # A released output is held at mid-rail by a source, and its delay ends
        # when the driver's current into it has fallen to RELEASE_SHARE of the
        # enabled current, as a load does not slow a driver turning off.
        Arc("re_bl_z", "RE", "BL", "three_state_disable", "positive_unate", "",
            (side("D", 0.1, 1), side("G", 0.2, 1), side("G", 0.6, 0), side("RE", 0.8, 1), slewed("RE", FIRST, 0),
             side("D", 3.4, 0), side("G", 3.8, 1), side("G", 4.2, 0), side("RE", 4.6, 1), slewed("RE", 6.0, 0)),
            ((FIRST, "fall", "fall"), (6.0, "fall", "rise")),
            release=True),
    ),
    constraints=(
        Constraint("setup", "D", "G", "setup_falling", "fall", "BL"),
        Constraint("hold",  "D", "G", "hold_falling",  "fall", "BL"),
    ),
    leakage=(
        ("G&!D&RE",      (side("RE", 0.2, 1), side("G", 0.4, 1))),
        ("G&D&RE",       (side("RE", 0.2, 1), side("G", 0.4, 1), side("D", 0.6, 1))),
        ("!G&!D&RE&!BL", LATRD_START),
        ("!G&D&RE&BL",   (side("D", 0.1, 1),) + LATRD_START),
        ("!G&!RE",       (side("G", 0.4, 1), side("G", 0.8, 0))),
    ),
    capacitance=(("D", ()), ("G", ()), ("RE", ()), ("BL", ())),
    functions={"BL": "IQ"},
    storage=(("latch", "IQ", "G", "D"),),
    three_state={"BL": "RE"},
    hidden=(
        Hidden("G", "BL", ((0, LATRD_START), (1, (side("D", 0.1, 1),) + LATRD_START)),
               groups=(("!RE | D&BL | !D&!BL", ("rise", "fall")), ("RE&D&!BL | RE&!D&BL", ("fall",)))),
        Hidden("RE", "BL", ((0, LATRD_WRITE), (1, (side("D", 0.1, 1),) + LATRD_WRITE)), held=True),
    ),
    # The keeper's loop balances at mid-rail as well as at either level, and
    # the operating point with G low can settle there, so it is led to a 0.
    start=(("n1", 0),),
)

# The end cap has no transistor, so it has only the capacitance of the two
# wires that it carries across a tap column.
CAP = CellModel(
    name="tdc_cap",
    ports=("VCTRL", "LINE", "VDD", "VSS"),
    inputs=(),
    outputs=(),
    bias={},
    arcs=(),
    constraints=(),
    leakage=(),
    capacitance=(("VCTRL", ()), ("LINE", ())),
    wires=("VCTRL", "LINE"),
)

# The delay array is measured as a cell, since each stage of it drives the
# next. Its line nodes are outputs that follow n0.
LINE_NODES = tuple(f"n{index}" for index in range(1, ARRAY_SLICES + 1))
TAPS       = tuple(f"TP{index}" for index in range(1, ARRAY_SLICES + 1))

def array_stage(index, member, pin):
    """Nets of a stage's own devices in the array, where its output is pin."""
    return tuple(pin if net == member else f"x{index}_{net}" for net in DLY.stages[member])


DLY_ARRAY = CellModel(
    name="tdc_array_dly",
    ports=("VCTRL", "n0") + tuple(pin for pair in zip(LINE_NODES, TAPS) for pin in pair) + ("VDD", "VSS"),
    inputs=("n0",),
    outputs=LINE_NODES + TAPS,
    bias={"VCTRL": "vctrl_data"},
    arcs=tuple(line_arc(f"n0_{pin.lower()}", "n0", pin, ARRAY_WINDOW) for pin in LINE_NODES + TAPS),
    constraints=(),
    leakage=(("!n0", ()), ("n0", (side("n0", 0.5, 1),))),
    capacitance=(("n0", ()), ("VCTRL", ())),
    functions={pin: "n0" for pin in LINE_NODES + TAPS},
    stages={pin: array_stage(index, member, pin)
            for index, (line, tap) in enumerate(zip(LINE_NODES, TAPS), 1)
            for member, pin in (("Z", line), ("TP", tap))},
)

CELLS = {model.name: model for model in (CAP, DLY, DFF, LATRD, DLY_ARRAY)}


# ------------------------------------------------------------------
# composed arrays
# ------------------------------------------------------------------
# A flop or latch array is its member n times between two caps, so its
# figures are the member's, renamed slice by slice, and its caps' wires.

COMPOSED = {"tdc_array_dff": "tdc_dff_1", "tdc_array_latrd": "tdc_latrd_1"}


def renamed(text, names):
    return re.sub(r"\b\w+\b", lambda match: names.get(match.group(0), match.group(0)), text)


def array_model(name, member):
    slices = range(1, ARRAY_SLICES + 1)

    def names(index):
        signals = list(member.ports) + [state for _, state, _, _ in member.storage]
        return {signal: f"{signal}{index}" for signal in signals if signal not in ("VDD", "VSS")}

    arcs, constraints, functions, storage, three_state, leakage, capacitance, hidden = [], [], {}, [], {}, [], [], []
    for index in slices:
        table = names(index)
        arcs += [replace(arc, name=f"{arc.name}{index}", related=table[arc.related], pin=table[arc.pin],
                         when=renamed(arc.when, table),
                         events=tuple((table[pin], time, level, graded) for pin, time, level, graded in arc.events),
                         high=tuple(table[pin] for pin in arc.high))
                 for arc in member.arcs]
        constraints += [replace(constraint, name=f"{constraint.name}{index}", pin=table[constraint.pin],
                                related=table[constraint.related]) for constraint in member.constraints]
        functions.update({table[pin]: table[signal] for pin, signal in member.functions.items()})
        storage += [(kind, table[state], table[control], table[data]) for kind, state, control, data in member.storage]
        three_state.update({table[pin]: table[enable] for pin, enable in member.three_state.items()})
        capacitance += [(table[pin], events) for pin, events in member.capacitance]
        hidden += [replace(entry, pin=table[entry.pin], output=table[entry.output],
                           states=tuple((level, tuple((table[pin], time, value, graded)
                                                      for pin, time, value, graded in events))
                                        for level, events in entry.states),
                           groups=tuple((renamed(when, table), edges) for when, edges in entry.groups))
                   for entry in member.hidden]
    for when, _ in member.leakage:
        leakage.append(("&".join(renamed(when, names(index)) for index in slices), ()))
    end = ARRAY_SLICES + 1
    wires = ("VCTRL0", "LINE0", f"VCTRL{end}", f"LINE{end}")
    ports = ["VCTRL0", "LINE0"] + [f"{port}{index}" for index in slices for port in member.ports
                                   if port not in ("VDD", "VSS")] + [f"VCTRL{end}", f"LINE{end}", "VDD", "VSS"]
    return CellModel(
        name=name, ports=tuple(ports),
        inputs=tuple(f"{pin}{index}" for index in slices for pin in member.inputs),
        outputs=tuple(f"{pin}{index}" for index in slices for pin in member.outputs),
        bias={}, arcs=tuple(arcs), constraints=tuple(constraints), leakage=tuple(leakage),
        capacitance=tuple(capacitance) + tuple((wire, ()) for wire in wires), functions=functions,
        storage=tuple(storage), three_state=three_state, wires=wires, hidden=tuple(hidden))


def compose(member, figures, cap):
    """An array's figures from its member's and the cap's, slice by slice."""
    model = CELLS[member]
    composed = {"arcs": {}, "constraints": {}, "leakage": {}, "capacitance": {}, "hidden": {}}
    for index in range(1, ARRAY_SLICES + 1):
        for arc, edges in figures["arcs"].items():
            composed["arcs"][f"{arc}{index}"] = edges
        for pin, energies in figures.get("hidden", {}).items():
            composed["hidden"][f"{pin}{index}"] = energies
        for constraint, edges in figures["constraints"].items():
            composed["constraints"][f"{constraint}{index}"] = edges
        for pin, values in figures["capacitance"].items():
            composed["capacitance"][f"{pin}{index}"] = values
    for when, _ in model.leakage:
        names = lambda index: {port: f"{port}{index}" for port in model.ports if port not in ("VDD", "VSS")}
        key = "&".join(renamed(when, names(index)) for index in range(1, ARRAY_SLICES + 1))
        composed["leakage"][key] = ARRAY_SLICES * figures["leakage"][when]
    end = ARRAY_SLICES + 1
    for wire, source in (("VCTRL0", "VCTRL"), ("LINE0", "LINE"), (f"VCTRL{end}", "VCTRL"), (f"LINE{end}", "LINE")):
        composed["capacitance"][wire] = cap["capacitance"][source]
    return composed


MODELS = dict(CELLS)
MODELS.update({name: array_model(name, CELLS[member]) for name, member in COMPOSED.items()})



# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

def pwl(pin, events, initial=0):
    """PWL text of one input from its events; the grid slew is the parameter ramp."""
    points, level, last = ["0 {initial}"], initial, 0.0
    for name, time, new, graded in sorted((event for event in events if event[0] == pin), key=lambda e: e[1]):
        if time <= last:
            raise CharacteriseError(f"input {pin} has two events at or before {time} ns")
        ramp = "ramp" if graded else f"{SIDE_SLEW_NS * FULL_RAMP:.6g}n"
        points.append(f"{time}n {{{level}*vdd}}")
        points.append(f"{{{time}n+{ramp}}} {{{new}*vdd}}")
        level, last = new, time
    points[0] = f"0 {{{initial}*vdd}}"
    return f"V{pin} {pin.lower()} 0 pwl({' '.join(points)})"


def cell_netlist(model):
    path = Path(str(NETLIST).format(cell=model.name))
    if not path.is_file():
        raise CharacteriseError(f"extracted netlist missing: {path} (run signoff extract)")
    return path


def skeleton(model, corner, events, loads, bias_name=None, extra=(), high=()):
    """Deck lines up to the control section: supplies, inputs, the cell and its loads."""
    lines = [f"{model.name} characterisation", header(corner).rstrip(), f".include {cell_netlist(model)}",
             ".param slew=0.02n cload=1f tcon=0",
             f".param ramp={{slew*{FULL_RAMP:.10g}}}",
             "Vdd vdd 0 {vdd}"]
    for port, parameter in model.bias.items():
        lines.append(f"V{port} {port.lower()} 0 {{{bias_name or parameter}}}")
    for pin in model.inputs:
        lines.append(pwl(pin, events, 1 if pin in high else 0))
    lines += [f"V{wire} {wire.lower()} 0 0" for wire in model.wires if wire not in model.inputs]
    ports = " ".join("vdd" if port == "VDD" else "0" if port == "VSS" else port.lower() for port in model.ports)
    lines.append(f"Xdut {ports} {model.name}")
    lines += [f".nodeset v(xdut.{node})={{{level}*vdd}}" for node, level in model.start]
    for pin in loads:
        lines.append(f"Cload_{pin.lower()} {pin.lower()} 0 {{cload}}")
    lines += list(extra)
    return lines


def precharge_lines(pin, windows):
    """Switches that hold a three-state output at a rail in each window."""
    lines = [".model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12", "Vhold_rail hold_rail 0 {vdd}"]
    for index, (start, stop, level) in enumerate(windows):
        rail = "hold_rail" if level else "0"
        rise = f"{start}n 0 {start + 0.01}n 1 " if start > 0 else ""
        lines.append(f"Vhold{index} hold{index} 0 pwl(0 {0 if start > 0 else 1} {rise}{stop}n 1 {stop + 0.01}n 0)")
        lines.append(f"Shold{index} {pin.lower()} {rail} hold{index} 0 hold_switch")
    return lines


def tran(end_ns, step_ps=TIME_STEP_PS):
    return f"tran 1p {end_ns}n 0 {step_ps}p"


# ------------------------------------------------------------------
# outputs on supplies of their own
# ------------------------------------------------------------------
# Where one input edge switches several outputs, each output's energy is
# what its own stage draws, so that the sum over the outputs is the cell's.
# The first output's stage keeps VDD, with the wires that couple to the rail.

def stage_supply(model, pin):
    """The source that feeds an output's own stage in a timing deck."""
    if not model.stages or pin == model.outputs[0]:
        return "vdd"
    return f"vdd_{pin.lower()}"


def split_netlist(model):
    """The extracted cell as a subcircuit whose later output stages each take a VDD port of their own."""
    if set(model.stages) != set(model.outputs):
        raise CharacteriseError(f"{model.name}: stages are given for {sorted(model.stages)}, "
                                f"not for every output {sorted(model.outputs)}")
    owners = {}
    for pin, nets in model.stages.items():
        for net in nets:
            if owners.setdefault(net, pin) != pin:
                raise CharacteriseError(f"{model.name}: net {net} lies in the stages of {owners[net]} and {pin}")
    extra = [f"VDD_{pin}" for pin in model.outputs[1:]]
    lines, found = [], False
    for line in cell_netlist(model).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", model.name]:
            if words[2:] != list(model.ports):
                raise CharacteriseError(f"{model.name}: extracted ports {words[2:]} differ from {list(model.ports)}")
            line, found = " ".join([".subckt", f"{model.name}_split"] + words[2:] + extra), True
        elif words[:2] == [".ends", model.name]:
            line = f".ends {model.name}_split"
        elif words and words[0][0] in "Xx":
            drain, _, source, bulk = words[1:5]
            pins = {owners[net] for net in (drain, source) if net in owners}
            if len(pins) != 1:
                raise CharacteriseError(f"{model.name}: device {words[0]} lies on {len(pins)} output stages, "
                                        f"not one")
            pin = pins.pop()
            if pin != model.outputs[0]:
                words[1], words[3], words[4] = (f"VDD_{pin}" if net == "VDD" else net
                                                for net in (drain, source, bulk))
            line = " ".join(words)
        lines.append(line)
    if not found:
        raise CharacteriseError(f"{cell_netlist(model)}: no .subckt {model.name}")
    return lines


def split_deck(model, lines):
    """A timing deck's lines with the cell on its split supplies."""
    include = f".include {cell_netlist(model)}"
    cell = next(line for line in lines if line.startswith("Xdut "))
    supplies = [f"Vdd_{pin.lower()} vdd_{pin.lower()} 0 {{vdd}}" for pin in model.outputs[1:]]
    ports = " ".join(f"vdd_{pin.lower()}" for pin in model.outputs[1:])
    joined = cell.rsplit(" ", 1)[0] + f" {ports} {model.name}_split"
    result = []
    for line in lines:
        if line == include:
            result += split_netlist(model) + supplies
        elif line == cell:
            result.append(joined)
        else:
            result.append(line)
    return result


def energy_lines(supply, time, window, vdd):
    """The supply's energy over an edge's window, less the leakage before the edge."""
    return [f"meas tran charge integ i({supply}) from={time - 0.05}n to={time + window}n",
            f"meas tran quiet avg i({supply}) from={time - 0.25}n to={time - 0.05}n",
            f"let energy = -(charge - quiet * {window + 0.05}e-9) * {vdd}"]


def timing_deck(model, arc, corner, bias_name=None):
    """Delay, slew and energy of one arc at every grid point, in one ngspice process."""
    extra = precharge_lines(arc.pin, arc.precharge) if arc.precharge else ()
    if arc.release:
        extra = (f"Vmid {arc.pin.lower()} 0 {{vdd/2}}",)
    lines = skeleton(model, corner, arc.events, (arc.pin,), bias_name, extra, arc.high)
    if model.stages:
        lines = split_deck(model, lines)
    supply = stage_supply(model, arc.pin)
    lines.append(".control")
    half, low, high = (f"{corner.vdd * share:.6g}" for share in (0.5, 0.2, 0.8))
    related, pin = arc.related.lower(), arc.pin.lower()
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            stop = arc.edges[-1][0] + (2.0 if arc.release else arc.window + 0.1)
            lines += [f"alterparam slew = {slew}n", f"alterparam cload = {load}p", "reset", tran(stop)]
            for time, in_edge, out_edge in arc.edges:
                key = f"{out_edge}_{i}_{j}"
                td = f"td={time - 0.05}n"
                if arc.release:
                    lines += [f"meas tran t_in when v({related})={half} {in_edge}=1 {td}",
                              f"meas tran held find i(vmid) at={time - 0.05}n",
                              f"let most = held * {1 - RELEASE_SHARE}", f"let least = held * {RELEASE_SHARE}",
                              f"meas tran t_most when i(vmid)=$&most cross=1 {td}",
                              f"meas tran t_out when i(vmid)=$&least cross=1 {td}",
                              "let delay = t_out - t_in", "let transition = t_out - t_most",
                              f'echo "@ delay_{key} $&delay"', f'echo "@ transition_{key} $&transition"']
                    continue
                lines += [
                    f"meas tran v_start find v({pin}) at={time - 0.05}n",
                    f"meas tran t_in when v({related})={half} {in_edge}=1 {td}",
                    f"meas tran t_out when v({pin})={half} {out_edge}=1 {td}",
                    f"meas tran t_low when v({pin})={low} {out_edge}=1 {td}",
                    f"meas tran t_high when v({pin})={high} {out_edge}=1 {td}",
                    *energy_lines(supply, time, arc.window, corner.vdd),
                    "let delay = t_out - t_in",
                    "let transition = abs(t_high - t_low)",
                    f'echo "@ start_{key} $&v_start"',
                    f'echo "@ delay_{key} $&delay"',
                    f'echo "@ transition_{key} $&transition"',
                    f'echo "@ energy_{key} $&energy"',
                ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def hidden_deck(model, hidden, corner, level, events):
    """Energy of each edge of a clock or enable pin with the output kept at one level."""
    toggles = events + (slewed(hidden.pin, FIRST, 1), slewed(hidden.pin, FIRST + PULSE, 0))
    extra = (f"Vheld {hidden.output.lower()} 0 {{{level}*vdd}}",) if hidden.held else ()
    lines = skeleton(model, corner, toggles, (), None, extra)
    lines.append(".control")
    output = hidden.output.lower()
    checks = (FIRST - 0.05, FIRST + PULSE - 0.05, FIRST + PULSE + ENERGY_NS)
    for i, slew in enumerate(SLEWS_NS):
        lines += [f"alterparam slew = {slew}n", "reset", tran(FIRST + PULSE + ENERGY_NS + 0.1)]
        for time, edge in ((FIRST, "rise"), (FIRST + PULSE, "fall")):
            lines += energy_lines("vdd", time, ENERGY_NS, corner.vdd) + [f'echo "@ {edge}_{i} $&energy"']
        for index, time in enumerate(checks):
            lines += [f"meas tran level find v({output}) at={time}n", f'echo "@ level_{index}_{i} $&level"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def constraint_events(model, constraint, edge, value_name):
    """Events of a constraint run whose constrained edge sits tcon from the related edge's middle.

    The related edge is at CONSTRAINT. Setup moves the constrained pin to its
    new level tcon before it and hold moves it tcon after it, so both searches
    pass for large tcon. The flop first stores the level that a passing run
    must replace, so a run passes only when its edge really captures.
    """
    new = 1 if edge == "rise" else 0
    old = 1 - new
    relating_level = 1 if constraint.related_edge == "rise" else 0
    setup = constraint.kind.startswith("setup")
    sign = "-" if setup else "+"
    middle = f"({CONSTRAINT}n+ramp/2{sign}tcon-{value_name}/2)"
    if model is DFF:
        before = old if setup else new
        clock = [side("CLK", 0.4, 1), side("CLK", 0.9, 0)]
        data = []
        if before:
            data.append(side("D", 0.2, 1))
        if before != old:
            data.append(side("D", 2.0, old))
        related = clock + [slewed("CLK", CONSTRAINT, relating_level),
                           slewed("CLK", CONSTRAINT + 2.0, 1 - relating_level)]
    else:
        # the latch is open from 0.4 ns and closes at CONSTRAINT
        related = [side("RE", 0.2, 1), side("G", 0.4, 1), slewed("G", CONSTRAINT, relating_level)]
        data = [side("D", 0.1, 1)] if old else []
    return related, data, middle, old, new


def constraint_deck(model, constraint, corner, edge):
    """Bisects one constraint at every grid point of the related and constrained slews."""
    related, data, middle, old, new = constraint_events(model, constraint, edge, "dramp")
    pin, observe = constraint.pin, constraint.observe.lower()
    lines = [f"{model.name} {constraint.name} characterisation", header(corner).rstrip(),
             f".include {cell_netlist(model)}",
             ".param slew=0.02n dslew=0.02n cload=1f tcon=0",
             f".param ramp={{slew*{FULL_RAMP:.10g}}}", f".param dramp={{dslew*{FULL_RAMP:.10g}}}",
             "Vdd vdd 0 {vdd}"]
    for input_pin in model.inputs:
        if input_pin == pin:
            points, level = ["0 0"], 0
            for _, time, value, _ in data:
                points += [f"{time}n {{{level}*vdd}}", f"{{{time}n+{SIDE_SLEW_NS * FULL_RAMP:.6g}n}} {{{value}*vdd}}"]
                level = value
            if level != old:
                raise CharacteriseError(f"{model.name} {constraint.name}: {pin} does not reach its old level")
            points += [f"{{{middle}}} {{{old}*vdd}}", f"{{{middle}+dramp}} {{{new}*vdd}}"]
            lines.append(f"V{pin} {pin.lower()} 0 pwl({' '.join(points)})")
        else:
            lines.append(pwl(input_pin, [event for event in related if event[0] == input_pin]))
    ports = " ".join("vdd" if port == "VDD" else "0" if port == "VSS" else port.lower() for port in model.ports)
    lines += [f"Xdut {ports} {model.name}", f"Cload {observe} 0 5f", ".control"]

    # A setup run passes when the new level is stored and a hold run when the
    # old one is, read at the observed output once it has settled.
    stored = new if constraint.kind.startswith("setup") else old
    test = (f"level > {(1 - PASS_SHARE) * corner.vdd:.6g}" if stored else f"level < {PASS_SHARE * corner.vdd:.6g}")
    check = CONSTRAINT + SETTLED_NS
    low, high = SEARCH_NS
    for i, related_slew in enumerate(CONSTRAINT_NS):
        for j, data_slew in enumerate(CONSTRAINT_NS):
            key = f"{edge}_{i}_{j}"
            lines += [f"alterparam slew = {related_slew}n", f"alterparam dslew = {data_slew}n"]
            for name, value in (("low", low), ("high", high)):
                lines += [f"alterparam tcon = {value}n", "reset", tran(check + 0.5, SEARCH_STEP_PS),
                          f"meas tran level find v({observe}) at={check}n",
                          f"if {test}", f'echo "@ {name}_pass_{key} 1"', "else",
                          f'echo "@ {name}_pass_{key} 0"', "end"]
            lines += [f"set lower = {low}e-9", f"set upper = {high}e-9", f"repeat {BISECTION_STEPS}",
                      "let middle = ($lower + $upper) / 2", "set trial = $&middle",
                      "alterparam tcon = $trial", "reset", tran(check + 0.5, SEARCH_STEP_PS),
                      f"meas tran level find v({observe}) at={check}n",
                      f"if {test}", "set upper = $trial", "else", "set lower = $trial", "end", "end",
                      f'echo "@ value_{key} $upper"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def internal_nodes(model):
    """Every net of the extracted cell that is not a port."""
    nodes = set()
    for line in cell_netlist(model).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] in "Xx":
            nodes.update(words[1:5])
        elif words[0][0] in "CcRr":
            nodes.update(words[1:3])
    return sorted(nodes - set(model.ports) - {"0"})


def final_levels(model, events):
    levels = {pin: 0 for pin in model.inputs}
    for pin, _, level, _ in sorted(events, key=lambda event: event[1]):
        levels[pin] = level
    return levels


def state_deck(model, corner, events, bias_name=None):
    """Reaches one static state by a transient and prints every inner node at its end."""
    lines = skeleton(model, corner, events, (), bias_name)
    lines += [".control", tran(4.0)]
    for index, node in enumerate(internal_nodes(model)):
        lines += [f"meas tran node find v(xdut.{node}) at=4n", f'echo "@ node_{index} $&node"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(model, corner, events, nodes, bias_name=None):
    """Supply power of the state at DC, started from the transient's inner nodes."""
    levels = final_levels(model, events)
    lines = [f"{model.name} leakage", header(corner).rstrip(), f".include {cell_netlist(model)}", "Vdd vdd 0 {vdd}"]
    for port, parameter in model.bias.items():
        lines.append(f"V{port} {port.lower()} 0 {{{bias_name or parameter}}}")
    for pin in model.inputs:
        lines.append(f"V{pin} {pin.lower()} 0 {{{levels[pin]}*vdd}}")
    ports = " ".join("vdd" if port == "VDD" else "0" if port == "VSS" else port.lower() for port in model.ports)
    lines.append(f"Xdut {ports} {model.name}")
    lines += [f".nodeset v(xdut.{node})={value:.6g}" for node, value in nodes.items()]
    # every source's power, as an input driver feeds leakage through a pass gate
    sources = [("vdd", "{vdd}")] + [(f"v{port.lower()}", port.lower()) for port in model.bias] + \
              [(f"v{pin.lower()}", pin.lower()) for pin in model.inputs]
    terms = " + ".join(f"i({source}) * v({node})" if node != "{vdd}" else f"i({source}) * {corner.vdd}"
                       for source, node in sources)
    lines += [".control", "op", f"let power = -({terms})", 'echo "@ leakage $&power"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(model, corner, pin, bias_name=None):
    """Charge over swing at one pin, ramped up and down with every other input low.

    A three-state output is measured with its driver off, and a bias pin
    from its own source in place of the bias.
    """
    lines = skeleton(model, corner, (), (), bias_name)
    ramp = CAP_SLEW_NS * FULL_RAMP
    source = f"V{pin}"
    wave = f"pwl(0 0 1n 0 {1 + ramp:.6g}n {{vdd}} 3n {{vdd}} {3 + ramp:.6g}n 0)"
    node = pin.lower()
    if pin in model.inputs or pin in model.bias:
        lines = [line for line in lines if not line.startswith(f"{source} ")]
        lines.insert(lines.index(next(line for line in lines if line.startswith("Xdut"))),
                     f"{source} {node} 0 {wave}")
    else:
        lines.append(f"{source} {node} 0 {wave}")
    lines = [line for line in lines if not line.startswith(f"V{pin} {node} 0 0")]
    lines += [".control", tran(5.0),
              f"meas tran charge_rise integ i({source.lower()}) from=0.9n to=2.9n",
              f"meas tran charge_fall integ i({source.lower()}) from=2.9n to=4.9n",
              f"let rise = -charge_rise / {corner.vdd}", f"let fall = charge_fall / {corner.vdd}",
              'echo "@ rise $&rise"', 'echo "@ fall $&fall"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# jobs
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    cell:   str
    corner: object
    bias:   str
    kind:   str
    item:   str

    @property
    def folder(self):
        return RUNS / f"{self.corner.name}_{self.bias}" / self.cell / self.item

    def deck(self):
        model = CELLS[self.cell]
        bias = self.bias if model.bias else None
        if self.kind == "arc":
            return timing_deck(model, next(arc for arc in model.arcs if arc.name == self.item), self.corner, bias)
        if self.kind == "constraint":
            name, edge = self.item.rsplit("_", 1)
            constraint = next(entry for entry in model.constraints if entry.name == name)
            return constraint_deck(model, constraint, self.corner, edge)
        if self.kind == "leakage":
            _, events = model.leakage[int(self.item.split("_")[1])]
            return state_deck(model, self.corner, events, bias)
        if self.kind == "capacitance":
            return capacitance_deck(model, self.corner, self.item.split("_", 1)[1], bias)
        if self.kind == "hidden":
            _, pin, state = self.item.split("_")
            hidden = next(entry for entry in model.hidden if entry.pin == pin)
            level, events = hidden.states[int(state)]
            return hidden_deck(model, hidden, self.corner, level, events)
        raise CharacteriseError(f"unknown job kind {self.kind}")


def jobs_of(cell, corner, bias):
    model = CELLS[cell]
    jobs = [Job(cell, corner, bias, "arc", arc.name) for arc in model.arcs]
    jobs += [Job(cell, corner, bias, "constraint", f"{constraint.name}_{edge}")
             for constraint in model.constraints for edge in ("rise", "fall")]
    jobs += [Job(cell, corner, bias, "leakage", f"state_{index}") for index in range(len(model.leakage))]
    jobs += [Job(cell, corner, bias, "capacitance", f"pin_{pin}") for pin, _ in model.capacitance]
    jobs += [Job(cell, corner, bias, "hidden", f"hidden_{hidden.pin}_{index}")
             for hidden in model.hidden for index in range(len(hidden.states))]
    return jobs


def run_job(job):
    try:
        results = run(job.deck(), job.folder)
        if job.kind == "leakage":
            # The DC run starts from the transient's inner nodes, so a flop or
            # latch stays in the state that the transient wrote.
            model = CELLS[job.cell]
            nodes = {}
            for index, node in enumerate(internal_nodes(model)):
                if f"node_{index}" not in results:
                    raise CharacteriseError(f"{job.folder}: no level for inner node {node}")
                nodes[node] = results[f"node_{index}"]
            _, events = model.leakage[int(job.item.split("_")[1])]
            bias = job.bias if model.bias else None
            results = run(leakage_deck(model, job.corner, events, nodes, bias), job.folder, "leakage")
        return job, results, None
    except TapbankError as error:
        return job, None, str(error)


# ------------------------------------------------------------------
# results
# ------------------------------------------------------------------

def grid_of(results, prefix, rows, columns, where):
    table = []
    for i in range(rows):
        row = []
        for j in range(columns):
            key = f"{prefix}_{i}_{j}"
            if key not in results:
                raise CharacteriseError(f"{where}: no result {key}")
            row.append(results[key])
        table.append(row)
    return table


def check_start(levels, out_edge, vdd, where):
    """An output must rest at the rail it leaves when its measured edge begins."""
    for i, row in enumerate(levels):
        for j, level in enumerate(row):
            away = level if out_edge == "rise" else vdd - level
            if away > START_SHARE * vdd:
                raise CharacteriseError(f"{where}: the output stands {away:.3g} V from its rail at the start of "
                                        f"the {out_edge} edge at point {i}, {j}, so the edge would start early")


def worse(first, second):
    """The larger energy of two runs, point by point."""
    return [max(a, b) for a, b in zip(first, second, strict=True)]


def hidden_energies(model, job, results, where):
    """Rise and fall energies of one hidden run, once its output is seen not to move."""
    _, pin, state = job.item.split("_")
    hidden = next(entry for entry in model.hidden if entry.pin == pin)
    level = hidden.states[int(state)][0] * job.corner.vdd
    energies = {}
    for edge in ("rise", "fall"):
        keys = [f"{edge}_{i}" for i in range(len(SLEWS_NS))]
        missing = [key for key in keys if key not in results]
        if missing:
            raise CharacteriseError(f"{where}: no result {missing[0]}")
        energies[edge] = [results[key] for key in keys]
    for key, value in sorted(results.items()):
        if key.startswith("level_") and abs(value - level) > PASS_SHARE * job.corner.vdd:
            raise CharacteriseError(f"{where}: {hidden.output} stands at {value:.3g} V, not at {level:.3g} V, "
                                    f"so an edge of {pin} moved it")
    if sum(key.startswith("level_") for key in results) != 3 * len(SLEWS_NS):
        raise CharacteriseError(f"{where}: levels of {hidden.output} missing")
    return pin, energies


def collect(cell, runs):
    """One cell's figures at one corner from its jobs' results, in SI units."""
    model = CELLS[cell]
    figures = {"arcs": {}, "constraints": {}, "leakage": {}, "capacitance": {}, "hidden": {}}
    states = {}
    for job, results in runs:
        where = f"{job.folder}"
        if job.kind == "arc":
            arc = next(entry for entry in model.arcs if entry.name == job.item)
            edges = {}
            for _, _, out_edge in arc.edges:
                names = ("delay", "transition") if arc.release else ("delay", "transition", "energy")
                edges[out_edge] = {name: grid_of(results, f"{name}_{out_edge}", len(SLEWS_NS), len(LOADS_PF), where)
                                   for name in names}
                if not arc.release:
                    starts = grid_of(results, f"start_{out_edge}", len(SLEWS_NS), len(LOADS_PF), where)
                    check_start(starts, out_edge, job.corner.vdd, where)
                # An NMOS driver fades before a slow RE edge reaches its middle,
                # so only a released output may lead its related pin.
                for row in edges[out_edge]["delay"]:
                    if not arc.release and any(value <= 0 for value in row):
                        raise CharacteriseError(f"{where}: a {out_edge} delay is not positive")
            figures["arcs"][arc.name] = edges
        elif job.kind == "constraint":
            name, edge = job.item.rsplit("_", 1)
            for i in range(len(CONSTRAINT_NS)):
                for j in range(len(CONSTRAINT_NS)):
                    key = f"{edge}_{i}_{j}"
                    if results.get(f"low_pass_{key}") != 0 or results.get(f"high_pass_{key}") != 1:
                        raise CharacteriseError(f"{where}: the search range {SEARCH_NS} ns does not bracket "
                                                f"the {name} time at point {i}, {j}")
            table = grid_of(results, f"value_{edge}", len(CONSTRAINT_NS), len(CONSTRAINT_NS), where)
            figures["constraints"].setdefault(name, {})[edge] = table
        elif job.kind == "leakage":
            when = model.leakage[int(job.item.split("_")[1])][0]
            if "leakage" not in results:
                raise CharacteriseError(f"{where}: no leakage result")
            figures["leakage"][when] = results["leakage"]
        elif job.kind == "capacitance":
            pin = job.item.split("_", 1)[1]
            if "rise" not in results or "fall" not in results:
                raise CharacteriseError(f"{where}: no capacitance result")
            figures["capacitance"][pin] = {"rise": results["rise"], "fall": results["fall"]}
        elif job.kind == "hidden":
            pin, energies = hidden_energies(model, job, results, where)
            known = figures["hidden"].get(pin)
            figures["hidden"][pin] = energies if known is None else \
                {edge: worse(known[edge], energies[edge]) for edge in energies}
            states[pin] = states.get(pin, 0) + 1
    # A pin with no hidden run at all is left to the Liberty writer, which
    # fails naming it, so that one job's results can still be collected.
    for hidden in model.hidden:
        if 0 < states.get(hidden.pin, 0) != len(hidden.states):
            raise CharacteriseError(f"{cell}: {states[hidden.pin]} of the {len(hidden.states)} hidden runs of "
                                    f"{hidden.pin} came back")
    return figures


def characterise(cells, corners, bias, cores):
    """Figures of each cell at each corner; any failed run fails the whole."""
    jobs = [job for corner in corners for cell in cells for job in jobs_of(cell, corner, bias)]
    done = []
    with ProcessPoolExecutor(max_workers=cores) as pool:
        for job, results, error in pool.map(run_job, jobs):
            if error is not None:
                raise CharacteriseError(error)
            done.append((job, results))
    figures = {}
    for corner in corners:
        figures[corner.name] = {cell: collect(cell, [(job, results) for job, results in done
                                                     if job.cell == cell and job.corner == corner])
                                for cell in cells}
    return figures, len(jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.characterise")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--bias",   default="vctrl_data", choices=("vctrl_data", "vctrl_clock"))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out",    required=True)
    parser.add_argument("--cores",  type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        unknown = sorted(set(args.cells) - set(CELLS))
        if unknown:
            raise CharacteriseError(f"no characterisation for {', '.join(unknown)}")
        corners = corners_of(args.limits)
        figures, count = characterise(args.cells, corners, args.bias, args.cores)
        text = json.dumps({"bias": args.bias, "corners": {corner.name: corner.__dict__ for corner in corners},
                           "figures": figures}, indent=1, sort_keys=True)
        replace_text(Path(args.out), text + "\n", CharacteriseError, make_folder=True)
    except TapbankError as error:
        print(f"tapbank.characterise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} from {count} ngspice runs in {time.monotonic() - started:.0f} s on {args.cores} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
