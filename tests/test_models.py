# ------------------------------------------------------------------
# test_models.py   ngspice results, Liberty, Verilog and SDF
# ------------------------------------------------------------------
import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from tapbank import ROOT, verilog
from tapbank.characterise import (CELLS, CONSTRAINT_NS, LIMITS, LOADS_PF, NETLIST, SLEWS_NS, CharacteriseError,
                                  Job, collect, split_netlist, worse)
from tapbank.liberty import LibertyError, file_name, hidden_lines, internal, limit_lines
from tapbank.kit import kit_root
from tapbank.spice import MODELS, SpiceError, corners_of, header, parse, run
from tapbank.verilog import VerilogError, cell_timing, groups, model_text, read_liberty, sdf_text

CASE    = ROOT / "tests" / "cases" / "models"
GOOD    = CASE / "good.log"
SMALL   = CASE / "small.lib"
TT      = ROOT / "lib" / "tapbank_tt_1p20V_25C.lib"
FIGURES = ROOT / "build" / "characterise" / "data.json"

CORNER = corners_of(LIMITS)[0]


# ------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------

def test_good_log_gives_every_result():
    results = parse(GOOD.read_text(), GOOD)
    assert len(results) == 6
    assert results["delay_rise_0_0"] == 1.7347e-10
    assert results["energy_fall_0_0"] == 1.85053e-14


def test_engineering_notation_with_a_sign_parses():
    assert parse("@ x -1.5E-12\n", "log") == {"x": -1.5e-12}


@pytest.mark.parametrize("line, message", [
    (" meas tran t_out when v(z)=0.6 rise=1 td=1.95n failed!", "t_out when v(z)=0.6 rise=1 td=1.95n failed!"),
    ("Error: measure  t_out  (WHEN) : out of interval",        "Error: measure  t_out  (WHEN) : out of interval"),
    ("doAnalyses: TRAN:  Timestep too small; time = 2.0125e-09, timestep = 1.25e-22",
                                                               "Timestep too small; time = 2.0125e-09"),
    ("tran simulation(s) aborted",                             "tran simulation(s) aborted"),
    ("@ delay_rise_0_0 ",                                      "cannot read the result line '@ delay_rise_0_0'"),
    ("@ delay_rise_3_3 abc",                                   "result delay_rise_3_3 = abc is not a number"),
    ("@ delay_rise_0_0 1.8E-10",                               "result delay_rise_0_0 given twice"),
], ids=["meas failed", "error", "timestep", "aborted", "no value", "not a number", "twice"])
def test_faulty_log_fails_naming_the_problem(line, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        parse(GOOD.read_text() + line + "\n", GOOD)


def test_clean_log_with_a_failed_return_code_fails():
    with pytest.raises(SpiceError, match="ngspice ended with 1"):
        parse(GOOD.read_text(), GOOD, 1)


# ngspice echoes an overflowed vector as INF and the difference of two as -NAN.
@pytest.mark.parametrize("value", ["INF", "-NAN"])
def test_infinite_or_undefined_value_fails(value):
    with pytest.raises(SpiceError, match="not a finite number"):
        parse(f"@ delay_rise_0_0 {value}\n", "log")


# ------------------------------------------------------------------
# collected figures
# ------------------------------------------------------------------

ARC        = Job("tdc_dly_1",   CORNER, "vctrl_data", "arc",        "a_z")
RELEASE    = Job("tdc_latrd_1", CORNER, "vctrl_data", "arc",        "re_bl_z")
CONSTRAINT = Job("tdc_dff_1",   CORNER, "vctrl_data", "constraint", "setup_rise")


def grid(prefix, base, rows, columns):
    """A result for every point, each one its own so a transposed table shows."""
    return {f"{prefix}_{i}_{j}": base * (1 + i / 10 + j / 100) for i in range(rows) for j in range(columns)}


def arc_results(names=("delay", "transition", "energy")):
    results = {}
    for edge in ("rise", "fall"):
        for name, base in zip(names, (1e-10, 5e-11, 2e-14)):
            results.update(grid(f"{name}_{edge}", base, len(SLEWS_NS), len(LOADS_PF)))
        if "energy" in names:
            rail = 0.0 if edge == "rise" else CORNER.vdd
            results.update({key: rail for key in grid(f"start_{edge}", 0, len(SLEWS_NS), len(LOADS_PF))})
    return results


def constraint_results(low_pass=0, high_pass=1):
    points = len(CONSTRAINT_NS)
    results = grid("value_rise", 7e-11, points, points)
    results.update({key.replace("value", "low_pass"): low_pass for key in grid("value_rise", 0, points, points)})
    results.update({key.replace("value", "high_pass"): high_pass for key in grid("value_rise", 0, points, points)})
    return results


def test_full_arc_grid_collects_row_by_slew():
    results = arc_results()
    edges = collect("tdc_dly_1", [(ARC, results)])["arcs"]["a_z"]
    assert edges["rise"]["delay"][2][3] == results["delay_rise_2_3"]
    assert edges["fall"]["energy"][3][0] == results["energy_fall_3_0"]


@pytest.mark.parametrize("key", ["delay_rise_0_0", "transition_fall_2_1", "energy_fall_3_3"])
def test_missing_result_fails_naming_its_key(key):
    results = arc_results()
    del results[key]
    with pytest.raises(CharacteriseError, match=f"no result {key}"):
        collect("tdc_dly_1", [(ARC, results)])


@pytest.mark.parametrize("key, edge", [("delay_rise_0_0", "rise"), ("delay_fall_3_3", "fall")])
def test_zero_delay_fails(key, edge):
    results = arc_results() | {key: 0.0}
    with pytest.raises(CharacteriseError, match=f"a {edge} delay is not positive"):
        collect("tdc_dly_1", [(ARC, results)])


@pytest.mark.parametrize("key", ["delay_rise_0_0", "delay_fall_3_3"])
def test_femtosecond_delay_passes(key):
    results = arc_results() | {key: 1e-15}
    assert collect("tdc_dly_1", [(ARC, results)])["arcs"]["a_z"]


@pytest.mark.parametrize("key, away, fails", [
    ("start_rise_0_3", 0.021, True), ("start_rise_0_3", 0.019, False),
    ("start_fall_3_0", 0.021, True), ("start_fall_3_0", 0.019, False)])
def test_output_must_rest_at_its_rail_before_the_edge(key, away, fails):
    level = away * CORNER.vdd if "rise" in key else (1 - away) * CORNER.vdd
    results = arc_results() | {key: level}
    if fails:
        edge = key.split("_")[1]
        with pytest.raises(CharacteriseError, match=f"from its rail at the start of the {edge} edge"):
            collect("tdc_dly_1", [(ARC, results)])
    else:
        assert collect("tdc_dly_1", [(ARC, results)])["arcs"]["a_z"]


def test_missing_start_level_fails():
    results = arc_results()
    del results["start_fall_1_1"]
    with pytest.raises(CharacteriseError, match="no result start_fall_1_1"):
        collect("tdc_dly_1", [(ARC, results)])


def test_released_output_may_lead_its_related_pin():
    results = arc_results(("delay", "transition")) | {"delay_fall_1_2": -2e-11}
    edges = collect("tdc_latrd_1", [(RELEASE, results)])["arcs"]["re_bl_z"]
    assert edges["fall"]["delay"][1][2] == -2e-11
    assert "energy" not in edges["fall"]


def test_bracketed_constraint_search_collects():
    results = constraint_results()
    table = collect("tdc_dff_1", [(CONSTRAINT, results)])["constraints"]["setup"]["rise"]
    assert table[1][0] == results["value_rise_1_0"]


@pytest.mark.parametrize("low_pass, high_pass", [(1, 1), (0, 0), (1, 0)],
                         ids=["low end passes", "high end fails", "ends swapped"])
@pytest.mark.parametrize("point", [(0, 0), (1, 1)])
def test_unbracketed_constraint_search_fails(low_pass, high_pass, point):
    results = constraint_results()
    key = f"rise_{point[0]}_{point[1]}"
    results.update({f"low_pass_{key}": low_pass, f"high_pass_{key}": high_pass})
    with pytest.raises(CharacteriseError, match=f"does not bracket the setup time at point {point[0]}, {point[1]}"):
        collect("tdc_dff_1", [(CONSTRAINT, results)])


def test_constraint_search_without_its_ends_fails():
    results = constraint_results()
    del results["high_pass_rise_0_1"]
    with pytest.raises(CharacteriseError, match="does not bracket"):
        collect("tdc_dff_1", [(CONSTRAINT, results)])


# ------------------------------------------------------------------
# Liberty writing
# ------------------------------------------------------------------

def test_rising_edge_loses_the_loads_cv2():
    energy = internal([[1e-13, 1e-13]], (0.001, 0.05), 1.2, rising=True)
    assert 1e-13 - energy[0][1] == pytest.approx(72e-15)
    assert 1e-13 - energy[0][0] == pytest.approx(1.44e-15)


def test_falling_edge_keeps_its_energy():
    assert internal([[1e-13, 2e-13]], (0.001, 0.05), 1.2, rising=False) == [[1e-13, 2e-13]]


@pytest.mark.parametrize("prefix", ["tapbank", "tapbank_clock"])
def test_file_names_are_the_committed_ones(prefix):
    for corner in corners_of(LIMITS):
        assert (ROOT / "lib" / file_name(prefix, corner.__dict__)).is_file(), corner.name


# ------------------------------------------------------------------
# Liberty reading
# ------------------------------------------------------------------

def test_small_library_reads_as_groups():
    kind, name, attributes, children = groups(SMALL.read_text())
    assert (kind, name, attributes["delay_model"]) == ("library", "small", "table_lookup")
    assert [child[:2] for child in children] == [("lu_table_template", "delay_4x4"), ("cell", "tdc_dly_1")]


def test_timing_takes_the_second_slew_and_second_load():
    timings = cell_timing(groups(SMALL.read_text()), "tdc_dly_1")
    assert timings == {("Z", "A", "combinational"): {"rise": 0.111, "fall": 0.211}}


def test_timing_takes_slew_as_row_and_load_as_column(monkeypatch):
    monkeypatch.setattr(verilog, "SLEW_INDEX", 2)
    monkeypatch.setattr(verilog, "LOAD_INDEX", 3)
    timings = cell_timing(groups(SMALL.read_text()), "tdc_dly_1")
    assert timings[("Z", "A", "combinational")] == {"rise": 0.123, "fall": 0.223}


@pytest.mark.parametrize("end", [
    "\n}\n",
    "cell_fall",
    "pin (Z)",
    '0.112, 0.113"',
], ids=["last brace", "timing group", "cell", "values list"])
def test_text_ending_inside_a_group_fails(end):
    text = SMALL.read_text()
    with pytest.raises(VerilogError, match="ends inside a (group|list)"):
        groups(text[:text.rindex(end)])


def test_missing_cell_fails():
    with pytest.raises(VerilogError, match="no cell tdc_dff_1"):
        cell_timing(groups(SMALL.read_text()), "tdc_dff_1")


def test_timing_without_cell_fall_fails():
    text = SMALL.read_text().replace("cell_fall", "fall_transition")
    with pytest.raises(VerilogError, match="no cell_fall"):
        cell_timing(groups(text), "tdc_dly_1")


@pytest.mark.parametrize("rise, fall", [(0.07, 0.05), (0.05, 0.07)])
def test_setuphold_takes_the_later_edge(rise, fall):
    timings = {("Q", "CLK", "rising_edge"):  {"rise": 0.3,  "fall": 0.4},
               ("D", "CLK", "setup_rising"): {"rise": rise, "fall": fall},
               ("D", "CLK", "hold_rising"):  {"rise": fall, "fall": rise}}
    text = model_text("tdc_dff_1", timings, SMALL.name)
    assert "$setuphold(posedge CLK, D, 0.0700, 0.0700);" in text


# ------------------------------------------------------------------
# models and SDF from the committed library
# ------------------------------------------------------------------

def liberty_table(cell, pin, name):
    """One table of the committed tt Liberty, read by pattern rather than by the parser under test."""
    text = TT.read_text()
    match = re.search(rf"cell \({cell}\) \{{.*?pin \({pin}\) \{{.*?{name} \(\w+\) \{{\s*values \((.*?)\);", text, re.S)
    assert match, (cell, pin, name)
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(1))]


@pytest.fixture(scope="module")
def tt_library():
    return read_liberty(TT)


def test_flop_model_is_the_committed_one(tt_library):
    text = model_text("tdc_dff_1", cell_timing(tt_library, "tdc_dff_1"), TT.name)
    assert text == (ROOT / "verilog" / "tdc_dff_1.v").read_text()


def test_stage_model_carries_the_liberty_delay(tt_library):
    text = model_text("tdc_dly_1", cell_timing(tt_library, "tdc_dly_1"), TT.name)
    rise, fall = re.search(r"\(A => Z\) = \(([\d.]+), ([\d.]+)\);", text).groups()
    assert float(rise) == pytest.approx(liberty_table("tdc_dly_1", "Z", "cell_rise")[1][1], abs=5e-5)
    assert float(fall) == pytest.approx(liberty_table("tdc_dly_1", "Z", "cell_fall")[1][1], abs=5e-5)


def test_sdf_at_the_clock_bias_carries_the_slower_clock_delay(tt_library):
    clock = read_liberty(ROOT / "lib" / file_name("tapbank_clock", CORNER.__dict__))
    delays = []
    for library in (tt_library, clock):
        text = sdf_text([("stage_0", "tdc_dly_1")], library, "either")
        delays.append([float(value) for value in re.search(r"\(IOPATH A Z \(([\d.]+)\) \(([\d.]+)\)\)", text).groups()])
    data, clock_delays = delays
    assert all(slow > fast * 1.1 for fast, slow in zip(data, clock_delays))


def test_sdf_carries_the_liberty_delay(tt_library):
    text = sdf_text([("stage_0", "tdc_dly_1")], tt_library, TT.name)
    assert "(INSTANCE stage_0)" in text
    rise, fall = re.search(r"\(IOPATH A Z \(([\d.]+)\) \(([\d.]+)\)\)", text).groups()
    assert float(rise) == pytest.approx(liberty_table("tdc_dly_1", "Z", "cell_rise")[1][1], abs=5e-5)
    assert float(fall) == pytest.approx(liberty_table("tdc_dly_1", "Z", "cell_fall")[1][1], abs=5e-5)


# ------------------------------------------------------------------
# hand calculations
# ------------------------------------------------------------------

def test_committed_rise_power_is_the_supply_energy_less_72_fj():
    figures = json.loads(FIGURES.read_text())
    energy = figures["figures"]["tt"]["tdc_dly_1"]["arcs"]["a_z"]["rise"]["energy"][3][3]
    rise_power = liberty_table("tdc_dly_1", "Z", "rise_power")[3][3]
    assert rise_power * 1e-12 == pytest.approx(energy - 72e-15, rel=1e-5)


def test_cap_line_capacitance_is_the_sum_of_its_wire_capacitors():
    # Only LINE swings in the run, so each capacitor with one end on LINE
    # carries its whole charge once, whatever its other net.
    netlist = Path(str(NETLIST).format(cell="tdc_cap"))
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and words[1:3].count("LINE") == 1:
            total += float(words[3])
    text = TT.read_text()
    match = re.search(r"cell \(tdc_cap\) \{.*?pin \(LINE\) \{.*?\bcapacitance : ([\d.eE+-]+);", text, re.S)
    assert total > 0
    assert float(match.group(1)) * 1e-12 == pytest.approx(total, rel=0.02)


# ------------------------------------------------------------------
# release arcs against a second simulation
# ------------------------------------------------------------------
# signoff does not simulate three_state_disable, so the latch bit's release
# delay is measured again here from the raw waveform of a separate deck.

RELEASE_DECK = """latch bit release, second simulation
{header}
.include {netlist}
Vdd vdd 0 {{vdd}}
VD  d  0 {{vdd}}
VG  g  0 pwl(0 0 0.2n 0 0.22n {{vdd}} 0.6n {{vdd}} 0.62n 0)
VRE re 0 pwl(0 0 0.8n 0 0.82n {{vdd}} 2n {{vdd}} {{2n + {ramp}n}} 0)
Vmid bl 0 {{vdd/2}}
Xdut d g re bl vdd 0 tdc_latrd_1
.control
tran 1p 4n 0 1p
wrdata {out} v(re) i(vmid)
.endc
.end
"""


def release_delay_ps(tmp_path, slew_ns):
    out = tmp_path / "release.txt"
    deck = RELEASE_DECK.format(header=header(CORNER).rstrip(), netlist=ROOT / "build" / "extracted" / "tdc_latrd_1.spice",
                               ramp=slew_ns / 0.6, out=out)
    run(deck, tmp_path)
    rows = [[float(value) for value in line.split()] for line in out.read_text().splitlines() if line.strip()]
    times, re_levels, currents = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    held = currents[next(index for index, time in enumerate(times) if time >= 1.95e-9)]
    start = next(time for time, level in zip(times, re_levels) if time > 1.9e-9 and level < CORNER.vdd / 2)
    released = next(time for time, current in zip(times, currents) if time > 1.9e-9 and abs(current) < 0.1 * abs(held))
    return (released - start) * 1e12


def liberty_release_fall_ps(row):
    text = TT.read_text()
    cell = text[text.index("cell (tdc_latrd_1)"):]
    group = cell[cell.index("three_state_disable"):]
    values = re.search(r"cell_fall \(delay_4x4\) \{\s*values \((.*?)\);", group, re.S).group(1)
    rows = [[float(value) for value in line.split(",")] for line in re.findall(r'"([^"]*)"', values)]
    return rows[row][1] * 1e3


def test_release_delay_agrees_with_a_second_simulation(tmp_path):
    assert release_delay_ps(tmp_path, SLEWS_NS[1]) == pytest.approx(liberty_release_fall_ps(1), abs=2.0)


# ------------------------------------------------------------------
# enable arc of the latch bit
# ------------------------------------------------------------------
# The falling edge is measured from a latch that the operating point has
# settled at 0, before any bit is written while RE is low.

def test_enable_arc_falls_first_from_the_settled_latch():
    arc = next(arc for arc in CELLS["tdc_latrd_1"].arcs if arc.name == "re_bl")
    (first, _, first_out), (second, _, second_out) = arc.edges
    assert (first_out, second_out) == ("fall", "rise") and first < second
    assert arc.high == ("G",)
    before = [(pin, time, level) for pin, time, level, _ in arc.events if time < first]
    assert before == [("G", 0.6, 0)]
    assert arc.precharge[0][2] == 1 and arc.precharge[0][1] < first


# ------------------------------------------------------------------
# inner nodes of the latch bit at fixed levels
# ------------------------------------------------------------------
# The bit is written four times, with RE low and with RE high and either
# level, and each time RE is low again the node between the driver's PMOS
# pair must stand at VDD and the one between its NMOS pair at VSS, so every
# read starts from the same charge. The keeper's output must stand at the
# stored level while G is low, so the next closing edge of G meets no
# charge left from earlier bits. BL sits on a mid-rail source behind a
# resistor, so it follows the driver while RE is high and never floats.

HOLD_DECK = """latch bit driver nodes, second simulation
{header}
.include {netlist}
Vdd vdd 0 {{vdd}}
VD  d   0 pwl(0 0 1.2n 0 1.22n {{vdd}} 3n {{vdd}} 3.02n 0 5.2n 0 5.22n {{vdd}})
VG  g   0 pwl(0 0 0.2n 0 0.22n {{vdd}} 0.6n {{vdd}} 0.62n 0 1.4n 0 1.42n {{vdd}} 1.8n {{vdd}} 1.82n 0
+ 3.8n 0 3.82n {{vdd}} 4.2n {{vdd}} 4.22n 0 5.4n 0 5.42n {{vdd}} 5.8n {{vdd}} 5.82n 0)
VRE re  0 pwl(0 0 1.2n 0 1.22n {{vdd}} 2n {{vdd}} 2.02n 0 3.6n 0 3.62n {{vdd}} 4.4n {{vdd}} 4.42n 0)
Vmid mid 0 {{vdd/2}}
Rbl  bl  mid 100k
Xdut d g re bl vdd 0 tdc_latrd_1
.control
tran 1p 6.4n
meas tran pd_low_write  find v(xdut.pd) at=1.1n
meas tran nd_high_write find v(xdut.nd) at=3.3n
meas tran pd_high_write find v(xdut.pd) at=5.1n
meas tran nd_low_write  find v(xdut.nd) at=6.3n
meas tran kb_low_write  find v(xdut.kb) at=1.1n
meas tran kb_high_write find v(xdut.kb) at=3.3n
meas tran kb_zero find v(xdut.kb) at=5.1n
meas tran kb_one  find v(xdut.kb) at=6.3n
meas tran bl_one  find v(bl) at=1.9n
meas tran bl_zero find v(bl) at=4.3n
echo "@ pd_low_write $&pd_low_write"
echo "@ nd_high_write $&nd_high_write"
echo "@ pd_high_write $&pd_high_write"
echo "@ nd_low_write $&nd_low_write"
echo "@ kb_low_write $&kb_low_write"
echo "@ kb_high_write $&kb_high_write"
echo "@ kb_zero $&kb_zero"
echo "@ kb_one $&kb_one"
echo "@ bl_one $&bl_one"
echo "@ bl_zero $&bl_zero"
.endc
.end
"""


def test_inner_nodes_stand_at_fixed_levels_whatever_was_written(tmp_path):
    deck = HOLD_DECK.format(header=header(CORNER).rstrip(), netlist=ROOT / "build" / "extracted" / "tdc_latrd_1.spice")
    levels = run(deck, tmp_path)
    vdd = CORNER.vdd
    # each write really took place, read back while RE was high
    assert levels["bl_one"] > 0.9 * vdd and levels["bl_zero"] < 0.1 * vdd
    assert levels["pd_low_write"] == pytest.approx(vdd, abs=0.02 * vdd)
    assert levels["pd_high_write"] == pytest.approx(vdd, abs=0.02 * vdd)
    assert levels["nd_high_write"] == pytest.approx(0.0, abs=0.02 * vdd)
    assert levels["nd_low_write"] == pytest.approx(0.0, abs=0.02 * vdd)
    # the keeper's output is the stored bit: 0, 1, 0 and 1 after the four writes
    for name, level in (("kb_low_write", 0.0), ("kb_high_write", vdd), ("kb_zero", 0.0), ("kb_one", vdd)):
        assert levels[name] == pytest.approx(level, abs=0.02 * vdd), name


# ------------------------------------------------------------------
# the latch bit's operating point
# ------------------------------------------------------------------
# The keeper's loop also balances at mid-rail, where an operating point with
# G low can settle and then resolve during a measurement. Every latch deck is
# led to a stored 0, and the flop, whose clock phases decide its loop, is not.

@pytest.mark.parametrize("kind, item", [("capacitance", "pin_D"), ("capacitance", "pin_G"), ("arc", "g_bl")])
def test_latch_decks_lead_the_operating_point_to_a_stored_zero(kind, item):
    deck = Job("tdc_latrd_1", CORNER, "vctrl_data", kind, item).deck()
    assert deck.count(".nodeset v(xdut.n1)={0*vdd}") == 1
    assert deck.index(".nodeset") > deck.index("Xdut ")


def test_flop_decks_carry_no_start():
    assert ".nodeset" not in Job("tdc_dff_1", CORNER, "vctrl_data", "capacitance", "pin_D").deck()


@pytest.mark.parametrize("lib", ["tapbank_tt_1p20V_25C.lib", "tapbank_ss_1p08V_125C.lib"])
def test_latch_data_pin_charges_alike_both_ways(lib):
    # a run that starts at the balance point resolves during one edge and not the other
    text = (ROOT / "lib" / lib).read_text()
    cell = text[text.index("cell (tdc_latrd_1)"):]
    pin = cell[cell.index("pin (D)"):]
    rise = float(re.search(r"rise_capacitance : ([0-9.e-]+);", pin).group(1))
    fall = float(re.search(r"fall_capacitance : ([0-9.e-]+);", pin).group(1))
    assert rise == pytest.approx(fall, rel=0.05)


# ------------------------------------------------------------------
# delay energy once, against a second simulation
# ------------------------------------------------------------------
# Each output's group holds its own stage, so the sum over the outputs for
# one input edge must be the whole cell's energy with every output loaded.

ENERGY_DECK = """{cell} energy, second simulation
{header}
.include {netlist}
Vdd   vdd   0 {{vdd}}
Vctrl vctrl 0 {vctrl}
Vin   in    0 pwl(0 0 1n 0 {{1n + {ramp}n}} {{vdd}})
Xdut {ports} vdd 0 {cell}
{loads}
.control
tran 1p 6n 0 5p
meas tran charge integ i(vdd) from=0.95n to=5.5n
meas tran quiet avg i(vdd) from=0.75n to=0.95n
let energy = -(charge - quiet * 4.55e-9) * {vdd}
echo "@ energy $&energy"
.endc
.end
"""


def whole_energy(tmp_path, cell):
    """Energy of one rising input edge with 1 fF on every output, beyond leakage and the loads."""
    model = CELLS[cell]
    nets = {model.inputs[0]: "in", "VCTRL": "vctrl"}
    ports = " ".join(nets.get(port, port.lower()) for port in model.ports[:-2])
    loads = "\n".join(f"C{pin} {pin.lower()} 0 1f" for pin in model.outputs)
    deck = ENERGY_DECK.format(cell=cell, header=header(CORNER).rstrip(), netlist=Path(str(NETLIST).format(cell=cell)),
                              vctrl=CORNER.params["vctrl_data"], ramp=SLEWS_NS[1] / 0.6, vdd=CORNER.vdd,
                              ports=ports, loads=loads)
    return run(deck, tmp_path)["energy"] - len(model.outputs) * 1e-15 * CORNER.vdd ** 2


@pytest.mark.parametrize("cell", ["tdc_dly_1", "tdc_array_dly"])
def test_energy_is_stated_once(tmp_path, cell):
    stated = sum(liberty_table(cell, pin, "rise_power")[1][0] for pin in CELLS[cell].outputs) * 1e-12
    assert stated == pytest.approx(whole_energy(tmp_path, cell), rel=0.10)


def test_tap_buffer_holds_less_than_the_line_stage():
    assert liberty_table("tdc_dly_1", "TP", "rise_power")[1][0] < liberty_table("tdc_dly_1", "Z", "rise_power")[1][0]


# ------------------------------------------------------------------
# hidden clock power against a hand figure
# ------------------------------------------------------------------
# A rising CLK with Q unchanged charges clkp from VDD, so its energy is about
# the clkp net's capacitance times VDD². The net's wire capacitors come from
# the extracted flop and each gate on it from the kit's oxide thickness over
# its drawn area. Overlaps, junctions and crowbar current are left out.

def oxide_thickness(device):
    text = (kit_root() / MODELS / "sg13g2_moslv_parm.lib").read_text()
    section = text[text.index(f".model sg13g2_lv_{device}_psp "):]
    return float(re.search(r"\btoxo\s*=\s*'?([\d.eE+-]+)", section).group(1))


def clock_capacitance(net):
    wire, gates = 0.0, 0.0
    for line in Path(str(NETLIST).format(cell="tdc_dff_1")).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and net in words[1:3]:
            wire += float(words[3])
        elif words and words[0].startswith("X") and words[2] == net:
            device = "pmos" if "pmos" in words[5] else "nmos"
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            width, length = (float(sizes[key].rstrip("u")) * 1e-6 for key in ("w", "l"))
            gates += 3.9 * 8.854e-12 / oxide_thickness(device) * width * length
    return wire, gates


def test_hidden_clock_energy_matches_the_clock_net_by_hand():
    wire, gates = clock_capacitance("clkp")
    assert wire > 0 and gates > 0
    hand = (wire + gates) * CORNER.vdd ** 2
    text = TT.read_text()
    cell = text[text.index("cell (tdc_dff_1)"):]
    group = cell[cell.index("pin (CLK)"):cell.index("pin (Q)")]
    rise = re.search(r"rise_power \(passive_energy_4\) \{\s*values \(\"([^\"]*)\"\);", group).group(1)
    measured = float(rise.split(",")[1]) * 1e-12
    assert 0.7 < measured / hand < 1.4


# ------------------------------------------------------------------
# split supplies, hidden runs and limits
# ------------------------------------------------------------------

def test_split_netlist_feeds_the_tap_buffer_alone():
    lines = split_netlist(CELLS["tdc_dly_1"])
    moved = [line.split() for line in lines if "VDD_TP" in line.split()[1:5]]
    assert lines[1].split()[-1] == "VDD_TP"
    assert len(moved) == 2 and all("pmos" in words[5] and {"buf", "TP"} & set(words[1:4]) for words in moved)


def test_device_on_no_stage_fails():
    with pytest.raises(CharacteriseError, match="lies on 0 output stages"):
        split_netlist(replace(CELLS["tdc_dly_1"], stages={"Z": ("mid", "s1", "s2", "Z"), "TP": ("TP",)}))


def test_net_in_two_stages_fails():
    with pytest.raises(CharacteriseError, match="net buf lies in the stages of Z and TP"):
        split_netlist(replace(CELLS["tdc_dly_1"], stages={"Z": ("mid", "s1", "s2", "Z", "buf"), "TP": ("buf", "TP")}))


def test_stages_missing_an_output_fail():
    with pytest.raises(CharacteriseError, match="not for every output"):
        split_netlist(replace(CELLS["tdc_dly_1"], stages={"Z": ("mid", "s1", "s2", "Z", "buf", "TP")}))


@pytest.mark.parametrize("first, second", [([1.0, 5.0], [3.0, 2.0]), ([3.0, 2.0], [1.0, 5.0])])
def test_worse_hidden_energy_is_taken_in_either_order(first, second):
    assert worse(first, second) == [3.0, 5.0]


HIDDEN_JOB = Job("tdc_dff_1", CORNER, "vctrl_data", "hidden", "hidden_CLK_1")


def hidden_results(level):
    results = {f"{edge}_{i}": 1e-14 for edge in ("rise", "fall") for i in range(len(SLEWS_NS))}
    results.update({f"level_{k}_{i}": level for k in range(3) for i in range(len(SLEWS_NS))})
    return results


def test_hidden_run_with_its_output_in_place_collects():
    energies = collect("tdc_dff_1", [(HIDDEN_JOB, hidden_results(CORNER.vdd)),
                                     (replace(HIDDEN_JOB, item="hidden_CLK_0"), hidden_results(0.0))])["hidden"]
    assert energies["CLK"]["rise"] == [1e-14] * len(SLEWS_NS)


def test_hidden_run_whose_output_moved_fails():
    with pytest.raises(CharacteriseError, match="Q stands at 0.6 V, not at 1.2 V"):
        collect("tdc_dff_1", [(HIDDEN_JOB, hidden_results(0.6))])


def test_hidden_run_missing_a_state_fails():
    with pytest.raises(CharacteriseError, match="1 of the 2 hidden runs of CLK came back"):
        collect("tdc_dff_1", [(HIDDEN_JOB, hidden_results(CORNER.vdd))])


def test_hidden_run_missing_an_energy_fails():
    results = hidden_results(CORNER.vdd)
    del results["fall_2"]
    with pytest.raises(CharacteriseError, match="no result fall_2"):
        collect("tdc_dff_1", [(HIDDEN_JOB, results)])


def test_liberty_writer_fails_on_a_pin_without_hidden_energy():
    with pytest.raises(LibertyError, match="tdc_latrd_1: no hidden energy for pin RE"):
        hidden_lines(CELLS["tdc_latrd_1"].hidden[1], {"hidden": {"G": {"rise": [], "fall": []}}}, "tdc_latrd_1")


@pytest.mark.parametrize("capacitance, transition, message", [
    (max(LOADS_PF) * 0.99, max(SLEWS_NS), "max_capacitance"),
    (max(LOADS_PF) * 1.01, max(SLEWS_NS), "max_capacitance"),
    (max(LOADS_PF), max(SLEWS_NS) * 0.99, "max_transition"),
])
def test_limits_other_than_the_tables_end_fail(capacitance, transition, message):
    with pytest.raises(LibertyError, match=f"pin Q: {message}"):
        limit_lines("Q", capacitance, transition)


def test_committed_outputs_carry_the_tables_limits():
    text = TT.read_text()
    outputs = len(re.findall(r"direction : output;", text))
    assert outputs > 0
    assert len(re.findall(rf"(?m)^ +max_capacitance : {max(LOADS_PF):g};", text)) == outputs
    assert len(re.findall(rf"(?m)^ +max_transition : {max(SLEWS_NS):g};", text)) == outputs
    assert f"default_max_transition : {max(SLEWS_NS):g};" in text
