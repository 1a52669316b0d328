# ------------------------------------------------------------------
# census.py   counts the bank's lines, register and words
# ------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from tapbank.block.bank import KEEPER, LOCK_BUFFER, LOCK_STAGES, OUTPUT_BUFFER, REPLICA, TAPS, WORDS
from tapbank.errors import TapbankError


class CensusError(TapbankError):
    pass


@dataclass
class Instance:
    cell:  str
    name:  str
    pins:  dict = field(default_factory=dict)


# ------------------------------------------------------------------
# structural Verilog
# ------------------------------------------------------------------

COMMENT     = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
ATTRIBUTE   = re.compile(r"\(\*.*?\*\)", re.S)
MODULE      = re.compile(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"^(input|output|inout|wire|reg|assign|supply0|supply1|tri)\b")
INSTANCE    = re.compile(r"^(\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", re.S)
CONNECTION  = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
NAME        = re.compile(r"^(\\\S+(?: \[\d+\])?|[\w\[\]]+)$")


def net_name(text):
    return text[1:].replace(" ", "") if text.startswith("\\") else text


def read_netlist(path, top):
    """The instances of module top as Instance records; a garbled statement fails."""
    path = Path(path)
    if not path.is_file():
        raise CensusError(f"netlist missing: {path}")
    text = ATTRIBUTE.sub(" ", COMMENT.sub(" ", path.read_text()))
    modules = {match.group(1): match.group(2) for match in MODULE.finditer(text)}
    if top not in modules:
        raise CensusError(f"{path}: no module {top}")
    body = modules[top].split(";", 1)[1] if ";" in modules[top] else ""
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or DECLARATION.match(statement):
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise CensusError(f"{path}: statement not understood: {statement[:80]}")
        cell, name, ports = match.groups()
        pins = {}
        for port, net in CONNECTION.findall(ports):
            if net and not NAME.match(net):
                raise CensusError(f"{path}: {name}.{port} connects {net!r}, not one net")
            if net:
                pins[port] = net_name(net)
        if ports.strip() and not pins and CONNECTION.sub("", ports).strip(" ,"):
            raise CensusError(f"{path}: connections of {name} not understood")
        instances.append(Instance(cell, net_name(name), pins))
    if not instances:
        raise CensusError(f"{path}: module {top} has no instance")
    return instances


# ------------------------------------------------------------------
# slices out of the arrays
# ------------------------------------------------------------------

ARRAYS = {
    "tdc_array_dly":   ("tdc_dly_1",   ("TP",)),
    "tdc_array_dff":   ("tdc_dff_1",   ("D", "CLK", "Q")),
    "tdc_array_latrd": ("tdc_latrd_1", ("D", "G", "RE", "BL")),
}


def array_slices(instance):
    """The slices of one tap-column array, each with the pins it carries."""
    single, ports = ARRAYS[instance.cell]
    stems = ports + (("n",) if instance.cell == "tdc_array_dly" else ())
    count = max((int(match.group(2)) for pin in instance.pins
                 for match in [re.fullmatch(r"([A-Za-z]+)(\d+)", pin)] if match and match.group(1) in stems),
                default=0)
    slices = []
    for index in range(1, count + 1):
        pins = {port: instance.pins[f"{port}{index}"] for port in ports if f"{port}{index}" in instance.pins}
        if instance.cell == "tdc_array_dly":
            pins["A"] = instance.pins.get(f"n{index - 1}", f"{instance.name}.n{index - 1}")
            pins["Z"] = instance.pins.get(f"n{index}", f"{instance.name}.n{index}")
        slices.append(Instance(single, f"{instance.name}[{index}]", pins))
    return slices


def flattened(instances):
    found = []
    for instance in instances:
        found += array_slices(instance) if instance.cell in ARRAYS else [instance]
    return found


# ------------------------------------------------------------------
# census
# ------------------------------------------------------------------

def chain(stages, start, report):
    """The delay stages from net start, each one's Z feeding the next one's A; a fork ends it."""
    by_input = {}
    for stage in stages:
        by_input.setdefault(stage.pins.get("A"), []).append(stage)
    found, net, seen = [], start, set()
    while net in by_input:
        following = by_input[net]
        if len(following) != 1:
            report.append(f"net {net} drives {len(following)} delay stages")
            break
        stage = following[0]
        if stage.name in seen:
            report.append(f"the line through {net} closes on itself")
            break
        seen.add(stage.name)
        found.append(stage)
        net = stage.pins.get("Z")
    return found


def problems(instances, taps=TAPS, words=WORDS, replica=REPLICA):
    """What keeps a bank netlist from the rows of the block, as lines."""
    slices = flattened(instances)
    by_cell = {}
    for instance in slices:
        by_cell.setdefault(instance.cell, []).append(instance)
    stages, flops, latches = by_cell.get("tdc_dly_1", []), by_cell.get("tdc_dff_1", []), by_cell.get("tdc_latrd_1", [])
    drivers = {}
    for instance in slices:
        for pin in ("X", "Q", "Y"):
            if pin in instance.pins:
                drivers.setdefault(instance.pins[pin], []).append(instance)
    found = []

    # data line
    line = chain(stages, "hit", found)
    if len(line) != taps + 1:
        found.append(f"the data line has {len(line)} stages, not {taps} taps and a line-end stage")
    elif line[-1].pins.get("TP") != "line_out":
        found.append(f"the line-end stage {line[-1].name} does not drive line_out")
    flop_by_d = {}
    for flop in flops:
        flop_by_d.setdefault(flop.pins.get("D"), []).append(flop)
    for index, stage in enumerate(line[:taps], 1):
        sampled = flop_by_d.get(stage.pins.get("TP"), [])
        if len(sampled) != 1:
            found.append(f"tap {index} ({stage.name}) reaches {len(sampled)} flops, not one")

    # sample register
    if len(flops) != taps:
        found.append(f"{len(flops)} flops, not {taps}")
    clocks = {flop.pins.get("CLK") for flop in flops}
    line_nets = {"hit"} | {stage.pins.get("Z") for stage in line} | {stage.pins.get("TP") for stage in line}
    for clock in sorted(clocks, key=str):
        source = clock_source(clock, drivers)
        if source != "stop":
            found.append(f"flops clocked from {source}, not from the stop input")
        if source in line_nets:
            found.append(f"flops clocked from the line net {source}")

    # latch words and bitlines
    if len(latches) != taps * words:
        found.append(f"{len(latches)} latch bits, not {taps * words}")
    bitlines = {}
    for latch in latches:
        bitlines.setdefault(latch.pins.get("BL"), []).append(latch)
    kit_by_net = {}
    for instance in slices:
        if instance.cell in (KEEPER, OUTPUT_BUFFER):
            net = instance.pins.get("SH" if instance.cell == KEEPER else "A")
            kit_by_net.setdefault(net, []).append(instance.cell)
    for net, bits in sorted(bitlines.items(), key=lambda item: str(item[0])):
        if len(bits) != words:
            found.append(f"bitline {net} has {len(bits)} latch bits, not {words}")
        cells = kit_by_net.get(net, [])
        if cells.count(KEEPER) != 1 or cells.count(OUTPUT_BUFFER) != 1:
            found.append(f"bitline {net} has {cells.count(KEEPER)} keepers and {cells.count(OUTPUT_BUFFER)} output buffers")
    for instance in slices:
        if instance.cell == KEEPER and instance.pins.get("SH") not in bitlines:
            found.append(f"keeper {instance.name} holds {instance.pins.get('SH')}, which no latch bit drives")
    if len(bitlines) != taps:
        found.append(f"{len(bitlines)} bitlines, not {taps}")

    # replica line and its lock pins
    replica_line = chain(stages, "replica_in", found)
    if len(replica_line) != replica:
        found.append(f"the replica line has {len(replica_line)} stages, not {replica}")
    for stage_number in LOCK_STAGES:
        if stage_number > len(replica_line):
            continue
        tap = replica_line[stage_number - 1].pins.get("TP")
        loads = [instance for instance in slices if tap and tap in instance.pins.values() and instance.cell != "tdc_dly_1"]
        if len(loads) != 1 or loads[0].cell != LOCK_BUFFER:
            found.append(f"replica stage {stage_number} drives {len(loads)} loads, not one {LOCK_BUFFER}")
    return found


def clock_source(net, drivers, depth=0):
    """The input that a clock net comes from, through buffers."""
    sources = drivers.get(net, [])
    if not sources:
        return net
    if depth > 16 or len(sources) != 1 or "A" not in sources[0].pins:
        return sources[0].name if len(sources) == 1 else net
    return clock_source(sources[0].pins["A"], drivers, depth + 1)
