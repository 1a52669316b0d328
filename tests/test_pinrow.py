# ------------------------------------------------------------------
# test_pinrow.py   pin-row run, its checker and its GDS
# ------------------------------------------------------------------
import re
import shutil

import klayout.db as kdb
import pytest

from conftest import BUILD
from tapbank import ROOT
from tapbank.block.pinrow import ACCESS, LOG, MARKERS, access_rows, access_table
from tapbank.block.route_check import RouteError, problems, read_access
from tapbank.block.stream import StreamError, stream
from tapbank.spec import load_spec

CASE = ROOT / "tests" / "cases" / "pinrow"
RUN  = BUILD / "pinrow"
DOC  = ROOT / "doc" / "pin_access.rst"


@pytest.fixture
def run(tmp_path):
    """The checker's case, copied for editing."""
    for name in (LOG, ACCESS, MARKERS):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def judged(run_dir):
    return problems(run_dir / LOG, run_dir / MARKERS, run_dir / ACCESS)


def edit(path, old, new, count=1):
    """Replaces the first count occurrences of old, or all of them for -1."""
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, count))


# ------------------------------------------------------------------
# make's run
# ------------------------------------------------------------------

def test_made_run_passes():
    assert judged(RUN) == []


def test_made_run_reaches_every_router_pin_of_the_slices():
    pins, _ = read_access(RUN / ACCESS)
    reached = {(pin["instance"], pin["pin"]) for pin in pins if pin["points"]}
    for instance in ("dff_0", "dff_1"):
        assert {(instance, "CLK"), (instance, "Q")} <= reached
    for instance in ("latrd_0", "latrd_1"):
        assert {(instance, name) for name in ("D", "G", "RE", "BL")} <= reached
    for index in range(1, load_spec().slice.max_slices_between_caps + 1):
        assert {("dff_array", f"CLK{index}"), ("dff_array", f"Q{index}")} <= reached
        assert {("latrd_array", f"{name}{index}") for name in ("D", "G", "RE", "BL")} <= reached


def lef_pins(cell):
    """Each pin's shapes in the committed LEF, as (layer, left, bottom, right, top)."""
    pins, name, layer = {}, None, None
    for line in (ROOT / "lef" / f"{cell}.lef").read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
        elif words[:1] == ["END"] and len(words) > 1 and words[1] == name:
            name = None
        elif name and words[:1] == ["LAYER"]:
            layer = words[1]
        elif name and words[:1] == ["RECT"]:
            pins.setdefault(name, []).append((layer, *map(float, words[1:5])))
    return pins


def test_made_access_points_lie_on_their_pins_in_the_cells_frame():
    # The report turns a mirrored row's y back into the cell's frame, so a
    # point off its pin here is a frame or sense error.
    pins, _ = read_access(RUN / ACCESS)
    shapes = {}
    for pin in pins:
        cell_pins = shapes.setdefault(pin["cell"], lef_pins(pin["cell"]))
        for layer, x, y, _ in pin["points"]:
            assert any(shape_layer == layer and left <= x <= right and bottom <= y <= top
                       for shape_layer, left, bottom, right, top in cell_pins[pin["pin"]]), (pin, x, y)


def test_made_gds_labels_the_abutted_pins_on_the_west_edge():
    layout = kdb.Layout()
    layout.read(str(RUN / "pinrow.gds"))
    top = layout.top_cell()
    assert top.name == "pinrow"
    labels = {}
    for shape in top.shapes(layout.layer(30, 25)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    for name in ("vctrl_a", "line_a", "vctrl", "line_in"):
        assert labels[name].x < 1000, name


def test_doc_table_is_the_made_run_table():
    pins, _ = read_access(RUN / ACCESS)
    assert access_table(pins) in DOC.read_text()


# ------------------------------------------------------------------
# checker on the case
# ------------------------------------------------------------------

def test_case_passes(run):
    assert judged(run) == []


# One edit past each limit, and the single problem it must raise.
@pytest.mark.parametrize("name, old, new, problem", [
    (LOG,    "#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = 1",
     "1 pins with no access point (stdCellPinNoAp)"),
    (LOG,    "#macroNoAp             = 0", "#macroNoAp             = 1",
     "1 pins with no access point (macroNoAp)"),
    (LOG,    "[INFO DRT-0166] Complete pin access.", "[ERROR DRT-0073] No access point for dff_0/CLK (tdc_dff_1).",
     "[ERROR DRT-0073] No access point for dff_0/CLK (tdc_dff_1)."),
    (ACCESS, 'points   = [["Metal1", 1.740, 1.140, "up"]]', "points   = []",
     "dff_1/Q (tdc_dff_1): no access point"),
    (ACCESS, 'name    = "bl"\nterms   = 2\nspecial = false\nrouted  = true',
     'name    = "bl"\nterms   = 2\nspecial = false\nrouted  = false', "net bl: not routed"),
], ids=["pin access", "macro access", "router error", "pin without points", "unrouted net"])
def test_one_edit_past_a_limit_fails(run, name, old, new, problem):
    edit(run / name, old, new)
    assert judged(run) == [problem]


def test_last_violation_count_decides(run):
    edit(run / LOG, "Number of violations = 3.", "Number of violations = 0.")
    edit(run / LOG, "Number of violations = 0.\n[INFO DRT-0180]", "Number of violations = 1.\n[INFO DRT-0180]")
    assert judged(run) == ["1 violations left by the detailed router"]


def test_one_marker_fails(run):
    (run / MARKERS).write_text("violation type: Short\n\tsrcs: net1 net2\n")
    assert judged(run) == [f"1 violations in {MARKERS}"]


def test_unrouted_special_and_single_term_nets_pass(run):
    report = read_access(run / ACCESS)[1]
    assert {net["name"] for net in report if not net["routed"]} == {"tap_0", "spare"}
    assert judged(run) == []


@pytest.mark.parametrize("name, old, new, message", [
    (LOG,     "#stdCellPinNoAp        = 0\n", "",                       "no pin access summary"),
    (LOG,     "#macroNoAp             = 0\n", "",                       "no pin access summary"),
    (LOG,     "[INFO DRT-0199]",              "[INFO DRT-0200]",        "no final violation count"),
    (MARKERS, "",                             "Short at 1 2\n",         "no violation entry"),
    (ACCESS,  "[[pin]]",                      "[[pin]",                 "not TOML"),
    (ACCESS,  'orient   = "R0"',              'orient   = "R90"',       "orientation"),
    (ACCESS,  'net      = "bl"\n',            "",                       "field net missing"),
    (ACCESS,  "terms   = 2",                  'terms   = "2"',          "field terms is not int"),
    (ACCESS,  '"Metal1", 3.230',              '"Metal7", 3.230',        "unknown layer"),
    (ACCESS,  '3.230, 1.680, "up"',           '3.230, "1.680", "up"',   "not a number"),
    (ACCESS,  '1.740, 1.140, "up"',           '1.740, 1.140, "over"',   "not understood"),
    (ACCESS,  '1.740, 1.140, "up"',           '1.740, 1.140, ""',       "not understood"),
    (ACCESS,  '["Metal1", 1.740, 1.140, "up"]', '["Metal1", 1.740, 1.140]', "is not [layer"),
])
def test_garbled_run_file_fails(run, name, old, new, message):
    if old:
        edit(run / name, old, new, count=-1)
    else:
        (run / name).write_text(new)
    with pytest.raises(RouteError, match=re.escape(message)):
        judged(run)


@pytest.mark.parametrize("name", [LOG, ACCESS, MARKERS])
def test_missing_run_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(RouteError, match="missing"):
        judged(run)


def test_report_without_pins_fails(run):
    (run / ACCESS).write_text('[[net]]\nname = "a"\nterms = 2\nspecial = false\nrouted = true\n')
    with pytest.raises(RouteError, match="no router pin"):
        judged(run)


# ------------------------------------------------------------------
# access table
# ------------------------------------------------------------------

def test_rows_merge_instances_and_keep_each_orientation(run):
    pins, _ = read_access(run / ACCESS)
    rows = access_rows(pins)
    assert rows[:3] == [
        ("tdc_dff_1", "CLK", "MX", "Metal1", 3.23, 1.68, "up", "dff_1"),
        ("tdc_dff_1", "CLK", "R0", "Metal1", 3.23, 1.68, "up", "dff_0"),
        ("tdc_dff_1", "Q",   "MX", "Metal1", 1.74, 1.14, "up", "dff_1"),
    ]
    assert [row[5] for row in rows[3:]] == [0.0, 3.78]


def test_rows_join_instances_sharing_a_point(run):
    edit(run / ACCESS, 'instance = "dff_1"\ncell     = "tdc_dff_1"\npin      = "CLK"\norient   = "MX"',
         'instance = "dff_1"\ncell     = "tdc_dff_1"\npin      = "CLK"\norient   = "R0"')
    pins, _ = read_access(run / ACCESS)
    assert access_rows(pins)[0] == ("tdc_dff_1", "CLK", "R0", "Metal1", 3.23, 1.68, "up", "dff_0, dff_1")


# ------------------------------------------------------------------
# stream
# ------------------------------------------------------------------

def test_stream_without_def_fails(tmp_path):
    with pytest.raises(StreamError, match="DEF missing"):
        stream(tmp_path / "none.def", [], [], tmp_path / "out.gds")


def test_stream_without_cell_gds_fails(tmp_path):
    with pytest.raises(StreamError, match="cell GDS missing"):
        stream(RUN / "pinrow.def", [], [tmp_path / "none.gds"], tmp_path / "out.gds")


def test_stream_of_a_macro_with_no_drawn_layout_fails(tmp_path):
    lefs = sorted((ROOT / "lef").glob("*.lef"))
    drawn = [BUILD / "gds" / f"{path.stem}.gds" for path in lefs if path.stem != "tdc_dff_1"]
    with pytest.raises(StreamError, match="no drawn layout for tdc_dff_1"):
        stream(RUN / "pinrow.def", lefs, drawn, tmp_path / "out.gds")
