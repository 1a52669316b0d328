# ------------------------------------------------------------------
# bank.py   tdc_bank16 rows, netlist and slice places
# ------------------------------------------------------------------
import argparse
import difflib
import sys
from dataclasses import dataclass
from pathlib import Path

from tapbank import ROOT, cap
from tapbank.errors import SpecError, TapbankError
from tapbank.files import check_or_replace
from tapbank.spec import load_spec

DESIGN  = "tdc_bank16"
SOURCES = ROOT / "block" / DESIGN

TAPS        = 16
WORDS       = 4
REPLICA     = 12
LOCK_STAGES = (1, 11)

# core rows from the bottom; the rest above the latch words hold kit cells
ROW_LOCK    = 0
ROW_REPLICA = 1
ROW_LINE    = 2
ROW_FLOP    = 3
ROW_WORD    = 4
KIT_ROWS_ABOVE = 4
CORE_ROWS      = ROW_WORD + WORDS + KIT_ROWS_ABOVE

# sites east of the slice columns for the periphery and the power straps
EAST_SITES = 30

# die margins, in sites and in rows, which the floorplan snaps the core to
MARGIN_SITES = 10
MARGIN_ROWS  = 2

# kit cells of the periphery that the netlist names
LOCK_BUFFER    = "sg13g2_buf_1"
OUTPUT_BUFFER  = "sg13g2_buf_1"
KEEPER         = "sg13g2_sighold"
CLOCK_BUFFER   = "sg13g2_buf_8"
FILL_CELLS     = (("sg13g2_fill_8", 8), ("sg13g2_fill_4", 4), ("sg13g2_fill_2", 2), ("sg13g2_fill_1", 1))

# VCTRL's drawn wires in the west margin, Metal3 of the T1 track's width
WIRE_LAYER = "Metal3"
WIRE_WIDTH = 0.2
JOG_SITES  = 5

# Each lock pin stands on the south die edge on the Metal2 track over its
# buffer's X, three sites into the buffer, so both lock wires are alike.
LOCK_PIN_LAYER = "Metal2"
LOCK_PIN_SITES = 3

CELLS = {
    "line":    ("tdc_dly_1", "tdc_array_dly"),
    "replica": ("tdc_dly_1", "tdc_array_dly"),
    "flop":    ("tdc_dff_1", "tdc_array_dff"),
    "word":    ("tdc_latrd_1", "tdc_array_latrd"),
}


@dataclass(frozen=True)
class Place:
    instance: str
    cell:     str
    row:      int
    site:     int
    orient:   str


# ------------------------------------------------------------------
# plan
# ------------------------------------------------------------------

def slice_count(spec):
    count = spec.slice.max_slices_between_caps
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise SpecError(f"max_slices_between_caps = {count!r} is not a whole number of slices")
    pitch = spec.slice.pitch_sites
    if not isinstance(pitch, int) or isinstance(pitch, bool) or pitch < 1:
        raise SpecError(f"pitch_sites = {pitch!r} is not a whole number of sites")
    return count, pitch


def cap_after(column, count, last):
    """True where a cap column follows slice column column of a row of last columns."""
    return column % count == 0 or column == last


class Plan:
    """Rows, places and nets of tdc_bank16 for the slice spec's P and n."""

    def __init__(self, spec=None):
        spec = spec or load_spec()
        self.count, self.pitch = slice_count(spec)
        self.site_width = spec.row.site_width
        self.row_height = spec.row.height
        self.td_index = spec.track.TD.index
        self.t1_y = spec.track.T1.y
        self.t2_y = spec.track.T2.y
        self.columns = TAPS + 1
        self.places = []
        self.fills = []
        self._column_site = {}
        self._lay_columns()
        self._lay_rows()

    # columns
    def _lay_columns(self):
        site = cap.WIDTH_SITES
        self.cap_sites = {0: 0}
        for column in range(1, self.columns + 1):
            self._column_site[column] = site
            site += self.pitch
            if cap_after(column, self.count, self.columns):
                self.cap_sites[column] = site
                site += cap.WIDTH_SITES
        self.slice_sites = site

    def column_site(self, column):
        return self._column_site[column]

    def orient(self, row):
        return "MX" if row % 2 else "R0"

    def _row(self, name, stem, row, slices, span):
        single, array = CELLS[name]
        orient = self.orient(row)
        self.places.append(Place(f"{stem}_array", array, row, 0, orient))
        for column in range(self.count + 1, span + 1):
            if column <= slices:
                instance = "line_end" if name == "line" and column == self.columns else f"{stem}_{column}"
                self.places.append(Place(instance, single, row, self.column_site(column), orient))
            else:
                self._fill(stem, column, row)
            if cap_after(column, self.count, span):
                self.places.append(Place(f"{stem}_cap_{column}", cap.NAME, row, self.cap_sites[column], orient))

    def _fill(self, stem, column, row):
        site, left, index = self.column_site(column), self.pitch, 0
        for cell, width in FILL_CELLS:
            while left >= width:
                self.fills.append(Place(f"{stem}_fill_{column}_{index}", cell, row, site, self.orient(row)))
                site, left, index = site + width, left - width, index + 1

    def _lay_rows(self):
        if self.count > REPLICA:
            raise SpecError(f"max_slices_between_caps = {self.count} leaves the {REPLICA}-stage replica no single stage")
        self._row("line", "line", ROW_LINE, self.columns, self.columns)
        self._row("flop", "flop", ROW_FLOP, TAPS, self.columns)
        for word in range(WORDS):
            self._row("word", f"word{word}", ROW_WORD + word, TAPS, self.columns)
        self._row("replica", "replica", ROW_REPLICA, REPLICA, REPLICA)
        # Each lock buffer stands under its tap's TD stub, one site west, so
        # that both lock pins carry the same wire and load.
        for stage in LOCK_STAGES:
            site = self.column_site(stage) + self.td_index - 1
            self.places.append(Place(f"lock_buffer_{stage}", LOCK_BUFFER, ROW_LOCK, site, self.orient(ROW_LOCK)))

    # tracks at the west end of a row, in um
    def track_y(self, row, offset):
        _, y0, _, _ = self.core()
        bottom = y0 + row * self.row_height
        return round(bottom + (self.row_height - offset if row % 2 else offset), 3)

    def edge_pins(self):
        """Pins on the west die edge at the first cap's T1 and T2 tracks."""
        return [("vctrl", WIRE_LAYER, self.track_y(ROW_LINE, self.t1_y)),
                ("hit", WIRE_LAYER, self.track_y(ROW_LINE, self.t2_y)),
                ("replica_in", WIRE_LAYER, self.track_y(ROW_REPLICA, self.t2_y))]

    def foot_pins(self):
        """The lock pins on the south die edge, each under its buffer's output."""
        return [(f"lock_{place.instance.rsplit('_', 1)[1]}", LOCK_PIN_LAYER,
                 self.site_x(place.site + LOCK_PIN_SITES))
                for place in self.places if place.cell == LOCK_BUFFER]

    def vctrl_wires(self):
        """Rectangles from the VCTRL pin to the T1 tracks of the line and the replica."""
        x0, _, _, _ = self.core()
        line, replica = self.track_y(ROW_LINE, self.t1_y), self.track_y(ROW_REPLICA, self.t1_y)
        half = WIRE_WIDTH / 2
        jog = round(x0 - JOG_SITES * self.site_width, 3)
        low, high = sorted((line, replica))
        return [(WIRE_LAYER, 0.0, round(line - half, 3), x0, round(line + half, 3)),
                (WIRE_LAYER, round(jog - half, 3), round(replica - half, 3), x0, round(replica + half, 3)),
                (WIRE_LAYER, round(jog - half, 3), round(low - half, 3), round(jog + half, 3), round(high + half, 3))]

    # floorplan in um
    def core(self):
        margin_x = MARGIN_SITES * self.site_width
        margin_y = MARGIN_ROWS * self.row_height
        width = (self.slice_sites + EAST_SITES) * self.site_width
        height = CORE_ROWS * self.row_height
        return (round(margin_x, 3), round(margin_y, 3), round(margin_x + width, 3), round(margin_y + height, 3))

    def die(self):
        x0, y0, x1, y1 = self.core()
        return (0.0, 0.0, round(x1 + x0, 3), round(y1 + y0, 3))

    def site_x(self, site):
        return round(self.core()[0] + site * self.site_width, 3)

    def location(self, place):
        return (self.site_x(place.site), round(self.core()[1] + place.row * self.row_height, 3))

    # nets joined by abutment alone, with the hops' stubs
    def special_nets(self):
        nets  = [f"line_hop_{column}" for column in range(1, self.columns + 1)]
        nets += [f"tap_{column}" for column in range(1, TAPS + 1)]
        nets += [f"replica_hop_{column}" for column in range(1, REPLICA + 1)]
        return nets

    def hop_stubs(self):
        """A Metal3 stub of the cap's T2 length on each hop that crosses no cap.

        A hop that crosses a cap column carries the cap's T2 as well, so every
        other hop gets as much Metal3. The stub rises from T2 at the join of
        the two stages into the half of the row away from T1, which holds no
        other Metal3 of the slices.
        """
        length = round(cap.WIDTH_SITES * self.site_width, 3)
        half = WIRE_WIDTH / 2
        stubs = []
        for stem, row, last in (("line", ROW_LINE, self.columns), ("replica", ROW_REPLICA, REPLICA)):
            bottom = self.core()[1] + row * self.row_height
            near, far = self.t2_y + half, self.t2_y + half + length
            if row % 2:
                near, far = self.row_height - far, self.row_height - near
            for column in range(1, last):
                if cap_after(column, self.count, last):
                    continue
                x = self.site_x(self.column_site(column + 1))
                stubs.append((f"{stem}_hop_{column}", WIRE_LAYER, round(x - half, 3), round(bottom + near, 3),
                               round(x + half, 3), round(bottom + far, 3)))
        return stubs

    # nets that no repair step may buffer
    def kept_nets(self):
        nets  = ["vctrl", "hit", "line_out", "replica_in"]
        nets += [f"bitline_{column}" for column in range(1, TAPS + 1)]
        nets += [f"replica_tap_{stage}" for stage in LOCK_STAGES] + [f"lock_{stage}" for stage in LOCK_STAGES]
        return nets


# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

def connections(pairs):
    return ", ".join(f".{port}({net})" for port, net in pairs)


def instance(cell, name, pairs, width=(15, 16)):
    return f"    {cell.ljust(width[0])} {name.ljust(width[1])} ({connections(pairs)});"


def array_lines(cell, name, pairs):
    body = ",\n        ".join(connections(group) for group in pairs)
    return f"    {cell} {name} (\n        {body}\n    );"


def line_pairs(plan, stem, source, hop, tap):
    """Array ports of a delay row: the line input, its nodes, and each tap."""
    pairs = [[("VCTRL", "vctrl"), ("n0", source)] + [(f"n{index}", f"{hop}_{index}")
                                                      for index in range(1, plan.count + 1)]]
    pairs += [[(f"TP{column}", tap(column))] for column in range(1, plan.count + 1)]
    return pairs


def port_lines():
    """The bank's ports, which the kit-cell bank shares."""
    return [
        "    input  wire        hit",
        "    input  wire        stop",
        "    input  wire        replica_in",
        "    input  wire        vctrl",
        "    input  wire        reset_n",
        "    input  wire        read",
        f"    input  wire [{(WORDS - 1).bit_length() - 1}:0]  read_address",
        "    output wire        line_out",
    ] + [f"    output wire        lock_{stage}" for stage in LOCK_STAGES] + [f"    output wire [{TAPS}:1] data_out"]


def periphery_lines(instance):
    """The sample clock buffer, each bitline's keeper and output buffer, and the periphery."""
    lines = [instance(CLOCK_BUFFER, "sample_clock_buffer", [("A", "stop"), ("X", "sample_clock")])]
    for column in range(1, TAPS + 1):
        lines.append(instance(KEEPER, f"bitline_keeper_{column}", [("SH", f"bitline_{column}")]))
        lines.append(instance(OUTPUT_BUFFER, f"bitline_buffer_{column}", [("A", f"bitline_{column}"),
                                                                           ("X", f"data_out[{column}]")]))
    pairs = [(name, name) for name in ("stop", "reset_n", "read", "read_address", "write_gate", "read_enable")]
    lines.append(f"    {DESIGN}_periphery periphery ({connections(pairs)});")
    return lines


def netlist_text(plan):
    count = plan.count
    lines = []

    def section(title):
        lines.extend(["", "    // " + "-" * 66, f"    // {title}", "    // " + "-" * 66])

    # line, taps 1 to 16 and the line-end stage
    section("row 0, data line")
    lines.append(array_lines("tdc_array_dly", "line_array",
                             line_pairs(plan, "line", "hit", "line_hop", lambda column: f"tap_{column}")))
    for column in range(count + 1, plan.columns + 1):
        end = column == plan.columns
        name = "line_end" if end else f"line_{column}"
        tap = "line_out" if end else f"tap_{column}"
        lines.append(instance("tdc_dly_1", name, [("A", f"line_hop_{column - 1}"), ("Z", f"line_hop_{column}"),
                                                  ("TP", tap), ("VCTRL", "vctrl")]))
        if cap_after(column, count, plan.columns):
            lines.append(instance("tdc_cap", f"line_cap_{column}", [("VCTRL", "vctrl"), ("LINE", f"line_hop_{column}")]))

    # sample register
    section("row 1, sample register")
    lines.append(array_lines("tdc_array_dff", "flop_array",
                             [[(f"D{column}", f"tap_{column}"), (f"CLK{column}", "sample_clock"),
                               (f"Q{column}", f"sample_{column}")] for column in range(1, count + 1)]))
    for column in range(count + 1, TAPS + 1):
        lines.append(instance("tdc_dff_1", f"flop_{column}", [("D", f"tap_{column}"), ("CLK", "sample_clock"),
                                                                ("Q", f"sample_{column}")]))
        if cap_after(column, count, plan.columns):
            lines.append(instance("tdc_cap", f"flop_cap_{column}", []))
    lines.append(instance("tdc_cap", f"flop_cap_{plan.columns}", []))

    # latch words
    for word in range(WORDS):
        section(f"row {2 + word}, latch word {word}")

        def bit(column):
            return [("D", f"sample_{column}"), ("G", f"write_gate[{word}]"), ("RE", f"read_enable[{word}]"),
                    ("BL", f"bitline_{column}")]

        lines.append(array_lines("tdc_array_latrd", f"word{word}_array",
                                 [[(f"{port}{column}", net) for port, net in bit(column)]
                                  for column in range(1, count + 1)]))
        for column in range(count + 1, TAPS + 1):
            lines.append(instance("tdc_latrd_1", f"word{word}_{column}", bit(column)))
            if cap_after(column, count, plan.columns):
                lines.append(instance("tdc_cap", f"word{word}_cap_{column}", []))
        lines.append(instance("tdc_cap", f"word{word}_cap_{plan.columns}", []))

    # replica line
    section("replica line")

    def replica_tap(column):
        return f"replica_tap_{column}" if column in LOCK_STAGES else ""

    lines.append(array_lines("tdc_array_dly", "replica_array",
                             line_pairs(plan, "replica", "replica_in", "replica_hop", replica_tap)))
    for column in range(count + 1, REPLICA + 1):
        lines.append(instance("tdc_dly_1", f"replica_{column}",
                              [("A", f"replica_hop_{column - 1}"), ("Z", f"replica_hop_{column}"),
                               ("TP", replica_tap(column)), ("VCTRL", "vctrl")]))
        if cap_after(column, count, REPLICA):
            lines.append(instance("tdc_cap", f"replica_cap_{column}",
                                  [("VCTRL", "vctrl"), ("LINE", f"replica_hop_{column}")]))
    for stage in LOCK_STAGES:
        lines.append(instance(LOCK_BUFFER, f"lock_buffer_{stage}", [("A", f"replica_tap_{stage}"), ("X", f"lock_{stage}")]))

    # periphery
    section("periphery")
    lines += periphery_lines(instance)

    wires  = ["line_hop", "tap", "sample", "bitline"]
    scalar = [", ".join(f"{stem}_{column}" for column in range(1, TAPS + 1)) for stem in wires]
    scalar.append(f"line_hop_{plan.columns}")
    scalar.append(", ".join(f"replica_hop_{column}" for column in range(1, REPLICA + 1)))
    scalar.append(", ".join(["sample_clock"] + [f"replica_tap_{stage}" for stage in LOCK_STAGES]))

    ports = port_lines()

    header = f"""\
// ------------------------------------------------------------------
// {DESIGN}.v   sixteen-tap bank of slice rows and periphery
// ------------------------------------------------------------------
// Generated by python -m tapbank.block.bank from the slice spec, where P is
// {plan.pitch} sites and n is {count}. Do not edit.
"""
    body = "\n".join(lines)
    return header + f"""
module {DESIGN} (
{(","+chr(10)).join(ports)}
);

{chr(10).join(f"    wire {line};" for line in scalar)}
    wire [{WORDS - 1}:0] write_gate, read_enable;
{body}

endmodule
"""


# ------------------------------------------------------------------
# placement and floorplan
# ------------------------------------------------------------------

def tcl_list(name, rows):
    return f"set {name} {{\n" + "\n".join(f"    {{{row}}}" for row in rows) + "\n}\n"


def place_rows(plan, places):
    width = max(len(place.instance) for place in places)
    cell = max(len(place.cell) for place in places)
    rows = []
    for place in places:
        x, y = plan.location(place)
        rows.append(f"{place.instance.ljust(width)}  {place.cell.ljust(cell)}  {x:8.3f}  {y:7.3f}  {place.orient}")
    return rows


def places_text(plan):
    kept = [place.instance for place in plan.places if place.cell == LOCK_BUFFER]
    kept += [f"bitline_{role}_{column}" for column in range(1, TAPS + 1) for role in ("keeper", "buffer")]
    return (f"""\
# ------------------------------------------------------------------
# slices.tcl   fixed places of the tdc_bank16 slices
# ------------------------------------------------------------------
# Generated by python -m tapbank.block.bank from the slice spec, where P is
# {plan.pitch} sites and n is {plan.count}. Do not edit. Each place is instance, cell, x and y
# in um and orientation.

""" + tcl_list("slice_places", place_rows(plan, plan.places)) + "\n"
        + tcl_list("fill_places", place_rows(plan, plan.fills)) + "\n"
        + tcl_list("special_nets", plan.special_nets()) + "\n"
        + tcl_list("edge_pins", [f"{name} {layer} {y:.3f}" for name, layer, y in plan.edge_pins()]) + "\n"
        + tcl_list("foot_pins", [f"{name} {layer} {x:.3f}" for name, layer, x in plan.foot_pins()]) + "\n"
        + tcl_list("vctrl_wires", [f"{layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}"
                                   for layer, x1, y1, x2, y2 in plan.vctrl_wires()]) + "\n"
        + tcl_list("hop_stubs", [f"{net} {layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}"
                                 for net, layer, x1, y1, x2, y2 in plan.hop_stubs()]) + "\n"
        + tcl_list("kept_nets", plan.kept_nets()) + "\n"
        + tcl_list("kept_instances", kept))


def floorplan_text(plan):
    die, core = plan.die(), plan.core()
    slice_width = round(plan.slice_sites * plan.site_width, 3)

    def numbers(values):
        return " ".join(f"{value:g}" for value in values)

    return f"""\
# ------------------------------------------------------------------
# floorplan.mk   die, core and slice width of tdc_bank16
# ------------------------------------------------------------------
# Generated by python -m tapbank.block.bank from the slice spec, where P is
# {plan.pitch} sites and n is {plan.count}. Do not edit.

export DIE_AREA    = {numbers(die)}
export CORE_AREA   = {numbers(core)}
export SLICE_WIDTH = {slice_width:g}
"""


GENERATED = {
    f"{DESIGN}.v":  netlist_text,
    "slices.tcl":   places_text,
    "floorplan.mk": floorplan_text,
}


def describe(committed, fresh):
    return [line.rstrip("\n") for line in difflib.unified_diff(committed.splitlines(True), fresh.splitlines(True),
                                                                "committed", "fresh", n=0)][:20]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.block.bank")
    parser.add_argument("--check", action="store_true", help="compare the committed sources and write nothing")
    parser.add_argument("--out", default=str(SOURCES))
    args = parser.parse_args(argv)
    try:
        plan = Plan()
        failed = 0
        for name, write in GENERATED.items():
            failed |= check_or_replace(Path(args.out) / name, write(plan), args.check, describe,
                                       "the slice spec", "block source")
    except TapbankError as error:
        print(f"tapbank.block.bank: {error}", file=sys.stderr)
        return 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
