# ------------------------------------------------------------------
# test_grid.py   routing grid of a placed cell
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from tapbank import ROOT, dly
from tapbank.drawing import to_dbu
from tapbank.errors import DrawError, RuleError
from tapbank.grid import Geometry, PinPlan, gap, grid_columns
from tapbank.report import grid_of
from tapbank.rules import load_rules
from tapbank.spec import load_spec

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def spec():
    return load_spec()


@pytest.fixture(scope="module")
def dly_grid(rules, spec, made_report):
    """The grid of the placement that make's build recorded."""
    return grid_of(made_report(dly.NAME), dly.NETLIST, dly.PINS, rules, spec)


# ------------------------------------------------------------------
# pitches
# ------------------------------------------------------------------

def test_pitches_come_from_the_rule_table(rules, spec):
    geometry = Geometry(rules, spec, 21)
    assert geometry.column_pitch == to_dbu(rules.derived_value("contacted_poly_pitch")) == 510
    assert geometry.row_pitch == to_dbu(rules.derived_value("routing_row_pitch")) == 500
    assert geometry.margin == 250


@pytest.mark.parametrize("pitch", ["column_pitch", "row_pitch"])
def test_pitch_one_unit_below_its_rule_is_refused(rules, spec, pitch):
    least = getattr(Geometry(rules, spec, 21), pitch)
    with pytest.raises(DrawError, match=pitch.replace("_", " ")):
        Geometry(rules, spec, 21, **{pitch: least - 1})


@pytest.mark.parametrize("pitch", ["column_pitch", "row_pitch"])
def test_pitch_at_its_rule_is_taken(rules, spec, pitch):
    least = getattr(Geometry(rules, spec, 21), pitch)
    assert getattr(Geometry(rules, spec, 21, **{pitch: least}), pitch) == least


def table_with(tmp_path, name, value):
    text = (ROOT / "rules" / "rule_table.toml").read_text()
    start = text.index(f'[rule."{name}"]')
    changed = re.sub(r"(?m)^value   = [\d.]+$", f"value   = {value}", text[start:], count=1)
    table = tmp_path / "rule_table.toml"
    table.write_text(text[:start] + changed)
    return load_rules(table)


@pytest.mark.parametrize("wide, refused", [(0.285, True), (0.29, False)])
def test_metal1_pad_wider_than_a_wide_line_is_refused(tmp_path, spec, wide, refused):
    rules = table_with(tmp_path, "M1.e_w", wide)
    if refused:
        with pytest.raises(DrawError, match="Metal1 pad of 290 nm is a wide line in M1.e, which starts above 285 nm"):
            Geometry(rules, spec, 21)
    else:
        assert Geometry(rules, spec, 21).m1_pad == 290


def test_first_and_last_rows_keep_m1e_from_the_rails(dly_grid):
    geometry = dly_grid.geometry
    half = geometry.m1_pad_height // 2
    assert min(dly_grid.rows) - half - geometry.vss_rail[1] >= geometry.m1_wide_space
    assert geometry.vdd_rail[0] - (max(dly_grid.rows) + half) >= geometry.m1_wide_space


def test_rule_missing_from_the_table_fails_the_generator(tmp_path, spec):
    table = tmp_path / "rule_table.toml"
    text = (ROOT / "rules" / "rule_table.toml").read_text()
    start = text.index('[rule."M2.c1"]')
    end = text.index("[rule.", start + 1)
    table.write_text(text[:start] + text[end:])
    with pytest.raises(RuleError, match="rule M2.c1 is not in"):
        Geometry(load_rules(table), spec, 21)


# ------------------------------------------------------------------
# columns, rows and fixed shapes
# ------------------------------------------------------------------

def test_no_column_within_the_edge_margin(dly_grid):
    geometry = dly_grid.geometry
    assert min(dly_grid.columns) >= geometry.margin
    assert max(dly_grid.columns) <= geometry.width - geometry.margin
    assert min(dly_grid.columns) - dly_grid.geometry.column_pitch < geometry.margin


def test_owned_track_is_a_column(dly_grid, spec):
    assert to_dbu(spec.track["TD"].x) in dly_grid.columns


def test_line_track_is_a_row(dly_grid, spec):
    assert to_dbu(spec.track["T2"].y) in dly_grid.rows


def test_metal2_near_a_track_shape_carries_its_net_only(dly_grid):
    space = dly_grid.geometry.m2_space
    tracks = [fixed for fixed in dly_grid.tracks if fixed.layer == "Metal2"]
    assert {fixed.group for fixed in tracks} == {"T1", "T2", "TD"}
    for fixed in tracks:
        for element in dly_grid.elements:
            others = [net for net in element.nets if net != fixed.net]
            if others:
                assert all(gap(box, fixed.box) >= space for box in element.on("Metal2")), \
                    f"element {element.index} of {others} is within M2.b of {fixed.group}"


def test_line_landings_keep_metal3_space(dly_grid):
    wires = [fixed for fixed in dly_grid.tracks if fixed.layer == "Metal3"]
    space = to_dbu(load_rules().value("M3.b"))
    for index, first in enumerate(wires):
        for second in wires[index + 1:]:
            if first.net != second.net:
                assert gap(first.box, second.box) >= space


def test_poly_contact_sites_keep_their_rules(dly_grid):
    geometry = dly_grid.geometry
    for sites in dly_grid.contact_sites.values():
        for site in sites:
            element = dly_grid.elements[site]
            cont = element.on("Cont")[0]
            pad  = element.on("GatPoly")[0]
            assert all(gap(cont, box) >= geometry.cont_to_activ for box in dly_grid.devices.activ)
            assert all(gap(pad, box) >= geometry.poly_to_activ for box in dly_grid.devices.activ)
            assert all(gap(cont, fixed.box) >= geometry.cont_space for fixed in dly_grid.devices.contacts)


def test_every_gate_has_a_contact_site(dly_grid):
    assert sorted(dly_grid.contact_sites) == sorted(dly_grid.devices.gates)
    assert all(dly_grid.contact_sites[index] for index in dly_grid.contact_sites)


def test_two_owned_tracks_fail(rules, spec):
    pins = dict(dly.PINS)
    pins["BL"] = pins["TP"].__class__("OUTPUT", "BL")
    with pytest.raises(DrawError, match="owns one Metal2 track"):
        grid_columns("two_tracks", Geometry(rules, spec, 21), spec, pins)


# ------------------------------------------------------------------
# pin access
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def latch_grid(case_layouts):
    return case_layouts["tristate_latch"].grid


def test_every_router_pin_has_access_nodes(latch_grid):
    assert sorted(latch_grid.access) == ["D", "G", "RE"]
    assert all(latch_grid.access[net] for net in latch_grid.access)


def test_access_reserves_the_metal2_above_and_a_free_jog(latch_grid, spec):
    grid = latch_grid
    pitch = to_dbu(spec.tracks.metal2_pitch)
    taken = {to_dbu(spec.track[name].x) for name in ("TD", "BL")}
    for net, options in grid.access.items():
        for node, track, reserved in options:
            x, y = grid.elements[node].at
            assert track % pitch == 0 and track not in taken
            assert grid.node_at[("Metal2", x, y)] in reserved
            half = grid.geometry.m2_pad // 2
            jog = type(grid.elements[node].shapes[0][1])(min(x, track) - half, y - half,
                                                         max(x, track) + half, y + half)
            for fixed in grid.fixed:
                if fixed.layer == "Metal2" and fixed.net != net:
                    assert gap(jog, fixed.box) >= grid.geometry.m2_space


def test_cell_too_narrow_for_its_own_track_fails(rules, spec):
    pins = {"BL": PinPlan("OUTPUT", "BL")}
    track = round(spec.track.BL.x * 1000)
    sites = track // 480
    assert grid_columns("probe", Geometry(rules, spec, sites + 1), spec, pins)[1] == track
    with pytest.raises(DrawError, match=f"probe: track BL at x = {track} nm lies outside the columns of a "
                                        f"{sites * 480} nm cell"):
        grid_columns("probe", Geometry(rules, spec, sites), spec, pins)
