# ------------------------------------------------------------------
# test_place.py   netlist reader and CP-SAT placer
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from tapbank.drawing import to_dbu
from tapbank.netlist import NetlistError, read_subcircuit
from tapbank.place import fingers_of, place
from tapbank.solver import SolverError

CASES = Path(__file__).parent / "cases"

HALF_STEP = 255
REACH     = 190


def fingers(name):
    return fingers_of(read_subcircuit(CASES / f"{name}.spice", name), HALF_STEP, REACH, to_dbu)


def test_reads_devices_and_ports():
    subcircuit = read_subcircuit(CASES / "inverter_pair.spice", "inverter_pair")
    assert subcircuit.ports == ("A", "Z", "VDD", "VSS")
    assert [d.name for d in subcircuit.devices] == ["XP1", "XN1", "XP2", "XN2"]
    assert subcircuit.devices[1].width == 0.5 and subcircuit.devices[1].row == "N"


def test_unknown_device_fails():
    with pytest.raises(NetlistError, match="unknown device sg13_hv_nmos"):
        read_subcircuit(CASES / "unknown_device.spice", "unknown_device")


def test_missing_subckt_fails():
    with pytest.raises(NetlistError, match="no .subckt no_subckt"):
        read_subcircuit(CASES / "no_subckt.spice", "no_subckt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="netlist missing"):
        read_subcircuit(tmp_path / "absent.spice", "absent")


def test_long_gate_takes_two_slots():
    subcircuit = read_subcircuit(Path(__file__).parent.parent / "cells" / "tdc_dly_1.spice", "tdc_dly_1")
    spans = {f.device: f.span for f in fingers_of(subcircuit, HALF_STEP, REACH, to_dbu)}
    assert spans["XS1"] == 2 and spans["XN1"] == 1


def test_inverter_pair_placed_at_least_width():
    placement = place("inverter_pair", fingers("inverter_pair"), max_slots=18)
    assert placement.status == "OPTIMAL"
    # two fingers sharing VSS and two sharing VDD need three contact slots a row
    assert placement.slots == 2
    assert placement.shared_gates == 2
    for row in ("N", "P"):
        members = sorted((p for p in placement.fingers if p.finger.row == row), key=lambda p: p.slot)
        assert members[0].right_net == members[1].left_net


def test_same_netlist_same_placement():
    first  = place("inverter_pair", fingers("inverter_pair"), max_slots=18)
    second = place("inverter_pair", fingers("inverter_pair"), max_slots=18)
    assert [(p.finger.name, p.slot, p.flipped) for p in first.fingers] == \
           [(p.finger.name, p.slot, p.flipped) for p in second.fingers]


def test_too_few_slots_fails():
    with pytest.raises(SolverError, match="placement ended INFEASIBLE"):
        place("inverter_pair", fingers("inverter_pair"), max_slots=1)


def test_work_limit_just_too_small_fails():
    with pytest.raises(SolverError, match="inverter_pair: placement ended"):
        place("inverter_pair", fingers("inverter_pair"), max_slots=18, work_limit=1e-9)


def test_restarts_reach_the_same_optimum():
    from ortools.sat.python import cp_model
    from tapbank.solver import solve

    model = cp_model.CpModel()
    x = model.NewIntVar(0, 10, "x")
    y = model.NewIntVar(0, 10, "y")
    model.Add(x + y >= 7)
    model.Minimize(2 * x + 3 * y)
    plain    = solve(model, "probe", "test")
    restarts = solve(model, "probe", "test", restarts=True)
    assert plain.status == restarts.status == "OPTIMAL"
    assert plain.solver.ObjectiveValue() == restarts.solver.ObjectiveValue() == 14
