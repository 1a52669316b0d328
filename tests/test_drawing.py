# ------------------------------------------------------------------
# test_drawing.py   GDS and LEF writer of the drawing layer
# ------------------------------------------------------------------
import pytest

from tapbank import build
from tapbank.drawing import Box, Cell, to_dbu
from tapbank.errors import DrawError, RuleError, SpecError, TapbankError
from tapbank.rules import load_rules
from tapbank.spec import load_spec


@pytest.fixture(scope="module")
def inputs():
    return load_rules(), load_spec()


def test_same_inputs_give_same_bytes(inputs, tmp_path):
    rules, spec = inputs
    for run in ("first", "second"):
        build.build("tdc_cap", rules, spec, tmp_path / run / "gds", tmp_path / run / "lef")

    for view in ("gds/tdc_cap.gds", "lef/tdc_cap.lef"):
        assert (tmp_path / "first" / view).read_bytes() == (tmp_path / "second" / view).read_bytes()


def test_off_grid_length_fails():
    assert to_dbu(0.005) == 5
    with pytest.raises(DrawError, match="not on the"):
        to_dbu(0.0005)


def test_empty_box_fails():
    with pytest.raises(DrawError, match="empty box"):
        Box(10, 0, 10, 5)


def test_pin_without_pin_layer_fails():
    cell = Cell("probe", 480, 3780)
    with pytest.raises(DrawError, match="no pin layer"):
        cell.add_pin("A", "INPUT", "Activ", Box(0, 0, 100, 100))


def test_unknown_layer_fails():
    cell = Cell("probe", 480, 3780)
    with pytest.raises(DrawError, match="unknown layer"):
        cell.add("Metal9", Box(0, 0, 100, 100))


def test_lef_lists_pins_and_obstructions():
    cell = Cell("probe", 960, 3780)
    cell.add_pin("A", "INPUT", "Metal1", Box(100, 1000, 300, 1400))
    cell.add("Metal1", Box(500, 1000, 700, 1400))
    cell.add("Activ", Box(500, 1000, 700, 1400))
    text = cell.lef_text()

    assert "SIZE 0.96 BY 3.78 ;" in text
    assert "PIN A" in text and "RECT 0.1 1 0.3 1.4 ;" in text
    obstruction = text.split("  OBS")[1]
    assert "RECT 0.5 1 0.7 1.4 ;" in obstruction
    assert text.count(" RECT ") == 2


def test_failed_write_leaves_nothing(tmp_path):
    cell = Cell("probe", 480, 3780)
    target = tmp_path / "probe.lef"

    def broken(temporary):
        raise OSError("disk full")

    from tapbank.files import replace_file
    with pytest.raises(OSError):
        replace_file(target, broken)
    assert list(tmp_path.iterdir()) == []


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(RuleError, match="rule table missing"):
        load_rules(tmp_path / "absent.toml")


def test_missing_spec_fails(tmp_path):
    with pytest.raises(SpecError, match="slice spec missing"):
        load_spec(tmp_path / "absent.toml")


def test_unknown_cell_fails(inputs, tmp_path):
    rules, spec = inputs
    with pytest.raises(TapbankError, match="no generator"):
        build.build("tdc_nothing", rules, spec, tmp_path, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_build_command_fails_cleanly_on_bad_rules(tmp_path, capsys):
    garbled = tmp_path / "rule_table.toml"
    garbled.write_text("grid = [\n")
    status = build.main(["tdc_cap", "--rules", str(garbled), "--gds-dir", str(tmp_path / "gds"),
                         "--lef-dir", str(tmp_path / "lef")])
    assert status == 1
    assert "not TOML" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
