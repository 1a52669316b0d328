# ------------------------------------------------------------------
# pinrow.py   judges the pin-row run and tables its access
# ------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from tapbank.errors import SpecError, TapbankError
from tapbank.files import read_toml, replace_text
from tapbank.spec import load_spec

LOG     = "run.log"
ACCESS  = "access.toml"
MARKERS = "route_drc.rpt"

PIN_FIELDS = {
    "instance": str,
    "cell":     str,
    "pin":      str,
    "orient":   str,
    "net":      str,
    "points":   list,
}

NET_FIELDS = {
    "name":    str,
    "terms":   int,
    "special": bool,
    "routed":  bool,
}

LAYERS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
DIRECTIONS = ("north", "south", "east", "west", "up")
ORIENTS    = ("R0", "MX")

# detailed router summary lines
NO_ACCESS  = re.compile(r"^#(stdCellPinNoAp|macroNoAp)\s*=\s*(\d+)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ERROR      = re.compile(r"^\[ERROR [A-Z]+-\d+\]")
MARKER     = re.compile(r"^violation type: ")


class PinrowError(TapbankError):
    pass


# ------------------------------------------------------------------
# run files
# ------------------------------------------------------------------

def read_log(path):
    """Pins without access, the final violation count and error lines of the router's log."""
    path = Path(path)
    if not path.is_file():
        raise PinrowError(f"router log missing: {path}")
    no_access, violations, errors = {}, None, []
    for line in path.read_text().splitlines():
        if match := NO_ACCESS.match(line):
            no_access[match.group(1)] = int(match.group(2))
        elif match := VIOLATIONS.match(line):
            violations = int(match.group(1))
        elif ERROR.match(line):
            errors.append(line.strip())
    missing = [name for name in ("stdCellPinNoAp", "macroNoAp") if name not in no_access]
    if missing:
        raise PinrowError(f"{path}: no pin access summary ({', '.join(missing)})")
    if violations is None:
        raise PinrowError(f"{path}: no final violation count from the detailed router")
    return {"no_access": no_access, "violations": violations, "errors": errors}


def read_markers(path):
    """The count of violations in the detailed router's marker report."""
    path = Path(path)
    if not path.is_file():
        raise PinrowError(f"violation report missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    count = sum(1 for line in lines if MARKER.match(line))
    if lines and not count:
        raise PinrowError(f"{path}: no violation entry in a report that is not empty")
    return count


def checked(entry, fields, where):
    for name, kind in fields.items():
        if name not in entry:
            raise PinrowError(f"{where}: field {name} missing")
        if type(entry[name]) is not kind:
            raise PinrowError(f"{where}: field {name} is not {kind.__name__}")
    return entry


def checked_point(point, where):
    if not (isinstance(point, list) and len(point) == 4):
        raise PinrowError(f"{where}: access point {point!r} is not [layer, x, y, directions]")
    layer, x, y, directions = point
    if layer not in LAYERS:
        raise PinrowError(f"{where}: access point on unknown layer {layer!r}")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (x, y)):
        raise PinrowError(f"{where}: access point position {x!r}, {y!r} is not a number")
    words = directions.split() if isinstance(directions, str) else None
    if not words or any(word not in DIRECTIONS for word in words):
        raise PinrowError(f"{where}: access point directions {directions!r} not understood")
    return (layer, float(x), float(y), tuple(words))


def read_access(path):
    """Router pins with their access points, and signal nets, from the run's report."""
    report = read_toml(path, PinrowError, "access report")
    pins, nets = report.get("pin"), report.get("net")
    if not isinstance(pins, list) or not pins:
        raise PinrowError(f"{path}: no router pin")
    if not isinstance(nets, list) or not nets:
        raise PinrowError(f"{path}: no signal net")
    read_pins = []
    for entry in pins:
        where = f"{path}: pin {entry.get('instance')}/{entry.get('pin')}"
        checked(entry, PIN_FIELDS, where)
        if entry["orient"] not in ORIENTS:
            raise PinrowError(f"{where}: orientation {entry['orient']!r} is not a row's")
        read_pins.append(dict(entry, points=[checked_point(point, where) for point in entry["points"]]))
    read_nets = [checked(entry, NET_FIELDS, f"{path}: net {entry.get('name')}") for entry in nets]
    return read_pins, read_nets


# ------------------------------------------------------------------
# judgement
# ------------------------------------------------------------------

def problems(run_dir):
    """Everything that fails the pin row, as lines; an unreadable run raises PinrowError."""
    run_dir = Path(run_dir)
    log     = read_log(run_dir / LOG)
    markers = read_markers(run_dir / MARKERS)
    pins, nets = read_access(run_dir / ACCESS)

    found = list(log["errors"])
    for name, count in sorted(log["no_access"].items()):
        if count:
            found.append(f"{count} pins with no access point ({name})")
    if log["violations"]:
        found.append(f"{log['violations']} violations left by the detailed router")
    if markers:
        found.append(f"{markers} violations in {MARKERS}")
    for pin in pins:
        if not pin["points"]:
            found.append(f"{pin['instance']}/{pin['pin']} ({pin['cell']}): no access point")
    for net in nets:
        if not net["special"] and net["terms"] >= 2 and not net["routed"]:
            found.append(f"net {net['name']}: not routed")
    return found


# ------------------------------------------------------------------
# access table
# ------------------------------------------------------------------

def access_rows(pins):
    """One row a cell, pin, orientation and access point, with the instances that use it."""
    rows = {}
    for pin in pins:
        for layer, x, y, directions in pin["points"]:
            key = (pin["cell"], pin["pin"], pin["orient"], layer, x, y, " ".join(directions))
            rows.setdefault(key, []).append(pin["instance"])
    return [key + (", ".join(sorted(instances)),) for key, instances in sorted(rows.items())]


def access_table(pins):
    """The access rows as a reStructuredText simple table."""
    heads = ("Cell", "Pin", "Orient", "Layer", "x (um)", "y (um)", "Access", "Instances")
    rows = [heads] + [(cell, pin, orient, layer, f"{x:.3f}", f"{y:.3f}", directions, instances)
                      for cell, pin, orient, layer, x, y, directions, instances in access_rows(pins)]
    widths = [max(len(row[column]) for row in rows) for column in range(len(heads))]
    rule = " ".join("=" * width for width in widths)

    def line(row):
        return " ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(heads), rule] + [line(row) for row in rows[1:]] + [rule]) + "\n"


# ------------------------------------------------------------------
# block netlist
# ------------------------------------------------------------------

# Rows 2 and 3 hold a cap and three slices, so their latch bits stand in the
# third slice column, under the latch array's third bit.
SHARED_COLUMN = 3

VERILOG_HEADER = """\
// ------------------------------------------------------------------
// pinrow.v   slice rows with kit drivers and loads
// ------------------------------------------------------------------
// Written by python -m tapbank.pinrow verilog from the slice spec, where
// n is {count}. Do not edit. Rows 0 and 1 are the delay and flop arrays, so
// each stage's tap meets its flop on TD. Rows 2 and 3 hold single cells,
// with row 3 swapping the stage and the flop so that taps cross in both
// directions. Row 4 is the latch array, whose third bitline runs on through
// both latch bits below it. Those nets, the biases and the line inputs are
// complete by abutment.
"""


def block_netlist(count):
    """The pin-row block's Verilog for arrays of count slices."""
    if not isinstance(count, int) or isinstance(count, bool) or count < SHARED_COLUMN:
        raise SpecError(f"max_slices_between_caps = {count!r} is not a whole number of at least {SHARED_COLUMN}")
    positions = range(1, count + 1)
    array = [f"a{index}" for index in positions]
    separate = [end for index, end in enumerate(array, 1) if index != SHARED_COLUMN]
    ends = array + ["0", "1"]

    def names(stem, suffixes):
        return [f"{stem}_{suffix}" for suffix in suffixes]

    inputs  = ["vctrl_a", "line_a", "vctrl", "line_in", "vctrl_1", "line_1"]
    inputs += [name for stem in ("clk", "d", "g", "re") for name in names(stem, ends)]
    outputs = names("q", ends) + ["z_a", "z_0", "z_1"] + names("bl", separate) + ["bl_out"]

    def ports(entries):
        return ",\n".join(entries)

    def connections(pairs):
        return ", ".join(f".{port}({net})" for port, net in pairs)

    def array_rows(pairs_at):
        rows = [connections(pairs_at(index)) for index in positions]
        return ",\n        ".join(rows)

    dly_pins = connections([("VCTRL", "vctrl_a"), ("n0", "line_a"), (f"n{count}", "z_a_pin")])
    taps     = connections([(f"TP{index}", f"tap_a{index}") for index in positions])
    dff      = array_rows(lambda i: [(f"D{i}", f"tap_a{i}"), (f"CLK{i}", f"clk_a{i}_pin"), (f"Q{i}", f"q_a{i}_pin")])
    latrd    = array_rows(lambda i: [(f"D{i}", f"d_a{i}_pin"), (f"G{i}", f"g_a{i}_pin"), (f"RE{i}", f"re_a{i}_pin"),
                                     (f"BL{i}", "bl" if i == SHARED_COLUMN else f"bl_a{i}_pin")])

    drivers = [(f"drive_{stem}_{end}", stem + "_" + end, stem + "_" + end + "_pin")
               for stem in ("clk", "d", "g", "re") for end in ends]
    drivers.append(("drive_line_1", "line_1", "a_1"))
    loads  = [(f"take_q_{end}", f"q_{end}_pin", f"q_{end}") for end in ends]
    loads += [(f"take_z_{end}", f"z_{end}_pin", f"z_{end}") for end in ("a", "0", "1")]
    loads += [(f"take_bl_{end}", f"bl_{end}_pin", f"bl_{end}") for end in separate]
    loads.append(("take_bl", "bl", "bl_out"))

    def buffers(rows):
        width = max(len(name) for name, _, _ in rows)
        pin = max(len(net) for _, net, _ in rows) + 3
        return "\n".join(f"    sg13g2_buf_1 {name.ljust(width)} (.A({net}),{' ' * (pin - len(net) - 2)}.X({out}));"
                         for name, net, out in rows)

    wires  = [", ".join([f"tap_{end}" for end in ends] + ["bl"])]
    wires += [", ".join(f"{stem}_{end}_pin" for end in ends) for stem in ("clk", "d", "g", "re", "q")]
    wires += [", ".join(["z_a_pin", "z_0_pin", "z_1_pin", "a_1"] + [f"bl_{end}_pin" for end in separate])]

    return VERILOG_HEADER.format(count=count) + f"""
module pinrow (
{ports([f"    input  wire {name}" for name in inputs] + [f"    output wire {name}" for name in outputs])}
);

{chr(10).join(f"    wire {line};" for line in wires)}

    // ------------------------------------------------------------------
    // rows 0 and 1, delay and flop arrays
    // ------------------------------------------------------------------
    tdc_array_dly dly_array (
        {dly_pins},
        {taps}
    );
    tdc_array_dff dff_array (
        {dff}
    );

    // ------------------------------------------------------------------
    // row 2
    // ------------------------------------------------------------------
    tdc_cap     cap_w0   (.VCTRL(vctrl), .LINE(line_in));
    tdc_dly_1   dly_0    (.A(line_in), .Z(z_0_pin), .TP(tap_0), .VCTRL(vctrl));
    tdc_dff_1   dff_0    (.D(tap_1), .CLK(clk_0_pin), .Q(q_0_pin));
    tdc_latrd_1 latrd_0  (.D(d_0_pin), .G(g_0_pin), .RE(re_0_pin), .BL(bl));
    tdc_cap     cap_e0   ();

    // ------------------------------------------------------------------
    // row 3
    // ------------------------------------------------------------------
    tdc_cap     cap_w1   ();
    tdc_dff_1   dff_1    (.D(tap_0), .CLK(clk_1_pin), .Q(q_1_pin));
    tdc_dly_1   dly_1    (.A(a_1), .Z(z_1_pin), .TP(tap_1), .VCTRL(vctrl_1));
    tdc_latrd_1 latrd_1  (.D(d_1_pin), .G(g_1_pin), .RE(re_1_pin), .BL(bl));
    tdc_cap     cap_e1   ();

    // ------------------------------------------------------------------
    // row 4, latch array
    // ------------------------------------------------------------------
    tdc_array_latrd latrd_array (
        {latrd}
    );

    // ------------------------------------------------------------------
    // kit drivers
    // ------------------------------------------------------------------
{buffers(drivers)}

    // ------------------------------------------------------------------
    // kit loads
    // ------------------------------------------------------------------
{buffers(loads)}

endmodule
"""


def write_netlist(path, spec=None):
    count = (spec or load_spec()).slice.max_slices_between_caps
    replace_text(path, block_netlist(count), PinrowError)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.pinrow")
    parser.add_argument("action", choices=("check", "table", "verilog"))
    parser.add_argument("run_dir")
    args = parser.parse_args(argv)

    try:
        if args.action == "verilog":
            write_netlist(Path(args.run_dir) / "pinrow.v")
            return 0
        if args.action == "table":
            pins, _ = read_access(Path(args.run_dir) / ACCESS)
            print(access_table(pins), end="")
            return 0
        found = problems(args.run_dir)
        pins, nets = read_access(Path(args.run_dir) / ACCESS)
    except TapbankError as error:
        print(f"tapbank.pinrow: {error}", file=sys.stderr)
        return 1
    if found:
        print("pin row fails:", file=sys.stderr)
        for line in found:
            print(f"  {line}", file=sys.stderr)
        return 1
    routed = sum(1 for net in nets if net["routed"])
    print(f"pin row: {len(pins)} router pins reached, {routed} nets routed, no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
