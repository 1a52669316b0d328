# ------------------------------------------------------------------
# test_faults.py   builds of the planted faults
# ------------------------------------------------------------------
import importlib.util

import klayout.db as kdb
import pytest

from tapbank import ROOT

SPEC = importlib.util.spec_from_file_location("swap_labels", ROOT / "tests" / "faults" / "swap_labels.py")
swap_labels = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(swap_labels)


def labelled(path, names):
    layout = kdb.Layout()
    top = layout.create_cell("flop")
    for index, name in enumerate(names):
        top.shapes(layout.layer(8 + 2 * index, 25)).insert(kdb.Text(name, kdb.Trans(100 * index, 0)))
    layout.write(str(path))
    return path


def labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = []
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        found += [(info.layer, shape.text_string) for shape in top.shapes(layer).each(kdb.Shapes.STexts)]
    return sorted(found)


def test_labels_change_places_and_the_rest_stays(tmp_path):
    path = labelled(tmp_path / "flop.gds", ["D", "CLK", "Q"])
    swap_labels.swap(str(path), "D", "CLK")
    assert labels(path) == [(8, "CLK"), (10, "D"), (12, "Q")]


@pytest.mark.parametrize("names", [["D", "Q"], ["CLK", "Q"]])
def test_missing_label_fails(tmp_path, names):
    path = labelled(tmp_path / "flop.gds", names)
    with pytest.raises(SystemExit, match="has no label"):
        swap_labels.swap(str(path), "D", "CLK")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        swap_labels.swap(str(tmp_path / "none.gds"), "D", "CLK")
