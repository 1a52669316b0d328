# ------------------------------------------------------------------
# test_route.py   width search, PathFinder and the deciding model
# ------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from layout_cases import CASES, MISSES, REFUSED, cases, layout_of, read_record, side_by_side
from tapbank import dly, generator, route as router, slices, solver
from tapbank.errors import DrawError, TapbankError
from tapbank.generator import SearchSpent, layout
from tapbank.grid import Geometry, PinPlan, gap, grid_columns, grid_rows
from tapbank.report import grid_of
from tapbank.route import _hints, breaches, negotiate, route, routed_nets, tree_hint, violations
from tapbank.rules import load_rules
from tapbank.solver import SolverError
from tapbank.spec import load_spec

FOLDER = Path(__file__).parent / "cases"

# ------------------------------------------------------------------
# outcomes of the cases
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", cases())
def test_case_routes_to_optimal(case_layouts, name):
    result = layout_of(case_layouts, name)
    assert result.placement.status == "OPTIMAL"
    assert result.routing.status == "OPTIMAL"
    assert result.search.tries[-1].outcome == "routed"
    assert all(attempt.outcome != "routed" for attempt in result.search.tries[:-1])


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_case_too_large_for_the_cell_fails_naming_its_widths(case_layouts, name):
    error = case_layouts[name]
    assert isinstance(error, SearchSpent)
    assert str(error).startswith(REFUSED[name])


def test_every_case_ends_as_the_serial_record_under_the_other_hash_seed(case_runs):
    _, digests = case_runs
    recorded = {name: digest for name, (digest, _) in read_record().items()}
    assert sorted(digests) == sorted(CASES)
    differing = sorted(name for name in CASES if digests[name] != recorded.get(name))
    assert differing == [], f"run python tests/layout_cases.py --record after a generator change: {differing}"


def test_missing_or_garbled_record_fails_naming_it(tmp_path):
    path = tmp_path / "layouts.toml"
    with pytest.raises(RuntimeError, match=f"{path}: not a record"):
        read_record(path)
    path.write_text('[aoi21]\ndigest = "0f"\n')
    with pytest.raises(RuntimeError, match=f"{path}: not a record"):
        read_record(path)


def test_worker_that_fails_stops_the_session_naming_its_case(tmp_path):
    with pytest.raises(RuntimeError, match="(?s)nocase: .*KeyError"):
        side_by_side(tmp_path, ["nocase"], workers=1)


@pytest.mark.parametrize("name", cases())
def test_unsettled_tries_are_passed_by_without_a_solve(case_layouts, name):
    for attempt in layout_of(case_layouts, name).search.tries:
        if attempt.outcome != "routed":
            assert (attempt.routing_work, attempt.routing_wall) == (0.0, 0.0)


def test_flop_with_reset_sweeps_from_the_row_bound_with_every_model_decided(case_layouts):
    result = case_layouts["dff_reset"]
    search = result.search
    first = search.tries[0]
    assert (first.slots, first.number, first.limit) == (search.bound, 0, search.limits[0])
    assert all(attempt.outcome in ("no placement", "no grid", "unsettled", "routed") for attempt in search.tries)
    assert "UNKNOWN" not in str(result)


# ------------------------------------------------------------------
# the width search on small cases
# ------------------------------------------------------------------

def small(name, width, pins, **options):
    plans = {pin: PinPlan("INPUT") for pin in pins}
    return layout(name, FOLDER / f"{name}.spice", load_rules(), load_spec(), width, plans, **options)


@pytest.mark.parametrize("name, pins, width", [
    ("cross_coupled",  ("q", "qb"),           4),
    ("inverter_chain", ("a", "b", "c", "d"), 6),
])
def test_small_case_routes_at_its_least_width(name, pins, width):
    result = small(name, width, pins)
    assert result.routing.status == "OPTIMAL"
    assert len(result.grid.columns) == result.placement.slots + 1
    assert sorted(result.routing.access) == sorted(pins)


def test_search_moves_on_by_count_and_routes_wider(monkeypatch):
    monkeypatch.setattr(generator, "TRIES_PER_WIDTH", 1)
    result = small("xor2", 11, ("A", "B", "X"), rounds=3)
    outcomes = [(attempt.slots, attempt.outcome, attempt.rounds) for attempt in result.search.tries]
    assert result.search.bound == 6
    assert outcomes[:2] == [(6, "no placement", 0), (7, "unsettled", 3)]
    assert outcomes[2][:2] == (8, "routed")
    assert result.placement.slots == 8


@pytest.mark.xfail(reason="with the wire counted, tg_mux2 routes at 7 slots in the first sweep")
def test_case_that_settles_only_at_the_capacity_routes_in_the_second_sweep(monkeypatch):
    monkeypatch.setattr(generator, "TRIES_PER_WIDTH", 1)
    result = small("tg_mux2", 11, ("A0", "A1", "S", "X"), rounds=3)
    tight, full = result.search.limits
    outcomes = [(attempt.limit, attempt.slots, attempt.outcome) for attempt in result.search.tries]
    assert all(limit == tight and outcome != "routed" for limit, _, outcome in outcomes[:4])
    assert outcomes[-1] == (full, 7, "routed") and result.placement.cut_limit == full


def test_spent_search_names_every_width_and_try():
    with pytest.raises(SearchSpent) as failure:
        small("aoi21", 5, ("A1", "A2", "B1", "Y"), rounds=1)
    message = str(failure.value)
    assert message.startswith("aoi21: no placement from 3 to 3 slots at cut limits 4, 5 routed: "
                              "3 slots at cut limit 4 try 1 unsettled; 3 slots at cut limit 4 try 2 unsettled; ")
    assert "3 slots at cut limit 5 try 1" in message


def test_spent_budget_fails(monkeypatch):
    monkeypatch.setitem(generator.SEARCH_BUDGET, "rounds", 1)
    with pytest.raises(SearchSpent, match="aoi21: the search spent its budget of .* and 1 PathFinder rounds"):
        small("aoi21", 5, ("A1", "A2", "B1", "Y"), rounds=2)


def test_second_sweep_runs_at_the_capacity_only_after_the_first_routes_nothing(monkeypatch):
    rules, spec = load_rules(), load_spec()
    rows = len(grid_rows(Geometry(rules, spec, 4), spec))
    monkeypatch.setattr(generator, "CUT_MARGIN", rows - 2)
    result = small("cross_coupled", 4, ("q", "qb"))
    limits = [(attempt.limit, attempt.outcome) for attempt in result.search.tries]
    assert result.search.limits == (1, 2)
    assert all(outcome == "no placement" for limit, outcome in limits if limit == 1)
    assert limits[-1] == (2, "routed") and limits[0][0] == 1


def test_model_given_only_the_budget_left_fails_as_a_spent_search(monkeypatch):
    monkeypatch.setitem(generator.SEARCH_BUDGET, "work", 1e-6)
    with pytest.raises(SearchSpent, match="aoi21: the placement model at 3 slots stopped at the 0.00 deterministic "
                                          "seconds that the search budget had left"):
        small("aoi21", 5, ("A1", "A2", "B1", "Y"))


def test_placement_work_limit_just_too_small_fails_with_the_search_so_far(monkeypatch):
    monkeypatch.setitem(solver.WORK_LIMITS, "placement", 1e-6)
    with pytest.raises(SolverError, match="aoi21: placement ended UNKNOWN.*the search so far: nothing"):
        small("aoi21", 5, ("A1", "A2", "B1", "Y"))


# ------------------------------------------------------------------
# PathFinder and the deciding model on one small cell
# ------------------------------------------------------------------

CHAIN_PINS = ("a", "b", "c", "d")


@pytest.fixture(scope="module")
def chain():
    return small("inverter_chain", 7, CHAIN_PINS)


def test_inverter_chain_routes_with_one_free_column_more(chain):
    assert chain.routing.status == "OPTIMAL"
    assert len(chain.grid.columns) == chain.placement.slots + 2


def test_routing_work_limit_just_too_small_fails(chain):
    with pytest.raises(SolverError, match="inverter_chain: routing ended UNKNOWN"):
        route(chain.grid, chain.routing.negotiation, work_limit=1e-6)


def test_unsettled_negotiation_is_not_decided(chain):
    unsettled = dataclasses.replace(chain.routing.negotiation, settled=False)
    with pytest.raises(DrawError, match="inverter_chain: PathFinder did not settle"):
        route(chain.grid, unsettled)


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
    elements, nets = breaches(chain.grid, with_elements(hints, "c", [blocker]))
    assert sorted(nets) == ["a", "c"] and {node, blocker} <= elements


@pytest.mark.parametrize("name", [
    "tg_flop",
    pytest.param("pdff_draft", marks=pytest.mark.xfail(reason=MISSES["pdff_draft"])),
])
def test_weighed_pathfinder_leaves_legal_routes_that_the_model_confirms(case_layouts, monkeypatch, name):
    result = layout_of(case_layouts, name)
    weighed = result.routing.negotiation
    assert weighed.settled and result.routing.status == "OPTIMAL"

    # The flop's routed placement with the rules weighed as nothing.
    monkeypatch.setattr(router, "RULE_WEIGHT", 0.0)
    unweighed = negotiate(result.grid, rounds=weighed.rounds)
    _, nets = breaches(result.grid, _hints(result.grid, unweighed))
    assert not unweighed.settled and nets


# ------------------------------------------------------------------
# routes as drawn shapes
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", cases())
def test_access_hub_ends_the_tree(case_layouts, name):
    result = layout_of(case_layouts, name)
    for net in sorted(result.grid.access):
        last = len(result.grid.terminals[net])
        node = result.routing.access[net][0]
        _, _, taken = tree_hint(result.grid, net, result.routing.routes[net], node)
        exchanged = sorted(amount for (number, _), amount in taken.items() if number == last)
        assert exchanged == [1], net


def route_shapes(grid, routes, net, layer):
    return [box for index in routes.get(net, ()) for box in grid.elements[index].on(layer)]


def assert_spaces_kept(grid, routes, layer):
    space = grid.geometry.spaces[layer]
    fixed = [(f.net, f.box) for f in grid.fixed if f.layer == layer]
    drawn = [(net, box) for net in sorted(routes) for box in route_shapes(grid, routes, net, layer)] + fixed
    for index, (net, box) in enumerate(drawn):
        for other, other_box in drawn[index + 1:]:
            if net != other:
                assert gap(box, other_box) >= space, f"{net} and {other} on {layer}"


@pytest.mark.parametrize("name", cases())
@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_different_nets_keep_their_space(case_layouts, name, layer):
    result = layout_of(case_layouts, name)
    assert_spaces_kept(result.grid, result.routing.routes, layer)


def assert_free_access(grid, routes, access, pins):
    """Every router pin's access node is on its route, with free Metal2 to its block track."""
    space = grid.geometry.m2_space
    assert sorted(access) == sorted(net for net, plan in pins.items() if plan.router)
    for net, (node, track) in access.items():
        assert node in routes[net]
        x, y = grid.elements[node].at
        jog = grid.access_region(x, y, track)
        others = [box for other in routes if other != net for box in route_shapes(grid, routes, other, "Metal2")]
        others += [f.box for f in grid.fixed if f.layer == "Metal2" and f.net != net]
        assert all(gap(jog, box) >= space for box in others), f"{net} has no free Metal2 to track {track}"


@pytest.mark.parametrize("name", cases())
def test_router_pins_keep_free_metal2_to_a_block_track(case_layouts, name):
    result = layout_of(case_layouts, name)
    access = {net: (node, track) for net, (node, track, _) in result.routing.access.items()}
    assert_free_access(result.grid, result.routing.routes, access, CASES[name][1])


@pytest.mark.parametrize("name", cases())
def test_metal2_within_the_pathfinder_count(case_layouts, name):
    routing = layout_of(case_layouts, name).routing
    assert routing.metal2 <= routing.negotiation.metal2


# ------------------------------------------------------------------
# library cells as make laid them out
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def made(made_report):
    """make's report and the rebuilt grid of every transistor cell."""
    rules, spec = load_rules(), load_spec()
    return {name: (made_report(name), grid_of(made_report(name), cell.netlist, cell.pins, rules, spec))
            for name, cell in slices.CELLS.items()}


@pytest.mark.parametrize("name", sorted(slices.CELLS))
def test_library_cell_routed_on_its_last_try_to_optimal(made, name):
    report, _ = made[name]
    assert (report["placement"]["status"], report["routing"]["status"]) == ("OPTIMAL", "OPTIMAL")
    *earlier, last = report["search"]["tries"]
    assert last["outcome"] == "routed"
    for attempt in earlier:
        assert attempt["outcome"] != "routed"
        assert (attempt["routing_work"], attempt["routing_wall"]) == (0.0, 0.0)
    assert report["routing"]["metal2"] <= report["routing"]["pathfinder_metal2"]


@pytest.mark.parametrize("name", sorted(slices.CELLS))
def test_library_cell_routes_every_net_of_its_grid(made, name):
    report, grid = made[name]
    routes = report["routing"]["routes"]
    assert sorted(routes) == sorted(routed_nets(grid))
    assert all(0 <= index < len(grid.elements) for elements in routes.values() for index in elements)


@pytest.mark.parametrize("name", sorted(slices.CELLS))
@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_library_cell_nets_keep_their_space(made, name, layer):
    report, grid = made[name]
    assert_spaces_kept(grid, report["routing"]["routes"], layer)


@pytest.mark.parametrize("name", sorted(slices.CELLS))
def test_library_cell_router_pins_keep_free_metal2_to_a_block_track(made, name):
    report, grid = made[name]
    access = {net: (entry["node"], entry["track_x"]) for net, entry in report["routing"]["access"].items()}
    assert_free_access(grid, report["routing"]["routes"], access, slices.CELLS[name].pins)


def test_flop_and_latch_have_router_pins_to_reach(made):
    assert sorted(made["tdc_dff_1"][0]["routing"]["access"]) == ["CLK", "Q"]
    assert sorted(made["tdc_latrd_1"][0]["routing"]["access"]) == ["D", "G", "RE"]


# ------------------------------------------------------------------
# widths of the delay stage
# ------------------------------------------------------------------

def test_delay_stage_one_column_narrower_than_it_fits_fails():
    rules, spec = load_rules(), load_spec()
    counts = [len(grid_columns("tdc_dly_1", Geometry(rules, spec, width), spec, dly.PINS)[0]) for width in (16, 17)]
    assert counts[0] == counts[1] - 1
    with pytest.raises(TapbankError, match="tdc_dly_1: the row bound of 14 slots exceeds the cell's 13"):
        layout("tdc_dly_1", dly.NETLIST, rules, spec, 16, dly.PINS)
