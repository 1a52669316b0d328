# ------------------------------------------------------------------
# lines.py   the bank's delay lines extracted from its GDS
# ------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from tapbank import ROOT
from tapbank.array import read_lef
from tapbank.block.bank import LOCK_BUFFER, LOCK_STAGES, ROW_FLOP, ROW_LINE, ROW_LOCK, ROW_REPLICA, TAPS, Plan
from tapbank.drawing import LAYERS, to_dbu
from tapbank.errors import TapbankError
from tapbank.kit import kit_file

DESIGN   = "tdc_bank16_lines"
ROWS     = (ROW_LOCK, ROW_REPLICA, ROW_LINE, ROW_FLOP)
MAGICRC  = "libs.tech/magic/ihp-sg13g2.magicrc"

# a point inside each kit buffer's pins, in um of the cell's own frame
BUFFER_PINS = {"A": ("Metal1", 0.48, 2.1), "X": ("Metal1", 1.5, 1.8)}


class LinesError(TapbankError):
    pass


# ------------------------------------------------------------------
# probe points
# ------------------------------------------------------------------

def pin_point(lef, pin, index=0):
    """The layer and the centre of a pin's first rectangle, in dbu of the cell's frame."""
    _, pins, _ = lef
    if pin not in pins or not pins[pin]["shapes"]:
        raise LinesError(f"LEF has no pin {pin}")
    layer, box = pins[pin]["shapes"][index]
    return layer, ((box.left + box.right) // 2, (box.bottom + box.top) // 2)


def placed(point, origin, orient, height):
    """A point of a cell's frame in the block, for a cell placed R0 or MX at origin."""
    x, y = point
    return origin[0] + x, origin[1] + (height - y if orient == "MX" else y)


def labels(plan, lef_dir=ROOT / "lef"):
    """Net names and the points that name them, in dbu of the block."""
    lefs = {cell: read_lef(lef_dir / f"{cell}.lef") for cell in ("tdc_dly_1", "tdc_dff_1", "tdc_array_dly", "tdc_array_dff")}
    height = to_dbu(plan.row_height)
    found = []

    def at(place):
        x, y = plan.location(place)
        return (to_dbu(x), to_dbu(y)), place.orient

    def stage_pin(row, column, pin, name):
        # a single cell or the array slice that stands in the column
        for place in plan.places:
            if place.row != row:
                continue
            origin, orient = at(place)
            if place.cell in ("tdc_dly_1", "tdc_dff_1") and plan.column_site(column) == place.site:
                layer, point = pin_point(lefs[place.cell], pin)
            elif place.cell in ("tdc_array_dly", "tdc_array_dff") and column <= plan.count:
                layer, point = pin_point(lefs[place.cell], f"{pin}{column}")
            else:
                continue
            found.append((name, layer, placed(point, origin, orient, height)))
            return
        raise LinesError(f"no cell in row {row}, column {column}")

    for column in range(1, TAPS + 1):
        stage_pin(ROW_LINE, column, "TP", f"tap_{column}")
        stage_pin(ROW_FLOP, column, "CLK", f"clk_{column}")

    # each hop where the next stage takes it, the array's node inside a group
    for column in range(1, TAPS + 1):
        if column < plan.count:
            array = next(place for place in plan.places if place.row == ROW_LINE and place.cell == "tdc_array_dly")
            origin, orient = at(array)
            layer, point = pin_point(lefs["tdc_array_dly"], f"n{column}")
            found.append((f"line_hop_{column}", layer, placed(point, origin, orient, height)))
        else:
            stage_pin(ROW_LINE, column + 1, "A", f"line_hop_{column}")
    stage_pin(ROW_LINE, TAPS + 1, "TP", "line_out")
    for stage in LOCK_STAGES:
        stage_pin(ROW_REPLICA, stage, "TP", f"replica_tap_{stage}")
        buffer = next(place for place in plan.places if place.instance == f"lock_buffer_{stage}")
        origin, orient = at(buffer)
        layer, x, y = BUFFER_PINS["X"]
        found.append((f"lock_{stage}", layer, placed((to_dbu(x), to_dbu(y)), origin, orient, height)))
    for name, layer, y in plan.edge_pins():
        found.append((name, layer, (to_dbu(0.1), to_dbu(y))))
    x0, y0, _, _ = plan.core()
    found.append(("VSS", "Metal1", (to_dbu(x0 + 0.5), to_dbu(y0))))
    found.append(("VDD", "Metal1", (to_dbu(x0 + 0.5), to_dbu(y0 + plan.row_height))))
    return found


# ------------------------------------------------------------------
# layout of the lines
# ------------------------------------------------------------------

def lines_layout(block_gds, plan):
    """The bank's slices, lock buffers and wiring of the four line rows, flat and labelled."""
    block_gds = Path(block_gds)
    if not block_gds.is_file():
        raise LinesError(f"block GDS missing: {block_gds}")
    layout = kdb.Layout()
    layout.read(str(block_gds))
    top = layout.top_cell()
    if top is None:
        raise LinesError(f"{block_gds}: no top cell")
    x0, y0, _, _ = plan.core()
    die = plan.die()
    box = kdb.Box(0, to_dbu(y0 + ROWS[0] * plan.row_height), to_dbu(die[2]),
                  to_dbu(y0 + (ROWS[-1] + 1) * plan.row_height))

    # A mirrored cell's origin stands at the top of its row.
    wanted = {}
    for place in plan.places + plan.fills:
        if place.row in ROWS:
            x, y = plan.location(place)
            mirrored = place.orient == "MX"
            origin = (to_dbu(x), to_dbu(y + (plan.row_height if mirrored else 0)))
            wanted[(place.cell, *origin, mirrored)] = place.instance
    lines = layout.create_cell(DESIGN)
    kept = set()
    for instance in top.each_inst():
        name = instance.cell.name
        trans = instance.trans
        key = (name, trans.disp.x, trans.disp.y, trans.is_mirror())
        if key in wanted or (name.startswith("VIA") and instance.bbox().inside(box)):
            lines.insert(instance.cell_inst)
            kept.add(wanted.get(key))
    missing = sorted(name for name in wanted.values() if name not in kept)
    if missing:
        raise LinesError(f"{block_gds}: no drawn instance for {', '.join(missing[:5])}")
    clip = kdb.Region(box)
    for layer in layout.layer_indexes():
        region = kdb.Region(top.shapes(layer)) & clip
        lines.shapes(layer).insert(region)
    lines.flatten(True)

    # only the probe labels name nets
    for layer in layout.layer_indexes():
        for shape in list(lines.shapes(layer).each(kdb.Shapes.STexts)):
            lines.shapes(layer).erase(shape)
    for name, layer, (x, y) in labels(plan):
        text_layer = layout.layer(*LAYERS[layer][2])
        lines.shapes(text_layer).insert(kdb.Text(name, kdb.Trans(x, y)))
    return layout, lines


# ------------------------------------------------------------------
# extraction
# ------------------------------------------------------------------

MAGIC_SCRIPT = """\
gds readonly true
gds read {gds}
load {cell}
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {spice}
quit -noprompt
"""

def flat_body(spice_text, cell=DESIGN):
    """The element lines of Magic's subcircuit, without its header and end.

    Magic names the substrate VSS and leaves it and any label that lands on
    diffusion out of the ports, so the bench takes the elements at its own
    top level, where every net is reached by its name.
    """
    lines = spice_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise LinesError(f"the extracted netlist has no single subcircuit {cell}")
    index = starts[0] + 1
    while index < len(lines) and lines[index].startswith("+"):
        index += 1
    body = []
    for line in lines[index:]:
        if line.split()[:1] == [".ends"]:
            return body
        body.append(line)
    raise LinesError(f"subcircuit {cell} has no end")


def nodes(body):
    """Every net name that an element line of the body names."""
    found = set()
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "C" and len(words) >= 4:
            found.update(words[1:3])
        elif kind == "X":
            found.update(word for word in words[1:] if "=" not in word)
    return found


def grounded(body, kept):
    """The body with every net that only capacitors touch taken to ground.

    Such a net is a piece of another net's wire cut at the edge of the
    rows, and it would leave the simulator a node without a DC path.
    """
    devices = set()
    for line in body:
        words = line.split()
        if words and words[0][0].upper() == "X":
            devices.update(word for word in words[1:] if "=" not in word)
    result = []
    for line in body:
        words = line.split()
        if words and words[0][0].upper() == "C" and len(words) >= 4:
            ends = [end if end in devices or end in kept else "0" for end in words[1:3]]
            if ends == ["0", "0"]:
                continue
            line = " ".join([words[0], *ends, *words[3:]])
        result.append(line)
    return result


def post_layout(body):
    """Each MOS device marked as extracted, as signoff marks the cells' netlists.

    The kit's transistor models add estimated layout parasitics unless told
    pre_layout=0, which would count the extracted ones twice.
    """
    result = []
    for line in body:
        words = line.split()
        if words and words[0][0].upper() == "X" and any(word.startswith(("sg13_lv_", "sg13_hv_")) for word in words):
            if not any(word.startswith("pre_layout=") for word in words):
                line = f"{line} pre_layout=0"
        result.append(line)
    return result


def extract(block_gds, out_dir, plan=None):
    """Writes the lines' GDS, Magic's netlist of them and the bench's netlist into out_dir."""
    plan = plan or Plan()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    layout, lines = lines_layout(block_gds, plan)
    gds = out_dir / f"{DESIGN}.gds"
    options = kdb.SaveLayoutOptions()
    options.add_cell(lines.cell_index())
    layout.write(str(gds), options)
    magic_spice = out_dir / f"{DESIGN}.magic.spice"
    magic_spice.unlink(missing_ok=True)
    script = out_dir / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.name, cell=DESIGN, spice=magic_spice.name))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file(MAGICRC)), script.name],
                            cwd=out_dir, capture_output=True, text=True)
    (out_dir / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode or not magic_spice.is_file():
        raise LinesError(f"Magic did not extract {gds} (see {out_dir / 'extract.log'})")

    # Flops that share a clock net share one of their labels.
    body = flat_body(magic_spice.read_text())
    found = nodes(body)
    needed = {name for name, _, _ in labels(plan) if not name.startswith("clk_")}
    clocks = sorted(name for name in found if name.startswith("clk_"))
    if not needed <= found or not clocks:
        raise LinesError(f"{magic_spice}: nets {sorted(needed - found)} missing"
                         + ("" if clocks else ", and no flop clock"))
    body = post_layout(grounded(body, needed | set(clocks)))
    spice = out_dir / f"{DESIGN}.spice"
    header = [f"* {DESIGN}: the data line, the replica and their loads from {Path(block_gds).name}",
              "* Extracted by python -m tapbank.block.lines with the kit's Magic rules. Do not edit.",
              f"* clocks: {' '.join(clocks)}"]
    spice.write_text("\n".join(header + body) + "\n")
    return spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.block.lines")
    parser.add_argument("block_gds")
    parser.add_argument("out_dir")
    args = parser.parse_args(argv)
    try:
        spice = extract(args.block_gds, args.out_dir)
    except TapbankError as error:
        print(f"tapbank.block.lines: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in spice.read_text().splitlines() if line.startswith("X"))
    print(f"wrote {spice}, {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
