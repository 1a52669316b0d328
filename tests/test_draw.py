# ------------------------------------------------------------------
# test_draw.py   tdc_dly_1 drawn from its placement and routes
# ------------------------------------------------------------------
import re
from collections import defaultdict
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from conftest import BUILD
from tapbank import ROOT, build, dly, slices, solver
from tapbank.array import ARRAYS
from tapbank.draw import (_meet_area, _region, check_wide_line_space, draw, metal1_wide_line_spaces, net_shapes,
                          wide_line_spaces)
from tapbank.drawing import Box, Cell, to_dbu
from tapbank.errors import DrawError, RuleError
from tapbank.generator import layout
from tapbank.grid import PinPlan
from tapbank.kit import STDCELL_GDS, kit_file
from tapbank.report import build_differences
from tapbank.rules import RuleTable, load_rules
from tapbank.spec import SLICE_SPEC, load_spec

CASES = ROOT / "tests" / "cases"
MADE_GDS = BUILD / "gds" / f"{dly.NAME}.gds"
MADE_LEF = BUILD / "lef" / f"{dly.NAME}.lef"

# (layer, number) of the metals whose space the flipped neighbours must keep
METALS = {"Metal1": ((8, 0), "M1.b"), "Metal2": ((10, 0), "M2.b"), "Metal3": ((30, 0), "M3.b")}


def read_cell(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


# ------------------------------------------------------------------
# views
# ------------------------------------------------------------------

def test_second_hash_seed_builds_the_same_bytes_as_make(again):
    assert build_differences(BUILD, again, build.CELLS, build.GENERATED) == []


def pin_boxes(lef_text, pin):
    block = lef_text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}\n")[0]
    layers = defaultdict(list)
    layer = None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            layers[layer].append(Box(*(to_dbu(float(word)) for word in words[1:5])))
    return layers


def test_pins_lie_on_their_tracks():
    spec = load_spec()
    width, height = to_dbu(spec.slice.pitch), to_dbu(spec.row.height)
    text = MADE_LEF.read_text()

    t1, t2, td = to_dbu(spec.track.T1.y), to_dbu(spec.track.T2.y), to_dbu(spec.track.TD.x)
    (a,) = pin_boxes(text, "A")["Metal3"]
    (z,) = pin_boxes(text, "Z")["Metal3"]
    (vctrl,) = pin_boxes(text, "VCTRL")["Metal3"]
    assert a.left == 0 and a.bottom < t2 < a.top
    assert z.right == width and z.bottom < t2 < z.top
    assert a.right < z.left
    assert (vctrl.left, vctrl.right) == (0, width) and vctrl.bottom < t1 < vctrl.top

    tap = pin_boxes(text, "TP")["Metal2"]
    edge = [box for box in tap if box.top == height]
    assert len(edge) == 1 and edge[0].left + edge[0].right == 2 * td


def test_gds_has_every_device_layer():
    layout, top = read_cell(MADE_GDS)
    for layer in ((1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (14, 0), (31, 0)):
        assert not top.shapes(layout.layer(*layer)).is_empty(), layer


# ------------------------------------------------------------------
# the cell beside itself in every flip
# ------------------------------------------------------------------

def flips(width, height):
    """Placements of two copies that abut, as (name, first Trans, second Trans).

    A normal row holds R0 and MY, a flipped row MX and R180 raised by one
    row, and rows meet at the VDD rail or at the VSS rail.
    """
    normal  = {"R0": kdb.Trans(0, 0), "MY": kdb.Trans(kdb.Trans.M90, width, 0)}
    flipped = {"MX": kdb.Trans(kdb.Trans.M0, 0, 2 * height), "R180": kdb.Trans(kdb.Trans.R180, width, 2 * height)}
    pairs = []
    for row in (normal, flipped):
        for first, one in row.items():
            for second, other in row.items():
                pairs.append((f"{first}|{second}", one, kdb.Trans(width, 0) * other))
    for below, one in normal.items():
        for above, other in flipped.items():
            pairs.append((f"{below}/{above} at VDD", one, other))
            pairs.append((f"{above}/{below} at VSS", kdb.Trans(0, -2 * height) * other, one))
    return pairs


def spacing_errors(layout, top, first, second):
    rules = load_rules()
    found = []
    for layer, (number, rule) in METALS.items():
        region = kdb.Region()
        for trans in (first, second):
            region += kdb.Region(top.begin_shapes_rec(layout.layer(*number))).transformed(trans)
        errors = region.merged().space_check(to_dbu(rules.value(rule)))
        found += [(rule, str(pair.first)) for pair in errors.each()]
    return found


def test_flipped_copies_keep_every_metal_space():
    layout, top = read_cell(MADE_GDS)
    spec = load_spec()
    pairs = flips(to_dbu(spec.slice.pitch), to_dbu(spec.row.height))
    assert len(pairs) == 16
    for name, first, second in pairs:
        assert spacing_errors(layout, top, first, second) == [], name


@pytest.mark.parametrize("inset, caught", [(100, True), (105, False)])
def test_flip_check_finds_metal2_closer_than_its_space(inset, caught):
    layout, top = read_cell(MADE_GDS)
    spec = load_spec()
    width, height = to_dbu(spec.slice.pitch), to_dbu(spec.row.height)

    # A wire inset from the right edge meets its mirror image at twice the inset.
    top.shapes(layout.layer(10, 0)).insert(kdb.Box(width - inset - 200, 3350, width - inset, 3550))
    (pair,) = [(first, second) for name, first, second in flips(width, height) if name == "R0|MY"]
    errors = spacing_errors(layout, top, *pair)
    assert any(rule == "M2.b" for rule, _ in errors) == caught


# ------------------------------------------------------------------
# build outcomes
# ------------------------------------------------------------------

def test_unplaceable_width_writes_no_gds(tmp_path):
    text = re.sub(r"(?m)^pitch_sites( +)= \d+$", r"pitch_sites\1= 15", SLICE_SPEC.read_text())
    assert text != SLICE_SPEC.read_text()
    spec_path = tmp_path / "slice_spec.toml"
    spec_path.write_text(text)
    code = build.main([dly.NAME, "--spec", str(spec_path), "--gds-dir", str(tmp_path / "gds"),
                       "--lef-dir", str(tmp_path / "lef"), "--report-dir", str(tmp_path / "generator")])
    assert code == 1
    assert not (tmp_path / "gds").exists()
    assert not (tmp_path / "lef").exists()
    assert not (tmp_path / "generator").exists()


def test_placement_short_of_its_limit_writes_no_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(solver.WORK_LIMITS, "placement", 1e-6)
    code = build.main([dly.NAME, "--gds-dir", str(tmp_path / "gds"), "--lef-dir", str(tmp_path / "lef"),
                       "--report-dir", str(tmp_path / "generator")])
    assert code == 1
    assert "tdc_dly_1: placement ended UNKNOWN" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
    assert not (tmp_path / "generator").exists()


@pytest.mark.parametrize("name, device", [("tdc_dff_1", "XNQ"), ("tdc_latrd_1", "XNE")])
def test_renamed_device_fails_naming_it_and_writes_nothing(tmp_path, monkeypatch, capsys, name, device):
    netlist = tmp_path / f"{name}.spice"
    text = slices.CELLS[name].netlist.read_text()
    renamed = re.sub(rf"(?m)^({device} .*) sg13_lv_nmos ", r"\1 sg13_lv_nmosx ", text)
    assert renamed != text
    netlist.write_text(renamed)
    monkeypatch.setattr(slices.SliceCell, "netlist", property(lambda cell: netlist))
    code = build.main([name, "--gds-dir", str(tmp_path / "gds"), "--lef-dir", str(tmp_path / "lef"),
                       "--report-dir", str(tmp_path / "generator")])
    assert code == 1
    assert f"{device}: unknown device sg13_lv_nmosx" in capsys.readouterr().err
    assert not any((tmp_path / folder).exists() for folder in ("gds", "lef", "generator"))


def test_result_short_of_optimal_is_not_drawn():
    result = SimpleNamespace(name="probe", grid=None, placement=SimpleNamespace(status="OPTIMAL"),
                             routing=SimpleNamespace(status="FEASIBLE"))
    with pytest.raises(DrawError, match="probe: placement ended OPTIMAL and routing FEASIBLE"):
        draw(result, load_rules(), load_spec())


# ------------------------------------------------------------------
# router pins
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def chain():
    plans = {pin: PinPlan("INPUT") for pin in ("a", "b", "c", "d")}
    result = layout("inverter_chain", CASES / "inverter_chain.spice", load_rules(), load_spec(), 7, plans)
    return result, draw(result, load_rules(), load_spec())


def test_router_pins_hold_their_nets_metal1_over_their_access_nodes(chain):
    result, cell = chain
    assert sorted(cell.pins) == ["VDD", "VSS", "a", "b", "c", "d"]
    for net, (node, _, _) in result.routing.access.items():
        shapes = cell.pins[net].shapes
        assert {layer for layer, _ in shapes} <= {"Metal1", "Metal2"}
        (pad,) = result.grid.elements[node].on("Metal1")
        assert any(layer == "Metal1" and box.left <= pad.left and box.right >= pad.right
                   and box.bottom <= pad.bottom and box.top >= pad.top for layer, box in shapes), net


def test_router_pin_takes_its_nets_metal2_out_of_the_obstructions():
    # The latch's D runs in Metal2 over its own Metal1, which as an
    # obstruction left the pin-row router no access point.
    text = (ROOT / "lef" / "tdc_latrd_1.lef").read_text()
    pin = text[text.index("  PIN D\n"):text.index("  END D\n")]
    obstructions = text[text.index("  OBS\n"):]
    assert "LAYER Metal2 ;" in pin
    for rectangle in re.findall(r"RECT ([\d. ]+) ;", pin[pin.index("LAYER Metal2"):]):
        assert f"RECT {rectangle} ;" not in obstructions


def test_access_to_a_block_track_stays_clear_in_the_drawing(chain):
    result, cell = chain
    space = to_dbu(load_rules().value("M2.b"))
    metal2 = kdb.Region()
    for layer, box in cell.shapes:
        if layer == "Metal2":
            metal2.insert(kdb.Box(box.left, box.bottom, box.right, box.top))
    metal2.merge()
    routed = net_shapes(result)
    assert result.routing.access
    for net, (node, track, _) in result.routing.access.items():
        own = kdb.Region()
        for box in routed.get(("Metal2", net), []):
            own.insert(kdb.Box(box.left, box.bottom, box.right, box.top))
        others = metal2.not_interacting(own)
        x, y = result.grid.elements[node].at
        region = result.grid.access_region(x, y, track)
        reach = kdb.Region(kdb.Box(region.left, region.bottom, region.right, region.top)).sized(space - 1)
        assert (reach & others).is_empty(), net


# ------------------------------------------------------------------
# least metal area at one-node landings
# ------------------------------------------------------------------

LANDING = 500
SPACE   = 210
GRID    = 5


def lone_node(others=()):
    shapes = defaultdict(list)
    shapes[("Metal2", "a")].append(Box(0, 0, 290, 290))
    for box in others:
        shapes[("Metal2", "b")].append(box)
    return shapes


def test_lone_node_grows_to_the_landing_height():
    shapes = lone_node()
    _meet_area("probe", shapes, "Metal2", 0.144, LANDING, SPACE, GRID)
    assert shapes[("Metal2", "a")][-1] == Box(0, -105, 290, 395)


def test_lone_node_grows_along_x_where_a_net_lies_above():
    shapes = lone_node([Box(0, 395 + SPACE - 5, 290, 1000)])
    _meet_area("probe", shapes, "Metal2", 0.144, LANDING, SPACE, GRID)
    assert shapes[("Metal2", "a")][-1] == Box(-105, 0, 395, 290)


def test_lone_node_with_a_net_at_its_space_above_grows_up():
    shapes = lone_node([Box(0, 395 + SPACE, 290, 1000)])
    _meet_area("probe", shapes, "Metal2", 0.144, LANDING, SPACE, GRID)
    assert shapes[("Metal2", "a")][-1] == Box(0, -105, 290, 395)


def test_lone_node_hemmed_in_fails():
    shapes = lone_node([Box(0, 395 + SPACE - 5, 290, 1000), Box(395 + SPACE - 5, 0, 1000, 290)])
    with pytest.raises(DrawError, match="probe: a Metal2 piece of a at .* has no room to grow"):
        _meet_area("probe", shapes, "Metal2", 0.144, LANDING, SPACE, GRID)


def test_piece_at_its_least_area_is_left_alone():
    shapes = defaultdict(list)
    shapes[("Metal2", "a")].append(Box(0, 0, 288, 500))
    _meet_area("probe", shapes, "Metal2", 0.144, LANDING, SPACE, GRID)
    assert shapes[("Metal2", "a")] == [Box(0, 0, 288, 500)]


def test_lone_node_keeps_out_of_another_pins_access():
    shapes = lone_node()
    reserved = {"b": [Box(0, 395 + SPACE - 5, 290, 1000)]}
    _meet_area("probe", shapes, "Metal2", 0.144, LANDING, SPACE, GRID, reserved)
    assert shapes[("Metal2", "a")][-1] == Box(-105, 0, 395, 290)


def test_lone_node_may_grow_into_its_own_access():
    shapes = lone_node()
    reserved = {"a": [Box(0, 395 + SPACE - 5, 290, 1000)]}
    _meet_area("probe", shapes, "Metal2", 0.144, LANDING, SPACE, GRID, reserved)
    assert shapes[("Metal2", "a")][-1] == Box(0, -105, 290, 395)


def test_node_with_a_strap_end_fills_its_bounding_box():
    shapes = defaultdict(list)
    shapes[("Metal1", "a")] += [Box(0, 0, 290, 290), Box(65, -35, 225, 0)]
    _meet_area("probe", shapes, "Metal1", 0.09, 320, 180, GRID)
    assert shapes[("Metal1", "a")][-1] == Box(0, -35, 290, 290)


def test_landing_about_an_off_grid_centre_stays_on_the_grid():
    # The bounding box's centre lies at y = 132.5, half a grid step off.
    shapes = defaultdict(list)
    shapes[("Metal1", "a")] += [Box(0, 0, 290, 290), Box(65, -25, 225, 0)]
    _meet_area("probe", shapes, "Metal1", 0.095, 340, 180, GRID)
    grown = shapes[("Metal1", "a")][-1]
    assert grown == Box(0, -40, 290, 300)
    assert all(value % GRID == 0 for value in (grown.left, grown.bottom, grown.right, grown.top))


# ------------------------------------------------------------------
# Metal1 beside a wide line
# ------------------------------------------------------------------

WIDE, RUN, WIDE_SPACE = 300, 1000, 220


def two_lines(lower, upper, gap, run, shift=0):
    """A line lower nm tall under a line upper nm tall, gap apart, overlapping by run."""
    return [Box(0, 0, 3000, lower), Box(shift, lower + gap, shift + run, lower + gap + upper)]



@pytest.mark.parametrize("gap, run, found", [
    (215, 1005, 1),
    (220, 1005, 0),
    (215, 1000, 0),
    (180, 3000, 1),
])
def test_gap_beside_a_wide_line_is_found_past_each_limit(gap, run, found):
    assert len(wide_line_spaces(_region(two_lines(320, 290, gap, run)), WIDE, RUN, WIDE_SPACE)) == found


@pytest.mark.parametrize("lower, upper, found", [
    (305, 160, 1),
    (160, 305, 1),
    (300, 160, 0),
    (160, 300, 0),
    (290, 290, 0),
])
def test_either_line_may_be_the_wide_one(lower, upper, found):
    assert len(wide_line_spaces(_region(two_lines(lower, upper, 180, 2000)), WIDE, RUN, WIDE_SPACE)) == found


def test_gap_is_placed_at_its_centre():
    assert wide_line_spaces(_region(two_lines(320, 290, 180, 2000, shift=500)), WIDE, RUN, WIDE_SPACE) == [(1500, 410)]


def probe_cell(boxes):
    cell = Cell("probe", 4000, 3780)
    for box in boxes:
        cell.add("Metal1", box)
    return cell


def test_cell_breaking_m1e_is_not_built():
    with pytest.raises(DrawError, match=r"probe: 1 Metal1 gaps beside a wide line break M1.e, at \(1.500, 0.410\)"):
        check_wide_line_space(probe_cell(two_lines(320, 290, 180, 2000, shift=500)), load_rules())


@pytest.mark.parametrize("missing", ["M1.e", "M1.e_w", "M1.e_cr"])
def test_rule_table_without_m1e_fails(missing):
    rules = load_rules()
    kept = RuleTable({"grid": rules.grid, "rule": {name: {"value": value} for name, value in rules.rules.items()
                                                   if name != missing}}, rules.path)
    with pytest.raises(RuleError, match=f"rule {re.escape(missing)} is not in"):
        check_wide_line_space(probe_cell([Box(0, 0, 1000, 290)]), kept)


def gds_metal1(path, trans=(kdb.Trans(),)):
    layout, top = read_cell(path)
    region = kdb.Region()
    for placement in trans:
        region += kdb.Region(top.begin_shapes_rec(layout.layer(8, 0))).transformed(placement)
    return region


@pytest.mark.parametrize("name", build.CELLS)
def test_made_cells_keep_m1e_beside_themselves_in_every_flip(name):
    path = BUILD / "gds" / f"{name}.gds"
    layout, top = read_cell(path)
    boundary = top.bbox_per_layer(layout.layer(189, 4))
    pairs = flips(boundary.width(), boundary.height())
    assert metal1_wide_line_spaces(gds_metal1(path), load_rules()) == []
    for flip, first, second in pairs:
        assert metal1_wide_line_spaces(gds_metal1(path, (first, second)), load_rules()) == [], flip


def kit_gaps_left_out(every, kit):
    """Gaps of every less those that the kit's cells give alone."""
    rules = load_rules()
    return sorted(set(metal1_wide_line_spaces(every, rules)) - set(metal1_wide_line_spaces(kit, rules)))


def test_only_the_kits_own_gaps_are_left_out():
    ours = _region(two_lines(320, 290, 180, 2000))
    kit = _region(two_lines(320, 290, 180, 2000, shift=500)).moved(0, 10000)
    assert kit_gaps_left_out(ours + kit, kit) == wide_line_spaces(ours, WIDE, RUN, WIDE_SPACE) != []
    assert kit_gaps_left_out(kit, kit) == []


@pytest.mark.parametrize("name", build.CELLS)
def test_made_cells_keep_m1e_beside_the_kits_cells(name):
    ours_layout, ours = read_cell(BUILD / "gds" / f"{name}.gds")
    kit_layout = kdb.Layout()
    kit_layout.read(str(kit_file(STDCELL_GDS)))
    width = ours.bbox_per_layer(ours_layout.layer(189, 4)).width()
    height = to_dbu(load_spec().row.height)
    ours_metal1 = kdb.Region(ours.begin_shapes_rec(ours_layout.layer(8, 0)))
    for kit_name in load_spec().abutment.checked:
        cell = kit_layout.cell(kit_name)
        kit_width = cell.bbox_per_layer(kit_layout.layer(189, 4)).width()
        kit_metal1 = kdb.Region(cell.begin_shapes_rec(kit_layout.layer(8, 0)))

        # the kit cell on both sides, in a row and in a flipped row above it
        every, kit = kdb.Region(), kdb.Region()
        for row in (kdb.Trans(), kdb.Trans(kdb.Trans.M0, 0, 2 * height)):
            every += ours_metal1.transformed(row)
            for x in (-kit_width, width):
                placed = kit_metal1.transformed(row * kdb.Trans(x, 0))
                every += placed
                kit += placed
        assert kit_gaps_left_out(every, kit) == [], kit_name


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_made_arrays_keep_m1e(name):
    assert metal1_wide_line_spaces(gds_metal1(BUILD / "gds" / f"{name}.gds"), load_rules()) == []


def test_routed_block_keeps_m1e_outside_the_kits_own_cells():
    # Six cells of sg13g2_stdcell, sg13g2_lgcp_1 among them, each hold such a
    # gap of their own, so the gaps that the kit cells give alone are left out.
    layout, top = read_cell(BUILD / "tdc_bank16" / "tdc_bank16.gds")
    metal1 = layout.layer(8, 0)
    every, kit = kdb.Region(top.begin_shapes_rec(metal1)), kdb.Region()
    for instance in top.each_inst():
        if instance.cell.name.startswith("sg13g2_"):
            kit += kdb.Region(instance.cell.begin_shapes_rec(metal1)).transformed(instance.cplx_trans)
    assert not kit.is_empty()
    assert kit_gaps_left_out(every, kit) == []
