# ------------------------------------------------------------------
# test_lines.py   extracted bank lines and their bench
# ------------------------------------------------------------------
import math
import re

import klayout.db as kdb
import pytest

from conftest import BUILD
from tapbank import ROOT
from tapbank.block import linebench, lines
from tapbank.block.bank import LOCK_STAGES, TAPS, Plan
from tapbank.spice import corners_of, header

LINES   = BUILD / "lines" / "tdc_bank16_lines.spice"
BLOCK   = BUILD / "tdc_bank16" / "tdc_bank16.gds"
LIMITS  = ROOT / "signoff" / "tapbank.limits.toml"
COUNT   = 4


def device_count(path):
    return sum(1 for line in path.read_text().splitlines() if line.startswith("X"))


# ------------------------------------------------------------------
# make's extraction
# ------------------------------------------------------------------

def test_made_lines_name_every_probe():
    body = LINES.read_text().splitlines()
    found = lines.nodes(body)
    wanted = {f"tap_{index}" for index in range(1, TAPS + 1)} | {f"line_hop_{index}" for index in range(1, TAPS + 1)}
    wanted |= {"line_out", "hit", "replica_in", "vctrl", "VDD", "VSS"}
    wanted |= {f"replica_tap_{stage}" for stage in LOCK_STAGES} | {f"lock_{stage}" for stage in LOCK_STAGES}
    assert wanted <= found
    assert linebench.clocks_of(LINES)


def test_made_lines_hold_the_rows_devices_and_no_more():
    # 17 line stages, 12 replica stages, 16 flops and two kit buffers
    stages = device_count(BUILD / "extracted" / "tdc_dly_1.spice")
    flops = device_count(BUILD / "extracted" / "tdc_dff_1.spice")
    assert device_count(LINES) == 29 * stages + 16 * flops + 2 * 4


def test_made_lines_mark_every_transistor_extracted():
    devices = [line for line in LINES.read_text().splitlines() if line.startswith("X")]
    assert devices and all(line.endswith(" pre_layout=0") for line in devices)


def test_block_without_a_slice_fails(tmp_path):
    layout = kdb.Layout()
    layout.read(str(BLOCK))
    top = layout.top_cell()
    victim = next(instance for instance in top.each_inst() if instance.cell.name == "tdc_dff_1")
    victim.delete()
    copy = tmp_path / "tdc_bank16.gds"
    layout.write(str(copy))
    with pytest.raises(lines.LinesError, match="no drawn instance for flop_"):
        lines.lines_layout(copy, Plan())


def test_missing_block_fails(tmp_path):
    with pytest.raises(lines.LinesError, match="missing"):
        lines.extract(tmp_path / "none.gds", tmp_path)


# ------------------------------------------------------------------
# netlist steps
# ------------------------------------------------------------------

def test_nets_that_only_capacitors_touch_go_to_ground():
    body = ["X0 a b VSS VSS sg13_lv_nmos w=1u l=0.13u", "C0 a cut 1f", "C1 cut other 1f", "C2 tap_1 cut 1f"]
    assert lines.grounded(body, {"tap_1"}) == ["X0 a b VSS VSS sg13_lv_nmos w=1u l=0.13u", "C0 a 0 1f", "C2 tap_1 0 1f"]


def test_transistors_are_marked_once_and_nothing_else():
    body = ["X0 a b c d sg13_lv_pmos w=1u", "X1 a b c d sg13_lv_nmos w=1u pre_layout=0", "C0 a b 1f", "X2 a b sub"]
    assert lines.post_layout(body) == ["X0 a b c d sg13_lv_pmos w=1u pre_layout=0",
                                       "X1 a b c d sg13_lv_nmos w=1u pre_layout=0", "C0 a b 1f", "X2 a b sub"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no single subcircuit"),
    (".subckt tdc_bank16_lines a b\n+ c\nX0 a b c d sg13_lv_nmos\n", "has no end"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(lines.LinesError, match=message):
        lines.flat_body(text)


def test_body_drops_the_header_and_its_continuations():
    text = ".subckt tdc_bank16_lines a b\n+ c d\nX0 a b c d sg13_lv_nmos\nC0 a 0 1f\n.ends\n.end\n"
    assert lines.flat_body(text) == ["X0 a b c d sg13_lv_nmos", "C0 a 0 1f"]


# ------------------------------------------------------------------
# bench figures
# ------------------------------------------------------------------

def line_times(stage, crossing, first=1000.0):
    """Hop times of a line whose stages take stage ps and crossing ps after every n-th."""
    times, now = [], first
    for index in range(1, TAPS + 1):
        now += crossing if index % COUNT == 0 else stage
        times.append(now)
    return times


@pytest.mark.parametrize("crossing, expected", [(202.02, 1.01), (197.98, -1.01), (200.0, 0.0)])
def test_hop_equality_both_senses(crossing, expected):
    # Stage 1 is left out, so the crossing stages are 4, 8, 12 and 16.
    mean_crossing, mean_other, percent = linebench.hop_equality(line_times(200.0, crossing), COUNT)
    assert mean_crossing == pytest.approx(crossing)
    assert mean_other == pytest.approx(200.0)
    assert percent == pytest.approx(expected, abs=1e-6)


def test_hop_equality_needs_sixteen_hops_in_order():
    with pytest.raises(linebench.BenchError, match="15 hop times"):
        linebench.hop_equality(line_times(200.0, 200.0)[:-1], COUNT)
    times = line_times(200.0, 200.0)
    times[5], times[6] = times[6], times[5]
    with pytest.raises(linebench.BenchError, match="no later"):
        linebench.hop_equality(times, COUNT)


def test_tap_delays_run_from_each_tap_to_the_next():
    taps = [1000.0 + 200 * index for index in range(TAPS + 1)]
    assert linebench.tap_delays(taps) == [200.0] * TAPS
    with pytest.raises(linebench.BenchError, match="16 tap times"):
        linebench.tap_delays(taps[:-1])


@pytest.mark.parametrize("values, expected", [([0.5, -0.7], -0.7), ([-0.7, 0.5], -0.7), ([0.7, -0.5], 0.7),
                                              ([-0.5, 0.7], 0.7)])
def test_worst_edge_is_the_farthest_from_zero_in_either_order(values, expected):
    assert linebench.worst(values) == expected


def results(stage=200e-12, crossing=202e-12, replica=(1.0e-9, 3.0e-9)):
    found = {}
    for edge, start in (("rise", 1e-9), ("fall", 7e-9)):
        hops = line_times(stage, crossing, first=start)
        for index, time in enumerate(hops, 1):
            found[f"{edge}_line_hop_{index}"] = time
            found[f"{edge}_tap_{index}"] = time + 100e-12
        found[f"{edge}_line_out"] = hops[-1] + 300e-12
        found[f"{edge}_lock_{LOCK_STAGES[0]}"] = start + replica[0]
        found[f"{edge}_lock_{LOCK_STAGES[1]}"] = start + replica[1]
        found.update({f"{edge}_p1": start + 1e-10, f"{edge}_p2": start + 3e-10,
                      f"{edge}_c1": start + 1e-10, f"{edge}_c2": start + 3.02e-10})
    return found


def test_figures_of_a_known_line():
    printed = linebench.figures(results(), COUNT)
    assert printed["hop_equality_pct"] == pytest.approx(1.0)
    assert printed["replica_span_ps"] == pytest.approx(2000.0)
    assert printed["replica_stage_ps"] == pytest.approx(200.0)
    assert printed["hop_equality_second_pct"] == pytest.approx(1.0)
    assert printed["tap_to_tap_rise_1_ps"] == pytest.approx(200.0)


def test_replica_lock_pins_in_the_wrong_order_fail():
    with pytest.raises(linebench.BenchError, match="no later"):
        linebench.figures(results(replica=(3.0e-9, 1.0e-9)), COUNT)


@pytest.mark.parametrize("key, value, message", [
    ("rise_tap_3", None, "no rise time for tap_3"),
    ("fall_lock_11", math.nan, "fall time of lock_11 is nan"),
    ("rise_c2", -1.0, "rise time of c2 is -1.0"),
])
def test_missing_or_garbled_crossing_fails(key, value, message):
    found = results()
    if value is None:
        del found[key]
    else:
        found[key] = value
    with pytest.raises(linebench.BenchError, match=re.escape(message)):
        linebench.figures(found, COUNT)


def test_deck_without_clock_line_fails(tmp_path):
    path = tmp_path / "lines.spice"
    path.write_text("* no clocks\nC0 a 0 1f\n")
    with pytest.raises(linebench.BenchError, match="no clock line"):
        linebench.clocks_of(path)


# ------------------------------------------------------------------
# against the second simulation
# ------------------------------------------------------------------

def test_unstubbed_line_agrees_with_the_second_simulation(tmp_path):
    # The stubs are cut out of a copy of the block, so the crossing stages
    # are slower by what the cap's T2 adds, which the bench's second
    # simulation measures on two abutted stages.
    layout = kdb.Layout()
    layout.read(str(BLOCK))
    top = layout.top_cell()
    metal3 = layout.layer(30, 0)
    for _, _, left, bottom, right, top_edge in Plan().hop_stubs():
        box = kdb.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top_edge * 1000))
        region = kdb.Region(top.shapes(metal3)) - kdb.Region(box)
        top.shapes(metal3).clear()
        top.shapes(metal3).insert(region)
    copy = tmp_path / "tdc_bank16.gds"
    layout.write(str(copy))
    netlist = lines.extract(copy, tmp_path / "lines")
    corner = next(corner for corner in corners_of(LIMITS) if corner.name == "tt")
    head = tmp_path / "header.spice"
    head.write_text(header(corner))
    printed = linebench.measure(str(head), str(BUILD / "extracted" / "tdc_dly_1.spice"), tmp_path / "run",
                                corner.vdd, corner.params["vctrl_data"], lines=netlist)
    routed, second = printed["hop_equality_pct"], printed["hop_equality_second_pct"]
    assert routed * second > 0
    assert 0.6 <= routed / second <= 1.6, (routed, second)
    # ten stages of the replica against ten of the second simulation's plain stage
    assert printed["replica_span_ps"] == pytest.approx(2000.0, rel=0.05)


def test_stub_places_are_cut_from_the_unstubbed_copy():
    # The stubs that the copy above loses are drawn in make's block.
    layout = kdb.Layout()
    layout.read(str(BLOCK))
    metal3 = kdb.Region(layout.top_cell().shapes(layout.layer(30, 0)))
    for _, _, left, bottom, right, top_edge in Plan().hop_stubs():
        box = kdb.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top_edge * 1000))
        assert (kdb.Region(box) - metal3).is_empty()
