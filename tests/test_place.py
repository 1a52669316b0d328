# ------------------------------------------------------------------
# test_place.py   netlist reader and slot placer
# ------------------------------------------------------------------
import itertools
from pathlib import Path

import pytest

from tapbank import ROOT, generator
from tapbank.drawing import to_dbu
from tapbank.errors import DrawError
from tapbank.generator import layout
from tapbank.grid import PinPlan
from tapbank.netlist import NetlistError, read_subcircuit
from tapbank.place import Column, Finger, PlacedFinger, Placement, Track, fingers_of, place_at, row_bound
from tapbank.rules import load_rules
from tapbank.solver import Infeasible, SolverError
from tapbank.spec import load_spec

from circuit_placer import least_width as circuit_least_width
from layout_cases import cases, layout_of

CASES = Path(__file__).parent / "cases"

HALF_STEP = 255
REACH     = 190


def fingers(name, folder=CASES):
    return fingers_of(read_subcircuit(folder / f"{name}.spice", name), HALF_STEP, REACH, to_dbu)


def place(cell, all_fingers, max_slots, work_limit=None, track=None, cut_limit=None):
    """The first placement of a sweep from the row bound."""
    for slots in range(row_bound(all_fingers), max_slots + 1):
        try:
            return place_at(cell, all_fingers, slots, cut_limit, track, (), work_limit)
        except Infeasible:
            continue
    raise Infeasible(f"{cell}: no placement up to {max_slots} slots", 0.0)


def arrangement(placement):
    return tuple((placed.finger.name, placed.slot, placed.flipped) for placed in placement.fingers)


# ------------------------------------------------------------------
# an account of a placement made without the solver
# ------------------------------------------------------------------

def recount(placement):
    """Columns, breaks and width counted from the placed fingers alone."""
    gates = {}
    for placed in placement.fingers:
        gates.setdefault(placed.gate_step, set()).add(placed.finger.gate)
    assert all(len(nets) == 1 for nets in gates.values()), "a column holds two gate nets"

    for row in ("P", "N"):
        members = sorted((p for p in placement.fingers if p.finger.row == row), key=lambda p: p.slot)
        for left, right in zip(members, members[1:]):
            assert right.slot >= left.right_slot, f"{left.finger.name} overlaps {right.finger.name}"
            if right.slot == left.right_slot:
                assert left.right_net == right.left_net, f"{left.finger.name} and {right.finger.name} share a diffusion"

    columns = sorted({(p.slot, p.finger.span) for p in placement.fingers})
    width = max(p.right_slot for p in placement.fingers)
    return len(columns), width - sum(span for _, span in columns), width


def cut_by_hand(placement, anchor=None):
    """The most signal nets across any half step, from each net's first and last place."""
    extent = {} if anchor is None else {anchor[0]: (anchor[1], anchor[1])}
    for placed in placement.fingers:
        finger = placed.finger
        for net, step in ((finger.gate, 2 * placed.slot + finger.span),
                          (placed.left_net, 2 * placed.slot), (placed.right_net, 2 * placed.right_slot)):
            low, high = extent.get(net, (step, step))
            extent[net] = (min(low, step), max(high, step))
    counts = [0] * (2 * placement.slots)
    for net, (low, high) in extent.items():
        if net not in ("VDD", "VSS"):
            for step in range(low, high):
                counts[step] += 1
    return max(counts)


def best_by_enumeration(all_fingers):
    """The least width and then the most pairs, over every column order and flip."""
    upper = [f for f in all_fingers if f.row == "P"]
    lower = [f for f in all_fingers if f.row == "N"]
    options = [(p, n) for p in upper for n in lower
               if (p.gate, p.span, p.length) == (n.gate, n.span, n.length)]
    best = None
    for count in range(len(options) + 1):
        for chosen in itertools.combinations(options, count):
            used = [f for pair in chosen for f in pair]
            if len(set(used)) != len(used):
                continue
            columns = [list(pair) for pair in chosen] + [[f] for f in all_fingers if f not in used]
            for order in itertools.permutations(columns):
                width = _least_width(order)
                key = (width, -count)
                if best is None or key < best:
                    best = key
    return best[0], -best[1]


def _least_width(order):
    def ends(column, flips):
        found = {}
        for finger, flip in zip(column, flips):
            found[finger.row] = (finger.drain, finger.source) if flip else (finger.source, finger.drain)
        return found

    spans = sum(column[0].span for column in order)
    least = None
    flip_sets = [list(itertools.product((False, True), repeat=len(column))) for column in order]
    for flips in itertools.product(*flip_sets):
        facing = [ends(column, flip) for column, flip in zip(order, flips)]
        breaks = sum(1 for left, right in zip(facing, facing[1:])
                     if any(row in left and row in right and left[row][1] != right[row][0] for row in ("P", "N")))
        if least is None or spans + breaks < least:
            least = spans + breaks
    return least


# ------------------------------------------------------------------
# netlist reader
# ------------------------------------------------------------------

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


def test_device_below_the_least_width_fails():
    pins = {"A": PinPlan("INPUT"), "Z": PinPlan("OUTPUT")}
    with pytest.raises(DrawError, match="narrow_device: XN1 fingers are 100 nm wide, below Act.a"):
        layout("narrow_device", CASES / "narrow_device.spice", load_rules(), load_spec(), 21, pins)


def test_long_gate_takes_two_slots():
    spans = {f.device: f.span for f in fingers("tdc_dly_1", ROOT / "cells")}
    assert spans["XS1"] == 2 and spans["XN1"] == 1


# ------------------------------------------------------------------
# placer
# ------------------------------------------------------------------

def test_inverter_pair_placed_at_least_width():
    placement = place("inverter_pair", fingers("inverter_pair"), max_slots=18)
    assert placement.status == "OPTIMAL"
    # two columns sharing VDD and VSS between them
    assert (placement.slots, placement.breaks, placement.paired) == (2, 0, 2)
    assert recount(placement) == (2, 0, 2)


def test_small_case_equals_exhaustive_search():
    all_fingers = fingers("nand_inverter")
    placement = place("nand_inverter", all_fingers, max_slots=18)
    assert (placement.slots, placement.paired) == best_by_enumeration(all_fingers)
    assert recount(placement)[2] == placement.slots


def test_flop_case_from_the_row_bound_and_recounted(case_layouts):
    result = case_layouts["tg_flop"]
    placement = result.placement
    assert placement.status == "OPTIMAL"
    assert result.search.tries[0].slots == result.search.bound <= placement.slots
    columns, breaks, width = recount(placement)
    assert (columns, breaks, width) == (len(placement.columns), placement.breaks, placement.slots)
    assert columns == 24 - placement.paired


def test_same_netlist_same_placement():
    first  = place("nand_inverter", fingers("nand_inverter"), max_slots=18)
    second = place("nand_inverter", fingers("nand_inverter"), max_slots=18)
    assert arrangement(first) == arrangement(second)


def test_too_few_slots_fails():
    with pytest.raises(Infeasible, match="inverter_pair: placement ended INFEASIBLE"):
        place_at("inverter_pair", fingers("inverter_pair"), 1)


def test_width_below_the_least_is_infeasible_in_both_models():
    all_fingers = fingers("nand_inverter")
    least = place("nand_inverter", all_fingers, max_slots=18).slots
    assert circuit_least_width(all_fingers, 18) == least
    with pytest.raises(Infeasible, match="nand_inverter: placement ended INFEASIBLE"):
        place_at("nand_inverter", all_fingers, least - 1)
    assert circuit_least_width(all_fingers, least - 1) is None


def test_work_limit_just_too_small_fails():
    with pytest.raises(SolverError, match="inverter_pair: placement ended UNKNOWN"):
        place_at("inverter_pair", fingers("inverter_pair"), 2, work_limit=1e-9)


def test_another_placement_keeps_width_and_pairs_in_a_new_arrangement():
    first  = place("nand_inverter", fingers("nand_inverter"), max_slots=18)
    second = place_at("nand_inverter", fingers("nand_inverter"), first.slots, earlier=[first])
    assert (second.slots, second.paired) == (first.slots, first.paired)
    assert arrangement(second) != arrangement(first)


def test_no_arrangement_left_fails_as_infeasible():
    lone = [Finger("p", "p", "P", "a", "VDD", "z", 500, 130, 1)]
    first  = place_at("lone_finger", lone, 1)
    second = place_at("lone_finger", lone, 1, earlier=[first])
    assert arrangement(second) != arrangement(first)
    with pytest.raises(Infeasible, match="lone_finger: placement ended INFEASIBLE"):
        place_at("lone_finger", lone, 1, earlier=[first, second])


def test_earlier_placement_of_another_width_is_refused():
    first = place("nand_inverter", fingers("nand_inverter"), max_slots=18)
    with pytest.raises(DrawError, match="an earlier placement of .* slots given at"):
        place_at("nand_inverter", fingers("nand_inverter"), first.slots + 1, earlier=[first])


def test_fewer_pairs_than_the_first_placement_fails_as_infeasible():
    three = [Finger("p1", "p1", "P", "a", "VDD", "z", 500, 130, 1), Finger("n1", "n1", "N", "a", "VSS", "z", 420, 130, 1),
             Finger("n2", "n2", "N", "b", "VSS", "y", 420, 130, 1)]
    earlier = [place_at("three", three, 3)]
    assert earlier[0].paired == 1
    with pytest.raises(Infeasible) as failure:
        for _ in range(40):
            earlier.append(place_at("three", three, 3, earlier=earlier))
    assert all(placement.paired == 1 for placement in earlier)
    assert len({arrangement(placement) for placement in earlier}) == len(earlier) > 1
    assert "three: placement has no other arrangement of 3 slots with 1 pairs, the most being 0" in str(failure.value)


@pytest.mark.parametrize("nets, bound", [
    ([("x", "y"), ("y", "z"), ("z", "w")],             3),
    ([("x", "y"), ("y", "z"), ("u", "v")],             4),
    ([("c", "a"), ("c", "b"), ("c", "d"), ("c", "e")], 5),
    ([("c", "a"), ("c", "b"), ("c", "d")],             4),
], ids=["one trail", "two parts", "star of four", "star of three"])
def test_row_bound_adds_a_slot_for_each_further_diffusion(nets, bound):
    row = [Finger(f"p{index}", f"p{index}", "P", "g", source, drain, 500, 130, 1)
           for index, (source, drain) in enumerate(nets)]
    assert row_bound(row + [Finger("n", "n", "N", "g", "VSS", "q", 420, 130, 1)]) == bound


def test_row_bound_of_an_inverter_chain_is_past_the_cell():
    assert row_bound(fingers("inverter_chain16")) == 23


def test_no_placement_just_below_the_row_bound():
    row = [Finger(f"p{index}", f"p{index}", "P", f"g{index}", "c", leaf, 500, 130, 1)
           for index, leaf in enumerate("abde")]
    assert row_bound(row) == 5
    assert place_at("star", row, 5).slots == 5
    with pytest.raises(Infeasible, match="star: placement ended INFEASIBLE"):
        place_at("star", row, 4)


def test_break_never_stands_at_an_edge_or_beside_another():
    # Two P fingers of different nets need a break between them, and the
    # N finger of another gate may not fill it, so three slots hold them.
    two = [Finger("p1", "p1", "P", "a", "x", "y", 500, 130, 1), Finger("p2", "p2", "P", "b", "u", "w", 500, 130, 1)]
    placement = place_at("two", two, 3)
    assert (placement.breaks, [column.slot for column in placement.columns]) == (1, [0, 2])
    for slots in (2, 4):
        with pytest.raises(Infeasible, match="two: placement ended INFEASIBLE"):
            place_at("two", two, slots)


# ------------------------------------------------------------------
# nets across the cell
# ------------------------------------------------------------------

def test_cut_limit_keeps_the_least_width():
    free    = place("inverter_chain", fingers("inverter_chain"), max_slots=18)
    limited = place("inverter_chain", fingers("inverter_chain"), max_slots=18, cut_limit=1)
    assert free.cut == cut_by_hand(free)
    assert (limited.cut, cut_by_hand(limited)) == (1, 1)
    assert (limited.slots, limited.paired) == (free.slots, free.paired)


def test_cut_counts_a_gate_between_its_contacts():
    finger = Finger("f", "f", "P", "B", "C", "B", 500, 130, 1)
    column = Column(0, 1, "B", (PlacedFinger(finger, 0, False),))
    placement = Placement([column], 1, 0, 0, 0.0, "OPTIMAL")
    assert (placement.cut, cut_by_hand(placement)) == (1, 1)


def test_cut_limit_at_the_least_cut_keeps_the_least_width():
    placement = place("cross_coupled", fingers("cross_coupled"), max_slots=18, cut_limit=2)
    assert placement.status == "OPTIMAL" and cut_by_hand(placement) == 2
    assert place("cross_coupled", fingers("cross_coupled"), max_slots=18).slots == placement.slots


def test_cut_limit_one_below_the_least_cut_fails():
    with pytest.raises(Infeasible, match="cross_coupled: no placement up to 18 slots"):
        place("cross_coupled", fingers("cross_coupled"), max_slots=18, cut_limit=1)


def test_cut_counts_the_owner_run_to_its_track():
    finger = Finger("f", "f", "P", "a", "VDD", "TP", 500, 130, 1)
    column = Column(0, 1, "a", (PlacedFinger(finger, 0, False),))
    alone = Placement([column], 4, 0, 0, 0.0, "OPTIMAL")
    reaching = Placement([column], 4, 0, 0, 0.0, "OPTIMAL", track_slot=3, track_owner="TP")
    assert (alone.cut, reaching.cut) == (0, 1)
    assert cut_by_hand(reaching, ("TP", 6)) == 1
    track = Track(column=3, slots=3, owner="TP", sides=False)
    placed = place_at("run", [finger, Finger("g", "g", "P", "b", "VDD", "y", 500, 130, 1)], 3, 1, track)
    assert placed.track_slot == 3 and placed.cut == cut_by_hand(placed, ("TP", 6)) <= 1


@pytest.mark.parametrize("name", cases())
def test_routed_case_cut_recounted_outside_the_solver(case_layouts, name):
    placement = layout_of(case_layouts, name).placement
    anchor = None if placement.track_slot is None else (placement.track_owner, 2 * placement.track_slot)
    assert placement.cut == cut_by_hand(placement, anchor) <= placement.cut_limit
    assert recount(placement)[2] == placement.slots


# ------------------------------------------------------------------
# a placement split by a full-height track
# ------------------------------------------------------------------

def test_split_keeps_other_nets_off_the_track_column(case_layouts):
    result = case_layouts["tristate_latch"]
    placement, grid = result.placement, result.grid
    track = grid.columns.index(grid.owned_x)
    assert len(placement.crossing) <= generator.BITLINE_CROSSINGS
    assert placement.track_slot <= track and placement.slots - placement.track_slot <= len(grid.columns) - 1 - track
    on_track = {net for p in placement.fingers for slot, net in ((p.slot, p.left_net), (p.right_slot, p.right_net))
                if slot == placement.track_slot}
    assert on_track <= {"BL", "VDD", "VSS"}


def test_bitline_span_reaches_its_track_under_the_tight_cut_limit(case_layouts):
    result = case_layouts["tristate_latch"]
    placement = result.placement
    cut_limit = len(result.grid.rows) - generator.CUT_MARGIN - 1
    assert placement.cut_limit == cut_limit
    assert cut_by_hand(placement, ("BL", 2 * placement.track_slot)) <= cut_limit


def test_split_with_too_little_room_on_both_sides_fails():
    track = Track(column=4, slots=8, owner="BL", sides=True, crossings=2)
    with pytest.raises(Infeasible, match="tristate_latch: no placement up to 8 slots"):
        place("tristate_latch", fingers("tristate_latch"), max_slots=8, track=track)
