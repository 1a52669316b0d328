# ------------------------------------------------------------------
# test_block.py   tdc_bank16 sources, run, census and sweep
# ------------------------------------------------------------------
import re
import shutil
import subprocess
from fractions import Fraction

import pytest

from conftest import BUILD
from tapbank import ROOT
from tapbank.block import bank, census, kitbank, placed, routed, sweep
from tapbank.errors import SpecError
from tapbank.kit import kit_file
from tapbank.spec import load_spec

SOURCES   = ROOT / "block" / "tdc_bank16"
CASES     = ROOT / "tests" / "cases" / "block"
FAULT     = ROOT / "tests" / "faults" / "stop_from_hit.patch"
RUN       = routed.Run(BUILD / "tdc_bank16")
PERIPHERY = BUILD / "tdc_bank16" / "periphery.v"


def spec_with(tmp_path, old, new):
    text = (ROOT / "spec" / "slice_spec.toml").read_text()
    assert old in text, old
    path = tmp_path / "slice_spec.toml"
    path.write_text(text.replace(old, new))
    return load_spec(path)


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------
# sources written from the slice spec
# ------------------------------------------------------------------

def test_committed_sources_follow_the_slice_spec():
    assert bank.main(["--check"]) == 0


@pytest.mark.parametrize("value", ["0", "-1", '"4"', "true", "2.5", "13"])
def test_malformed_slice_count_fails(tmp_path, value):
    spec = spec_with(tmp_path, "max_slices_between_caps = 4", f"max_slices_between_caps = {value}")
    with pytest.raises(SpecError, match="max_slices_between_caps"):
        bank.Plan(spec)


@pytest.mark.parametrize("count", [3, 4, 6])
def test_every_slice_count_gives_a_complete_bank(tmp_path, count):
    spec = spec_with(tmp_path, "max_slices_between_caps = 4", f"max_slices_between_caps = {count}")
    plan = bank.Plan(spec)
    path = tmp_path / "tdc_bank16.v"
    path.write_text(bank.netlist_text(plan))
    assert census.problems(census.read_netlist(path, "tdc_bank16")) == []
    places = tmp_path / "slices.tcl"
    places.write_text(bank.places_text(plan))
    assert placed.column_problems(placed.read_places(places), count, plan.pitch) == []


def test_caps_stand_after_every_nth_slice_and_at_the_row_ends():
    plan = bank.Plan()
    line = sorted(place.site for place in plan.places if place.row == bank.ROW_LINE and place.cell == "tdc_cap")
    expected = [plan.cap_sites[column] for column in (8, 12, 16, 17)]
    assert line == expected
    for row in range(bank.ROW_FLOP, bank.ROW_WORD + bank.WORDS):
        assert sorted(place.site for place in plan.places if place.row == row and place.cell == "tdc_cap") == expected


def test_fill_under_the_line_end_stage_is_one_pitch_wide():
    plan = bank.Plan()
    widths = dict(bank.FILL_CELLS)
    for row in range(bank.ROW_FLOP, bank.ROW_WORD + bank.WORDS):
        fills = [place for place in plan.fills if place.row == row]
        assert sum(widths[place.cell] for place in fills) == plan.pitch
        assert min(place.site for place in fills) == plan.column_site(bank.TAPS + 1)


def test_lock_buffers_stand_alike_beside_their_taps():
    plan = bank.Plan()
    buffers = {place.instance: place for place in plan.places if place.cell == bank.LOCK_BUFFER}
    offsets = {buffers[f"lock_buffer_{stage}"].site - plan.column_site(stage) for stage in bank.LOCK_STAGES}
    assert len(offsets) == 1


def test_vctrl_wires_join_the_pin_to_both_first_caps():
    plan = bank.Plan()
    x0 = plan.core()[0]
    pins = {name: y for name, _, y in plan.edge_pins()}
    ends = {(x2, (y1 + y2) / 2) for _, _, y1, x2, y2 in plan.vctrl_wires() if x2 == x0}
    assert {round(y, 3) for _, y in ends} == {pins["vctrl"], plan.track_y(bank.ROW_REPLICA, plan.t1_y)}


# The buffer's X runs from 1.31 to 1.6 um in the kit's LEF, so a track three
# sites in lies over it.
KIT_BUFFER_X = (1.31, 1.6)


def test_lock_pins_stand_alike_under_their_buffers():
    plan = bank.Plan()
    buffers = {place.instance.rsplit("_", 1)[1]: plan.site_x(place.site) for place in plan.places
               if place.cell == bank.LOCK_BUFFER}
    pins = {name: (layer, x) for name, layer, x in plan.foot_pins()}
    assert sorted(pins) == [f"lock_{stage}" for stage in sorted(buffers, key=int)]
    offsets = set()
    for stage, left in buffers.items():
        layer, x = pins[f"lock_{stage}"]
        assert layer == "Metal2"
        assert round(x / 0.48, 6) == round(x / 0.48)
        assert KIT_BUFFER_X[0] < x - left < KIT_BUFFER_X[1]
        offsets.add(round(x - left, 3))
    assert len(offsets) == 1


def test_lock_pins_leave_the_west_edge():
    text = (SOURCES / "pins.tcl").read_text()
    assert "lock_" not in text.split("set_io_pin_constraint", 1)[1]


# ------------------------------------------------------------------
# census of the bank's netlist
# ------------------------------------------------------------------

def source_census(path=SOURCES / "tdc_bank16.v"):
    return census.problems(census.read_netlist(path, "tdc_bank16"))


def test_source_netlist_holds_the_rows():
    assert source_census() == []


@pytest.mark.parametrize("old, new, problem", [
    ("    tdc_dff_1       flop_16          (.D(tap_16), .CLK(sample_clock), .Q(sample_16));\n", "",
     "15 flops, not 16"),
    ("(.A(line_hop_16), .Z(line_hop_17), .TP(line_out)", "(.A(line_hop_15), .Z(line_hop_17), .TP(line_out)",
     "net line_hop_15 drives 2 delay stages"),
    ("    sg13g2_sighold  bitline_keeper_5 (.SH(bitline_5));\n", "",
     "bitline bitline_5 has 0 keepers and 1 output buffers"),
    ("sg13g2_sighold  bitline_keeper_5 (.SH(bitline_5))", "sg13g2_sighold  bitline_keeper_5 (.SH(sample_5))",
     "keeper bitline_keeper_5 holds sample_5, which no latch bit drives"),
    ("sample_clock_buffer (.A(stop)", "sample_clock_buffer (.A(hit)", "flops clocked from the line net hit"),
    ("(.A(replica_tap_11), .X(lock_11))", "(.A(replica_tap_1), .X(lock_11))",
     "replica stage 11 drives 0 loads, not one sg13g2_buf_1"),
    (".BL(bitline_7));\n    tdc_latrd_1     word0_8", ".BL(bitline_6));\n    tdc_latrd_1     word0_8",
     "bitline bitline_6 has 5 latch bits, not 4"),
])
def test_census_names_each_missing_or_wrong_part(tmp_path, old, new, problem):
    assert problem in source_census(edited(tmp_path, SOURCES / "tdc_bank16.v", old, new))


def test_line_end_stage_must_drive_the_line_output(tmp_path):
    path = edited(tmp_path, SOURCES / "tdc_bank16.v", ".TP(line_out)", ".TP(tap_17)")
    assert "the line-end stage line_end does not drive line_out" in source_census(path)


@pytest.mark.parametrize("old, new, message", [
    ("    tdc_cap         flop_cap_8       ();", "    tdc_cap flop_cap_8 (.VCTRL(a b));", "not one net"),
    ("    tdc_cap         flop_cap_8       ();", "    flop_cap_8 = 1;", "statement not understood"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(census.CensusError, match=message):
        census.read_netlist(edited(tmp_path, SOURCES / "tdc_bank16.v", old, new), "tdc_bank16")


def test_missing_netlist_or_module_fails(tmp_path):
    with pytest.raises(census.CensusError, match="missing"):
        census.read_netlist(tmp_path / "none.v", "tdc_bank16")
    with pytest.raises(census.CensusError, match="no module"):
        census.read_netlist(SOURCES / "tdc_bank16.v", "tdc_bank8")


# ------------------------------------------------------------------
# router tracks against the spec
# ------------------------------------------------------------------

def test_track_script_follows_the_slice_spec():
    assert placed.track_problems(placed.read_tracks(SOURCES / "make_tracks.tcl"), load_spec()) == []


@pytest.mark.parametrize("old, new, problem", [
    ("Metal2    -x_offset 0.0  -x_pitch 0.48", "Metal2    -x_offset 0.0  -x_pitch 0.485",
     "Metal2 x_pitch is 0.485 um, the slice spec's is 0.48 um"),
    ("Metal2    -x_offset 0.0  -x_pitch 0.48", "Metal2    -x_offset 0.0  -x_pitch 0.475",
     "Metal2 x_pitch is 0.475 um, the slice spec's is 0.48 um"),
    ("Metal3    -x_offset 0.0  -x_pitch 0.42 -y_offset 0.0  -y_pitch 0.42",
     "Metal3    -x_offset 0.0  -x_pitch 0.42 -y_offset 0.0  -y_pitch 0.425",
     "Metal3 y_pitch is 0.425 um, the slice spec's is 0.42 um"),
    ("Metal3    -x_offset 0.0  -x_pitch 0.42 -y_offset 0.0 ", "Metal3    -x_offset 0.0  -x_pitch 0.42 -y_offset 0.005 ",
     "Metal3 y_offset is 0.005 um, the slice spec's is 0 um"),
])
def test_track_one_grid_step_off_fails(tmp_path, old, new, problem):
    tracks = placed.read_tracks(edited(tmp_path, SOURCES / "make_tracks.tcl", old, new))
    assert placed.track_problems(tracks, load_spec()) == [problem]


def test_track_script_without_metal3_fails(tmp_path):
    text = "\n".join(line for line in (SOURCES / "make_tracks.tcl").read_text().splitlines()
                     if not line.startswith("make_tracks Metal3"))
    path = tmp_path / "make_tracks.tcl"
    path.write_text(text)
    assert placed.track_problems(placed.read_tracks(path), load_spec()) == \
        ["Metal3 has no y_pitch", "Metal3 has no y_offset"]


@pytest.mark.parametrize("line", ["make_tracks Metal2 -x_pitch", "make_tracks Metal2 -x_pitch half", "puts tracks"])
def test_garbled_track_script_fails(tmp_path, line):
    path = tmp_path / "make_tracks.tcl"
    path.write_text(line + "\n")
    with pytest.raises(placed.PlacedError):
        placed.read_tracks(path)


# ------------------------------------------------------------------
# slice places
# ------------------------------------------------------------------

def components_text(places, moved=None, status="FIRM"):
    rows = []
    for name, (cell, x, y, orient) in sorted(places.items()):
        if name == moved:
            x += Fraction(48, 100)
        rows.append(f"- {name} {cell} + {status} ( {int(x * 1000)} {int(y * 1000)} ) {placed.ORIENTS[orient]} ;")
    return ("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\n"
            f"COMPONENTS {len(rows)} ;\n" + "\n".join(rows) + "\nEND COMPONENTS\nEND DESIGN\n")


@pytest.fixture
def places():
    return placed.read_places(SOURCES / "slices.tcl")


def test_places_in_the_script_match_the_plan(places):
    plan = bank.Plan()
    assert len(places) == len(plan.places) + len(plan.fills)
    assert placed.column_problems(places, plan.count, plan.pitch) == []


def test_components_at_the_script_places_pass(tmp_path, places):
    path = tmp_path / "bank.def"
    path.write_text(components_text(places))
    assert placed.place_problems(places, placed.read_components(path)) == []


def test_one_moved_slice_fails(tmp_path, places):
    path = tmp_path / "bank.def"
    path.write_text(components_text(places, moved="word2_9"))
    found = placed.place_problems(places, placed.read_components(path))
    assert len(found) == 1 and found[0].startswith("word2_9: at (")


def test_a_slice_the_placer_may_move_fails(tmp_path, places):
    path = tmp_path / "bank.def"
    path.write_text(components_text(places, status="PLACED"))
    assert "line_5: PLACED, not fixed" in placed.place_problems(places, placed.read_components(path))


def test_a_flipped_slice_fails(tmp_path, places):
    flipped = dict(places)
    cell, x, y, _ = flipped["flop_7"]
    flipped["flop_7"] = (cell, x, y, "R0")
    path = tmp_path / "bank.def"
    path.write_text(components_text(flipped))
    assert placed.place_problems(places, placed.read_components(path)) == ["flop_7: orientation N, not FS (MX)"]


@pytest.mark.parametrize("text, message", [
    ("VERSION 5.8 ;\n", "no units or no COMPONENTS"),
    ("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n- a\n b c ;\nEND COMPONENTS\n", "not understood"),
])
def test_garbled_def_fails(tmp_path, text, message):
    path = tmp_path / "bank.def"
    path.write_text(text)
    with pytest.raises(placed.PlacedError, match=message):
        placed.read_components(path)


def test_garbled_placement_list_fails(tmp_path):
    path = edited(tmp_path, SOURCES / "slices.tcl", "{line_5 ", "{line_5 tdc_dly_1 ")
    with pytest.raises(placed.PlacedError, match="not understood"):
        placed.read_places(path)


def test_cap_column_out_of_step_fails(tmp_path, places):
    moved = dict(places)
    cell, x, y, orient = moved["flop_cap_8"]
    moved["flop_cap_8"] = (cell, x + Fraction(912, 100), y, orient)
    found = placed.column_problems(moved, 4, 19)
    assert any(line.startswith(f"row at y = {float(y):.3f} um: caps at sites") for line in found), found


def test_five_slices_between_caps_fail(places):
    moved = {name: entry for name, entry in places.items() if name != "word1_cap_12"}
    found = placed.column_problems(moved, 4, 19)
    assert any("does not abut" in line for line in found) or any("5 slice columns" in line for line in found)


# ------------------------------------------------------------------
# periphery in Icarus
# ------------------------------------------------------------------

def run_periphery(tmp_path, rtl=SOURCES / "periphery.v"):
    models = [kit_file(path) for path in sweep.KIT_MODELS]
    compiled = tmp_path / "periphery_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "periphery_tb", "-o", str(compiled),
                    str(CASES / "periphery_tb.v"), str(rtl)] + [str(path) for path in models],
                   check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout


def test_periphery_fills_words_in_turn_and_raises_one_read_enable(tmp_path):
    output = run_periphery(tmp_path)
    assert "periphery: 23 checks, 0 errors" in output, output


def test_periphery_bench_catches_a_pointer_that_stands_still(tmp_path):
    rtl = edited(tmp_path, SOURCES / "periphery.v", "write_pointer <= write_pointer + 2'd1;",
                 "write_pointer <= write_pointer;")
    output = run_periphery(tmp_path, rtl)
    assert "FAIL gate at stop" in output and "0 errors" not in output


# ------------------------------------------------------------------
# make's run
# ------------------------------------------------------------------

def test_made_run_passes():
    assert routed.problems(RUN) == []


def test_made_slices_stand_at_their_script_places(places):
    assert placed.place_problems(places, placed.read_components(RUN.definition)) == []


def test_made_run_with_one_moved_slice_fails(tmp_path, places):
    text = RUN.definition.read_text()
    match = re.search(r"- line_9 tdc_dly_1 \+ (\w+) \( (\d+) (\d+) \)", text)
    assert match, "line_9 not in the routed DEF"
    moved = text.replace(match.group(0), f"- line_9 tdc_dly_1 + {match.group(1)} ( {int(match.group(2)) + 480} {match.group(3)} )")
    path = tmp_path / "6_final.def"
    path.write_text(moved)
    assert placed.place_problems(places, placed.read_components(path)) == \
        [f"line_9: at ({(int(match.group(2)) + 480) / 1000:.3f}, {int(match.group(3)) / 1000:.3f}), "
         f"not at ({int(match.group(2)) / 1000:.3f}, {int(match.group(3)) / 1000:.3f})"]


def test_routed_netlist_holds_the_rows():
    assert census.problems(census.read_netlist(RUN.netlist, "tdc_bank16")) == []


# ------------------------------------------------------------------
# the hit against the stop
# ------------------------------------------------------------------

def test_routed_code_advances_one_tap_a_hop(tmp_path):
    lines, taps = sweep.simulate([RUN.netlist], tmp_path)
    samples = sweep.read_samples(lines)
    assert sweep.problems(samples, taps) == []


def test_sweep_span_against_the_liberty_arcs(tmp_path):
    # The span from the first tap to the sixteenth equals the spacing that the
    # Liberty's rising arcs give, added up here over the line's cells.
    lines, _ = sweep.simulate([RUN.netlist], tmp_path)
    samples = sweep.read_samples(lines)
    edges = [next(offset for offset, code in samples if code >= tap) for tap in (1, 16)]
    from tapbank.verilog import cell_timing, read_liberty
    library = read_liberty(sweep.LIBERTY)
    single = cell_timing(library, "tdc_dly_1")
    array = cell_timing(library, "tdc_array_dly")
    count = load_spec().slice.max_slices_between_caps
    hop = single[("Z", "A", "combinational")]["rise"] * 1000
    tp = single[("TP", "A", "combinational")]["rise"] * 1000
    first = array[("TP1", "n0", "combinational")]["rise"] * 1000
    through = array[(f"n{count}", "n0", "combinational")]["rise"] * 1000
    sixteenth = through + (16 - count - 1) * hop + tp
    assert abs((edges[1] - edges[0]) - (sixteenth - first)) <= sweep.SWEEP_STEP


def test_stop_taken_from_the_hit_fails_the_sweep(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(SOURCES, copy / "block" / "tdc_bank16")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    patched = copy / "block" / "tdc_bank16" / "tdc_bank16.v"
    lines, taps = sweep.simulate([patched, PERIPHERY], tmp_path)
    assert sweep.problems(sweep.read_samples(lines), taps) == ["the code runs from 0 to 0, not from 0 to 16"]


def test_unpatched_source_netlist_passes_the_sweep(tmp_path):
    lines, taps = sweep.simulate([SOURCES / "tdc_bank16.v", PERIPHERY], tmp_path)
    assert sweep.problems(sweep.read_samples(lines), taps) == []


def steady(hop, count=sweep.SWEEP_COUNT, step=sweep.SWEEP_STEP, first=300):
    """Samples of an ideal line whose taps rise hop ps apart from first."""
    taps = [first + index * hop for index in range(16)]
    samples = []
    for index in range(count):
        offset = sweep.SWEEP_START + index * step
        samples.append((offset, sum(1 for tap in taps if tap <= offset)))
    return samples, taps


@pytest.mark.parametrize("hop, passes", [(180.0, True), (220.0, True), (178.0, False), (222.0, False)])
def test_mean_hop_limit_both_sides(hop, passes):
    samples, taps = steady(hop, count=200)
    found = sweep.problems(samples, taps)
    assert (found == []) is passes, found


def test_tap_out_of_step_with_the_models_fails():
    samples, taps = steady(200.0, count=200)
    late = list(taps)
    late[5] += sweep.SWEEP_STEP + 1
    assert any(line.startswith("tap 6 came") for line in sweep.problems(samples, late))


@pytest.mark.parametrize("first, second, problem", [(5, 4, "falls from 5 to 4"), (4, 6, "skips from 4 to 6")])
def test_code_that_falls_or_skips_fails(first, second, problem):
    samples, taps = steady(200.0, count=200)
    index = next(i for i, (_, code) in enumerate(samples) if code == 4)
    samples[index] = (samples[index][0], first)
    samples[index + 1] = (samples[index + 1][0], second)
    assert any(problem in line for line in sweep.problems(samples, taps))


@pytest.mark.parametrize("line, message", [
    ("sample 0 -200 " + "0" * 15 + "1" + "0", "not understood"),
    ("sample 0 -200 " + "0" * 15 + "x", "not a level"),
    ("sample 0 -200 " + "0" * 14 + "10", "not a thermometer"),
    ("SDF ERROR: bank.sdf:4: Unable to match ModPath A -> Z", "annotation failed"),
])
def test_garbled_sample_fails(line, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_samples([line], count=1)


def test_missing_samples_fail():
    with pytest.raises(sweep.SweepError, match="0 samples, not 3"):
        sweep.read_samples(["periphery"], count=3)


# ------------------------------------------------------------------
# the block's figures
# ------------------------------------------------------------------

def test_made_figures_agree_with_the_floorplan():
    # The die comes from the floorplan's DIE_AREA and the utilisation is the
    # flow's cell area over the core of CORE_AREA, computed here apart.
    values = routed.figures(RUN)
    text = (SOURCES / "floorplan.mk").read_text()
    die = [float(value) for value in re.search(r"DIE_AREA\s+=\s+(.*)", text).group(1).split()]
    core = [float(value) for value in re.search(r"CORE_AREA\s+=\s+(.*)", text).group(1).split()]
    assert values["die_area_um2"] == pytest.approx((die[2] - die[0]) * (die[3] - die[1]))
    assert values["die_area_tap_um2"] == pytest.approx(values["die_area_um2"] / 16)
    hand = values["cell_area_um2"] / ((core[2] - core[0]) * (core[3] - core[1]))
    assert values["utilisation"] == pytest.approx(hand, abs=0.006)


@pytest.mark.parametrize("name, old, new, what", [
    ("final_log", "% utilization.", "% used.", "design area"),
    ("route_log", "Total wire length = ", "Wire length = ", "wire length"),
    ("definition", "DIEAREA", "DIE", "die area"),
])
def test_figures_without_their_line_fail(tmp_path, name, old, new, what):
    run = routed.Run(tmp_path)
    for attribute in ("final_log", "route_log", "definition"):
        source = getattr(RUN, attribute)
        target = getattr(run, attribute)
        target.parent.mkdir(parents=True, exist_ok=True)
        text = source.read_text()
        target.write_text(text.replace(old, new) if attribute == name else text)
    with pytest.raises(routed.route_check.RouteError, match=what):
        routed.figures(run)


# ------------------------------------------------------------------
# the kit-cell bank
# ------------------------------------------------------------------

def test_committed_kit_netlist_follows_its_writer():
    assert kitbank.main(["--check"]) == 0


def test_kit_netlist_holds_the_same_rows_of_kit_cells():
    text = (ROOT / "block" / "tdc_bank16_kit" / "tdc_bank16_kit.v").read_text()
    counts = {cell: len(re.findall(rf"^\s+{cell}\s", text, re.M))
              for cell in (kitbank.STAGE, kitbank.FLOP, kitbank.LATCH, kitbank.DRIVER)}
    assert counts == {kitbank.STAGE: 17 + 12, kitbank.FLOP: 16, kitbank.LATCH: 64, kitbank.DRIVER: 64}


def arrivals_text(stages):
    return "".join(f"stage {stage}\n(hit_clock ^) r {0.1 * stage:.3f}:{0.1 * stage:.3f} f 0.2:0.2\n"
                   for stage in stages)


def test_kit_arrivals_are_read_per_stage():
    arrivals = kitbank.read_arrivals(arrivals_text(range(1, 18)))
    assert arrivals[3] == (pytest.approx(300.0), pytest.approx(200.0))


@pytest.mark.parametrize("text, message", [
    (arrivals_text(range(1, 17)), r"no arrival for stages \[17\]"),
    ("(hit_clock ^) r 0.1:0.1 f 0.2:0.2\n", "an arrival before any stage"),
])
def test_kit_arrivals_missing_or_out_of_place_fail(text, message):
    with pytest.raises(kitbank.KitError, match=message):
        kitbank.read_arrivals(text)
