# ------------------------------------------------------------------
# test_cap.py   geometry of the slice end cap tdc_cap
# ------------------------------------------------------------------
import shutil
import subprocess

import klayout.db as kdb
import pytest

from tapbank import ROOT, cap
from tapbank.drawing import to_dbu
from tapbank.kit import STDCELL_GDS, kit_file
from tapbank.rules import load_rules
from tapbank.spec import load_spec

KIT_FILLS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8",
             "sg13g2_decap_4", "sg13g2_decap_8")
COMPARED  = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}


@pytest.fixture(scope="module")
def spec():
    return load_spec()


@pytest.fixture(scope="module")
def drawn(spec):
    return cap.draw(load_rules(), spec)


def shapes(cell, layer):
    return sorted(box for name, box in cell.shapes if name == layer)


def least_space(boxes):
    ordered = sorted(boxes, key=lambda box: (box.left, box.bottom))
    return min(upper.bottom - lower.top for lower, upper in zip(ordered, ordered[1:])
               if upper.left == lower.left)


# ------------------------------------------------------------------
# ties and feed-throughs
# ------------------------------------------------------------------
def test_no_transistor(drawn):
    assert shapes(drawn, "GatPoly") == []


def test_rail_contacts_sit_on_the_kit_raster(drawn, spec):
    site = to_dbu(spec.row.site_width)
    for band in (spec.ties.vss_activ_y, spec.ties.vdd_activ_y):
        low, high = (to_dbu(y) for y in band)
        row = [box for box in shapes(drawn, "Cont") if low <= box.bottom and box.top <= high]
        assert len(row) == drawn.width // site
        assert all((box.left + box.right) % (2 * site) == site for box in row)


def test_stripe_contacts_at_least_space(drawn):
    space = to_dbu(load_rules().value("Cnt.b"))
    assert least_space(shapes(drawn, "Cont")) == space


def test_feed_throughs_on_their_tracks(drawn, spec):
    for net, track in (("VCTRL", "T1"), ("LINE", "T2")):
        (layer, box), = drawn.pins[net].shapes
        assert layer == "Metal3"
        assert (box.bottom + box.top) // 2 == to_dbu(spec.track[track].y)
        assert (box.left, box.right) == (0, drawn.width)


def test_halved_space_reaches_the_drawing(tmp_path, spec):
    (tmp_path / "rules").mkdir()
    shutil.copy(ROOT / "rules" / "rule_table.toml", tmp_path / "rules")
    patch = (ROOT / "tests" / "faults" / "halved_spacing.patch").read_text()
    subprocess.run(["patch", "-p1", "-s"], input=patch, text=True, cwd=tmp_path, check=True)

    faulty = cap.draw(load_rules(tmp_path / "rules" / "rule_table.toml"), spec)
    space = to_dbu(load_rules().value("Cnt.b"))
    assert least_space(shapes(faulty, "Cont")) == space // 2


# ------------------------------------------------------------------
# unlike every kit fill cell
# ------------------------------------------------------------------
def normalised(region):
    """The region in each of the eight orientations, moved to the origin."""
    forms = []
    for rotation in range(4):
        for mirror in (False, True):
            turned = region.transformed(kdb.Trans(rotation, mirror, 0, 0))
            corner = turned.bbox().p1
            forms.append(turned.moved(-corner.x, -corner.y))
    return forms


def differs(ours, theirs):
    if ours.is_empty() or theirs.is_empty():
        return ours.is_empty() != theirs.is_empty()
    reference = normalised(ours)[0]
    return all(not (form ^ reference).is_empty() for form in normalised(theirs))


def test_differs_from_every_kit_fill_in_each_layer(drawn):
    ours = drawn.layout()
    top = ours.top_cell()
    kit = kdb.Layout()
    kit.read(str(kit_file(STDCELL_GDS)))

    for name in KIT_FILLS:
        fill = kit.cell(name)
        assert fill is not None, f"{name} missing from the kit GDS"
        for layer, (number, datatype) in COMPARED.items():
            mine   = kdb.Region(top.begin_shapes_rec(ours.layer(number, datatype))).merged()
            theirs = kdb.Region(fill.begin_shapes_rec(kit.layer(number, datatype))).merged()
            assert differs(mine, theirs), f"tdc_cap equals {name} in {layer}"


def test_differs_catches_a_moved_and_turned_copy():
    region = kdb.Region([kdb.Box(0, 0, 480, 300), kdb.Box(160, 300, 320, 1030)])
    copy = region.transformed(kdb.Trans(2, True, 700, -50))
    assert not differs(region, copy)
    assert differs(region, kdb.Region(kdb.Box(0, 0, 480, 300)))
    assert differs(kdb.Region(kdb.Box(0, 0, 480, 300)), region)
    assert differs(kdb.Region(), region) and differs(region, kdb.Region())
