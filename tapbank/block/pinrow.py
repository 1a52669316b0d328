# ------------------------------------------------------------------
# pinrow.py   judges the pin-row run and tables its access
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from tapbank.block.route_check import read_access, problems
from tapbank.errors import SpecError, TapbankError
from tapbank.files import replace_text
from tapbank.spec import load_spec

LOG     = "run.log"
ACCESS  = "access.toml"
MARKERS = "route_drc.rpt"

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
// Written by python -m tapbank.block.pinrow verilog from the slice spec, where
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
    replace_text(path, block_netlist(count), SpecError)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.block.pinrow")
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
        run_dir = Path(args.run_dir)
        found = problems(run_dir / LOG, run_dir / MARKERS, run_dir / ACCESS)
        pins, nets = read_access(run_dir / ACCESS)
    except TapbankError as error:
        print(f"tapbank.block.pinrow: {error}", file=sys.stderr)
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
