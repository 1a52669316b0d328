# ------------------------------------------------------------------
# test_route.py   PathFinder and the deciding routing model
# ------------------------------------------------------------------
import dataclasses
import hashlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tapbank import ROOT, dly, generator
from tapbank.errors import TapbankError
from tapbank.generator import layout
from tapbank.grid import Geometry, PinPlan, gap, grid_columns
from tapbank.route import _hints, repair, route, tree_hint, violations
from tapbank.rules import load_rules
from tapbank.solver import Infeasible, SolverError
from tapbank.spec import load_spec

CASES = Path(__file__).parent / "cases"

LAYOUTS = {
    "tdc_dly_1":      (ROOT / "cells" / "tdc_dly_1.spice", dly.PINS),
    "tristate_latch": (CASES / "tristate_latch.spice",
                       {"D": PinPlan("INPUT"), "G": PinPlan("INPUT"), "RE": PinPlan("INPUT"),
                        "BL": PinPlan("OUTPUT", "BL")}),
    "tg_flop":        (CASES / "tg_flop.spice",
                       {"D": PinPlan("INPUT", "TD"), "CLK": PinPlan("INPUT"), "Q": PinPlan("OUTPUT")}),
}

WIDTH_SITES = 21

# Listed misses: cases that do not route yet, which stay in and do not fail CI.
MISSES = {}


def lay_out(name, width=WIDTH_SITES, **options):
    netlist, pins = LAYOUTS[name]
    return layout(name, netlist, load_rules(), load_spec(), width, pins, **options)


def outcome(name):
    """The layout of a case, or the error that stopped it."""
    try:
        return lay_out(name)
    except TapbankError as error:
        return error


def digest(result):
    """Placement and routes, or the error, as one hash for comparing processes."""
    if isinstance(result, Exception):
        text = str(result)
    else:
        text = repr([(p.finger.name, p.slot, p.flipped) for p in result.placement.fingers])
        text += repr(sorted(result.routing.routes.items()))
        text += repr(sorted((net, node) for net, (node, _, _) in result.routing.access.items()))
    return hashlib.sha256(text.encode()).hexdigest()


def cases(names=None):
    """Case names as parameters, the listed misses marked as expected to fail."""
    return [pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[name])) if name in MISSES else name
            for name in sorted(names or LAYOUTS)]


@pytest.fixture(scope="module")
def routed():
    return {name: outcome(name) for name in LAYOUTS}


def layout_of(routed, name):
    result = routed[name]
    if isinstance(result, Exception):
        raise result
    return result


# ------------------------------------------------------------------
# outcomes
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", cases())
def test_case_routes_to_optimal(routed, name):
    result = layout_of(routed, name)
    assert result.placement.status == "OPTIMAL"
    assert result.routing.status == "OPTIMAL"


@pytest.mark.parametrize("name, pins, width", [
    ("cross_coupled",  ("q", "qb"),           4),
    ("inverter_chain", ("a", "b", "c", "d"), 6),
])
def test_small_case_routes_at_its_least_width(name, pins, width):
    plans = {pin: PinPlan("INPUT") for pin in pins}
    result = layout(name, CASES / f"{name}.spice", load_rules(), load_spec(), width, plans)
    assert result.routing.status == "OPTIMAL"
    assert len(result.grid.columns) == result.placement.slots + 1
    assert sorted(result.routing.access) == sorted(pins)


def test_inverter_chain_routes_with_one_free_column_more(chain):
    assert chain.routing.status == "OPTIMAL"
    assert len(chain.grid.columns) == chain.placement.slots + 2


def test_narrowest_delay_stage_routes_after_two_unroutable_placements():
    result = lay_out("tdc_dly_1", width=17)
    assert result.routing.status == "OPTIMAL"
    assert [type(miss) for miss in result.misses] == [Infeasible, Infeasible]
    for miss in result.misses:
        assert "routing is INFEASIBLE without the Metal2 cap, a proof that the nets do not fit the cell's " \
               "width of 8160 nm" in str(miss)


def test_placements_that_all_fail_to_route_fail_as_infeasible(monkeypatch):
    monkeypatch.setattr(generator, "PLACEMENT_TRIES", 2)
    with pytest.raises(Infeasible, match="tdc_dly_1: none of 2 placements of 14 slots and 4 pairs routes"):
        lay_out("tdc_dly_1", width=17)


def test_one_column_narrower_fails_as_infeasible():
    rules, spec = load_rules(), load_spec()
    counts = [len(grid_columns("tdc_dly_1", Geometry(rules, spec, width), spec, dly.PINS)[0]) for width in (16, 17)]
    assert counts[0] == counts[1] - 1
    with pytest.raises(Infeasible, match="tdc_dly_1: width ended INFEASIBLE"):
        lay_out("tdc_dly_1", width=16)


def test_work_limit_just_too_small_fails(routed):
    with pytest.raises(SolverError, match="tdc_dly_1: routing ended UNKNOWN"):
        route(layout_of(routed, "tdc_dly_1").grid, work_limit=1e-6)


# ------------------------------------------------------------------
# rules of the deciding model on hinted trees, and their repair
# ------------------------------------------------------------------

CHAIN_PINS = ("a", "b", "c", "d")


@pytest.fixture(scope="module")
def chain():
    plans = {pin: PinPlan("INPUT") for pin in CHAIN_PINS}
    return layout("inverter_chain", CASES / "inverter_chain.spice", load_rules(), load_spec(), 7, plans)


def routed_hints(result):
    negotiation = dataclasses.replace(result.routing.negotiation, routes=result.routing.routes)
    return _hints(result.grid, negotiation)


def with_elements(hints, net, indexes):
    kept, flow, taken = hints[net]
    return dict(hints, **{net: (kept | set(indexes), flow, taken)})


def test_routed_trees_break_no_rule(chain):
    assert violations(chain.grid, routed_hints(chain)) == []


def test_shared_element_names_both_nets(chain):
    hints = routed_hints(chain)
    taken = sorted(hints["b"][0])[0]
    assert violations(chain.grid, with_elements(hints, "a", [taken])) == ["a", "b"]


def test_elements_closer_than_their_space_name_both_nets(chain):
    hints = routed_hints(chain)
    owned = {index: net for net, hint in hints.items() for index in hint[0]}
    owner, other, b = next((owned[a], other, b) for a, b in chain.grid.conflicts
                           if a in owned and b not in owned
                           for other in chain.grid.elements[b].nets if other != owned[a] and other in hints)
    assert {owner, other} <= set(violations(chain.grid, with_elements(hints, other, [b])))


def test_route_without_a_tree_names_its_net(chain):
    hints = dict(routed_hints(chain), b=None)
    assert violations(chain.grid, hints) == ["b"]


def test_blocked_access_names_the_pin_and_the_blocker(chain):
    hints = routed_hints(chain)
    node, _, reserved = chain.routing.access["a"]
    blocker = next(index for index in reserved if index != node and "c" in chain.grid.elements[index].nets)
    assert violations(chain.grid, with_elements(hints, "c", [blocker])) == ["a", "c"]


@pytest.mark.parametrize("name", cases())
def test_access_hub_ends_the_tree(routed, name):
    result = layout_of(routed, name)
    for net in sorted(result.grid.access):
        last = len(result.grid.terminals[net])
        _, _, taken = tree_hint(result.grid, net, result.routing.routes[net])
        exchanged = sorted(amount for (number, _), amount in taken.items() if number == last)
        assert exchanged == [1], net


def test_repair_reroutes_a_net_left_without_route(chain):
    broken = dataclasses.replace(chain.routing.negotiation, routes=dict(chain.routing.routes, b=[]))
    values, repaired = repair(chain.grid, broken)
    assert values is not None and repaired.solved
    assert repaired.freed == [["b"]]


# ------------------------------------------------------------------
# routes as drawn shapes
# ------------------------------------------------------------------

def shapes_of(result, net, layer):
    elements = result.grid.elements
    return [box for index in result.routing.routes.get(net, ()) for box in elements[index].on(layer)]


@pytest.mark.parametrize("name", cases())
@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_different_nets_keep_their_space(routed, name, layer):
    result = layout_of(routed, name)
    space = result.grid.geometry.spaces[layer]
    nets = sorted(result.routing.routes)
    fixed = [(f.net, f.box) for f in result.grid.fixed if f.layer == layer]
    drawn = [(net, box) for net in nets for box in shapes_of(result, net, layer)] + fixed
    for index, (net, box) in enumerate(drawn):
        for other, other_box in drawn[index + 1:]:
            if net != other:
                assert gap(box, other_box) >= space, f"{net} and {other} on {layer}"


@pytest.mark.parametrize("name", cases(["tristate_latch", "tg_flop"]))
def test_router_pins_keep_free_metal2_to_a_block_track(routed, name):
    result = layout_of(routed, name)
    grid = result.grid
    space = grid.geometry.m2_space
    half = grid.geometry.m2_pad // 2
    router_pins = sorted(net for net, plan in LAYOUTS[name][1].items() if plan.router)
    assert sorted(result.routing.access) == router_pins
    for net, (node, track, _) in result.routing.access.items():
        assert node in result.routing.routes[net]
        x, y = grid.elements[node].at
        jog = type(grid.elements[node].shapes[0][1])(min(x, track) - half, y - half, max(x, track) + half, y + half)
        others = [box for other in result.routing.routes if other != net for box in shapes_of(result, other, "Metal2")]
        others += [f.box for f in grid.fixed if f.layer == "Metal2" and f.net != net]
        assert all(gap(jog, box) >= space for box in others), f"{net} has no free Metal2 to track {track}"


@pytest.mark.parametrize("name", cases())
def test_metal2_within_the_pathfinder_count(routed, name):
    routing = layout_of(routed, name).routing
    if routing.capped:
        assert routing.metal2 <= routing.negotiation.metal2


# ------------------------------------------------------------------
# determinism
# ------------------------------------------------------------------

DIGEST = """
import sys
sys.path.insert(0, {tests!r})
from test_route import LAYOUTS, digest, outcome
for name in sorted(LAYOUTS):
    print(name, digest(outcome(name)))
"""


def test_same_routes_under_two_hash_seeds():
    script = DIGEST.format(tests=str(Path(__file__).parent))
    runs = []
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        runs.append(subprocess.Popen([sys.executable, "-c", script], cwd=ROOT, env=environment,
                                     stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
    outputs = []
    for run in runs:
        stdout, stderr = run.communicate()
        assert run.returncode == 0, stderr
        outputs.append(stdout)
    assert outputs[0] == outputs[1]
    assert len(outputs[0].splitlines()) == len(LAYOUTS)
