# ------------------------------------------------------------------
# test_array.py   tap-column arrays of caps and slices
# ------------------------------------------------------------------
import tomllib

import klayout.db as kdb
import pytest

from conftest import BUILD
from tapbank import ROOT, slices
from tapbank.array import ARRAYS, compose, read_lef
from tapbank.drawing import to_dbu
from tapbank.errors import DrawError
from tapbank.spec import load_spec

DELAY_ROW = ARRAYS["tdc_array_dly"]
FLOP_ROW  = ARRAYS["tdc_array_dff"]


# ------------------------------------------------------------------
# names
# ------------------------------------------------------------------

@pytest.mark.parametrize("position, text, net", [
    (0, "LINE", "n0"), (1, "A", "n0"), (1, "Z", "n1"), (2, "A", "n1"), (3, "Z", "n3"), (4, "LINE", "n3"),
    (2, "TP", "TP2"), (2, "VCTRL", "VCTRL"), (4, "VDD", "VDD"),
])
def test_delay_row_joins_each_stage_to_the_next(position, text, net):
    assert DELAY_ROW.label(position, 3, text) == net


@pytest.mark.parametrize("position, text, net", [
    (0, "VCTRL", "VCTRL0"), (0, "LINE", "LINE0"), (1, "D", "D1"), (3, "CLK", "CLK3"), (4, "LINE", "LINE4"),
    (2, "VSS", "VSS"),
])
def test_flop_row_keeps_each_slice_apart(position, text, net):
    assert FLOP_ROW.label(position, 3, text) == net


def test_schematic_instances_follow_the_labels():
    ports, text = DELAY_ROW.netlist(3)
    assert ports == ["VCTRL", "n0", "n1", "TP1", "n2", "TP2", "n3", "TP3", "VDD", "VSS"]
    assert "X2 n1 n2 TP2 VCTRL VDD VSS tdc_dly_1\n" in text
    assert text.splitlines()[-1] == ".ends tdc_array_dly"


def test_signoff_takes_the_array_ports_from_the_lef():
    for name in ("tapbank.toml", "tapbank_clock.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        listed = {cell["name"]: cell.get("ports") for cell in config["cell"]}
        assert all(listed.get(array) is None for array in ARRAYS), name


def lef_pin_order(path):
    return [line.split()[1] for line in path.read_text().splitlines() if line.startswith("  PIN ")]


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_array_lef_lists_the_schematic_ports_in_order(name):
    count = load_spec().slice.max_slices_between_caps
    ports, _ = ARRAYS[name].netlist(count)
    assert lef_pin_order(BUILD / "lef" / f"{name}.lef") == ports
    assert lef_pin_order(ROOT / "lef" / f"{name}.lef") == ports


def test_committed_lef_widths_follow_the_slice_spec():
    spec = load_spec()
    pitch, count = to_dbu(spec.slice.pitch), spec.slice.max_slices_between_caps
    for name in slices.CELLS:
        assert read_lef(ROOT / "lef" / f"{name}.lef")[0][0] == pitch, name
    cap_width = read_lef(ROOT / "lef" / "tdc_cap.lef")[0][0]
    for name in ARRAYS:
        assert read_lef(ROOT / "lef" / f"{name}.lef")[0][0] == 2 * cap_width + count * pitch, name


# ------------------------------------------------------------------
# make's arrays
# ------------------------------------------------------------------

def test_delay_row_is_two_caps_and_its_slices_wide():
    spec = load_spec()
    layout = kdb.Layout()
    layout.read(str(BUILD / "gds" / "tdc_array_dly.gds"))
    top = layout.top_cell()
    boundary = top.bbox_per_layer(layout.layer(189, 4))
    cap_width = read_lef(BUILD / "lef" / "tdc_cap.lef")[0][0]
    count = spec.slice.max_slices_between_caps
    assert boundary.width() == 2 * cap_width + count * to_dbu(spec.slice.pitch)
    labels = {shape.text.string for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()}
    slices_at = range(1, count + 1)
    assert labels == {"VDD", "VSS", "VCTRL", "n0"} | {f"n{i}" for i in slices_at} | {f"TP{i}" for i in slices_at}


def test_delay_row_lef_merges_the_joined_pins():
    count = load_spec().slice.max_slices_between_caps
    size, pins, _ = read_lef(BUILD / "lef" / "tdc_array_dly.lef")
    slices_at = range(1, count + 1)
    assert set(pins) == {"VCTRL", "VDD", "VSS", "n0"} | {f"n{i}" for i in slices_at} | {f"TP{i}" for i in slices_at}
    assert pins["n1"]["direction"] == "OUTPUT"
    assert pins["n0"]["direction"] == "INPUT"
    assert pins["VCTRL"]["direction"] == "INPUT"
    assert pins["TP2"]["direction"] == "OUTPUT"


def test_cap_wires_alone_stay_inout():
    end = load_spec().slice.max_slices_between_caps + 1
    _, pins, _ = read_lef(BUILD / "lef" / "tdc_array_dff.lef")
    assert {pins[name]["direction"] for name in ("VCTRL0", "LINE0", f"VCTRL{end}", f"LINE{end}")} == {"INOUT"}
    assert (pins["D2"]["direction"], pins["Q2"]["direction"]) == ("INPUT", "OUTPUT")


# ------------------------------------------------------------------
# missing and garbled inputs
# ------------------------------------------------------------------

def test_missing_member_gds_fails_naming_it(tmp_path):
    with pytest.raises(DrawError, match=f"member GDS missing: {tmp_path}/tdc_cap.gds"):
        compose(DELAY_ROW, 3, tmp_path)


def test_missing_member_lef_fails(tmp_path):
    with pytest.raises(DrawError, match="member LEF missing"):
        read_lef(tmp_path / "tdc_cap.lef")


@pytest.mark.parametrize("body, message", [
    ("  SIZE 1 BY 3.78 ;\n  LAYER Metal1 ;\n  RECT 0 0 1 1 ;\n", ":4: a RECT outside a pin or OBS"),
    ("  SIZE 1 BY 3.78 ;\n  OBS\n    LAYER Metal9 ;\n  END\n",   ":4: unknown layer Metal9"),
    ("",                                                             ": no SIZE"),
    ("  SIZE 1 BY 3.78 ;\n  OBS\n    LAYER Metal1 ;\n    RECT 0 0 x 1 ;\n  END\n",
     ":5: cannot read 'RECT 0 0 x 1 ;'"),
    ("  SIZE 1 BY 3.78 ;\n  OBS\n    LAYER Metal1 ;\n    RECT 0 0 1 ;\n  END\n",
     ":5: cannot read 'RECT 0 0 1 ;'"),
])
def test_garbled_lef_fails_naming_the_line(tmp_path, body, message):
    path = tmp_path / "garbled.lef"
    path.write_text(f"MACRO garbled\n{body}END garbled\n")
    with pytest.raises(DrawError, match=f"garbled.lef{message}"):
        read_lef(path)
