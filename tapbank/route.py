# ------------------------------------------------------------------
# route.py   negotiated routes, then the deciding CP-SAT model
# ------------------------------------------------------------------
from collections import defaultdict
from dataclasses import dataclass

from ortools.graph.python import min_cost_flow
from ortools.sat.python import cp_model

from tapbank.errors import DrawError
from tapbank.solver import Infeasible, SolverError, solve

# ------------------------------------------------------------------
# PathFinder costs
# ------------------------------------------------------------------
ROUNDS          = 150       # negotiation rounds, a fixed count
PRESENT_START   = 2.0       # weight of another net on an element, first round
PRESENT_GROWTH  = 1.6       # its growth from round to round
PRESENT_LIMIT   = 1000.0    # its ceiling, which keeps costs within 64 bits
HISTORY_STEP    = 1.0       # added to an element's cost factor each round it is shared
COST_SCALE      = 10        # min-cost flow takes whole costs
RULE_WEIGHT     = 1.0       # weight of a reserved access node's Metal2 against a shared element

# cost of a wire per 10 nm, of a node, a via, a poly contact and its stub
LAYER_COST   = {"Metal1": 1, "Metal2": 3}
NODE_COST    = {"Metal1": 20, "Metal2": 60}
VIA_COST     = 150
CONTACT_COST = 50
STUB_COST    = 30

# The deciding model bounds the total wire at this multiple of the
# PathFinder routes' length.
WIRE_FACTOR = 2


@dataclass
class Negotiation:
    routes:  dict           # net -> sorted element indexes
    rounds:  int
    settled: bool           # every rule of the deciding model holds on the routes' trees
    metal2:  int            # Metal2 nodes its routes use
    length:  int
    access:  dict = None    # router pin -> the access node its last piece starts at


@dataclass
class Routing:
    routes:       dict      # net -> sorted element indexes
    access:       dict      # router pin -> (node, block track x, reserved elements)
    status:       str
    work:         float
    wall:         float
    metal2:       int
    negotiation:  Negotiation


def _element_cost(element):
    if element.kind == "edge":
        layer = element.shapes[0][0]
        return LAYER_COST[layer] * max(1, element.length // 10)
    if element.kind == "via":
        return VIA_COST
    if element.kind == "stub":
        return STUB_COST
    if element.kind == "contact":
        return CONTACT_COST
    return NODE_COST[element.shapes[0][0]]


def _sinks(grid, net):
    """The terminal groups of a net, with a router pin's access nodes last."""
    groups = [list(nodes) for nodes in grid.terminals[net]]
    if net in grid.access:
        groups.append([node for node, _, _ in grid.access[net]])
    return groups


def routed_nets(grid):
    return [net for net in grid.nets if len(_sinks(grid, net)) >= 2]


# ------------------------------------------------------------------
# PathFinder on min-cost flow
# ------------------------------------------------------------------

def negotiate(grid, rounds=ROUNDS):
    """Route every net piece by piece, weighing every rule of the deciding model.

    Another net on an element, on an element closer than its space or on the
    Metal2 that a chosen access node reserves raises an element's cost, and
    every element of a broken rule keeps a higher cost for the rounds after.
    PathFinder has settled when the routes' trees break no rule.
    """
    elements = grid.elements
    count    = len(elements)
    partners = defaultdict(list)
    for a, b in grid.conflicts:
        partners[a].append(b)
        partners[b].append(a)
    base = [_element_cost(element) for element in elements]
    links = [element for element in elements if element.link]
    nets = sorted(routed_nets(grid), key=lambda net: (-len(_sinks(grid, net)), net))
    reservations = {net: {node: reserved for node, _, reserved in grid.access[net]}
                    for net in nets if net in grid.access}

    history   = [0.0] * count
    owners    = [defaultdict(int) for _ in range(count)]
    reserving = [set() for _ in range(count)]
    routes    = {net: set() for net in nets}
    chosen    = {}
    present   = PRESENT_START

    def crowding(index, net):
        others = sum(n for owner, n in owners[index].items() if owner != net)
        others += sum(1 for partner in partners[index] for owner in owners[partner] if owner != net)
        others += RULE_WEIGHT * sum(1 for pin in reserving[index] if pin != net)
        return others

    def blocking(net, node):
        return RULE_WEIGHT * sum(1 for index in reservations[net][node] for owner in owners[index] if owner != net)

    def cost(index, net, extra=0):
        return int(COST_SCALE * base[index] * (1 + history[index]) * (1 + present * (crowding(index, net) + extra)))

    def piece(net, sources, tree, access=False):
        """Cheapest path from any source node to any tree node, and the source it starts at."""
        flow = min_cost_flow.SimpleMinCostFlow()
        source, sink = count, count + 1
        tails, heads, costs = [], [], []
        for link in links:
            if net not in link.nets:
                continue
            a, b = link.ends
            if net not in elements[a].nets or net not in elements[b].nets:
                continue
            link_cost = cost(link.index, net)
            tails += [a, link.index, b, link.index]
            heads += [link.index, b, link.index, a]
            costs += [link_cost, cost(b, net), link_cost, cost(a, net)]
        for node in sources:
            tails.append(source)
            heads.append(node)
            costs.append(cost(node, net, blocking(net, node) if access else 0))
        for node in tree:
            tails.append(node)
            heads.append(sink)
            costs.append(0)
        flow.add_arcs_with_capacity_and_unit_cost(tails, heads, [1] * len(tails), costs)
        flow.set_node_supply(source, 1)
        flow.set_node_supply(sink, -1)
        if flow.solve() != flow.OPTIMAL:
            return None, None
        used, start = set(), None
        for arc in range(flow.num_arcs()):
            if flow.flow(arc):
                used.update(end for end in (flow.tail(arc), flow.head(arc)) if end < count)
                if flow.tail(arc) == source:
                    start = flow.head(arc)
        return used, start

    settled = False
    done = 0
    for done in range(1, rounds + 1):
        for net in nets:
            for index in routes[net]:
                owners[index][net] -= 1
                if not owners[index][net]:
                    del owners[index][net]
            groups = _sinks(grid, net)
            tree = set(groups[0])
            used = set()
            for number, group in enumerate(groups[1:], start=1):
                access = net in reservations and number == len(groups) - 1
                path, start = piece(net, group, sorted(tree), access)
                if path is None:
                    raise DrawError(f"{grid.name}: net {net} has no path at all between its terminals")
                used |= path
                tree |= path | set(group)
                if access:
                    for index in reservations[net].get(chosen.get(net), ()):
                        reserving[index].discard(net)
                    chosen[net] = start
                    for index in reservations[net][start]:
                        reserving[index].add(net)
            routes[net] = used
            for index in used:
                owners[index][net] += 1

        broken, _ = breaches(grid, _trees(grid, routes, chosen))
        if not broken:
            settled = True
            break
        for index in broken:
            history[index] += HISTORY_STEP
        present = min(present * PRESENT_GROWTH, PRESENT_LIMIT)

    ordered = {net: sorted(routes[net]) for net in sorted(routes)}
    metal2 = sum(1 for net in ordered for index in ordered[net]
                 if elements[index].kind == "node" and elements[index].shapes[0][0] == "Metal2")
    length = sum(elements[index].length for net in ordered for index in ordered[net] if elements[index].link)
    return Negotiation(ordered, done, settled, metal2, length, dict(sorted(chosen.items())))


def _trees(grid, routes, access=None):
    access = access or {}
    return {net: tree_hint(grid, net, routes.get(net, ()), access.get(net)) for net in routed_nets(grid)}


def _hints(grid, negotiation):
    """Each net's PathFinder route cut to its tree, or None where it is not one."""
    return _trees(grid, negotiation.routes, negotiation.access)


def breaches(grid, hints):
    """Elements and nets of hinted trees that break a rule of the deciding model.

    These are elements shared by two nets or closer than their space to
    another net's, near pairs and fixed shapes of one net left without their
    closing link, Metal2 that another net takes from a chosen access node,
    and nets whose routes make no tree.
    """
    owners = defaultdict(set)
    elements, nets = set(), set()
    for net, hint in hints.items():
        if hint is None:
            nets.add(net)
            continue
        for index in hint[0]:
            owners[index].add(net)
    for index, found in owners.items():
        if len(found) > 1:
            elements.add(index)
            nets |= found
    for a, b in grid.conflicts:
        if owners.get(a) and owners.get(b) and owners[a] != owners[b]:
            elements |= {a, b}
            nets |= owners[a] | owners[b]
    for a, b, closing in grid.near:
        if owners.get(a) and owners.get(b) and not any(owners.get(c) for c in closing):
            elements |= {a, b}
            nets |= owners[a] | owners[b]
    for index, closing in grid.fixed_closing:
        if owners.get(index) and not any(owners.get(c) for c in closing):
            elements.add(index)
            nets |= owners[index]
    for net, options in sorted(grid.access.items()):
        if hints.get(net) is None:
            continue
        last = len(_sinks(grid, net)) - 1
        for node, _, reserved in options:
            if hints[net][2].get((last, node), 0) > 0:
                taken = [index for index in reserved if owners.get(index, set()) - {net}]
                if taken:
                    elements |= {node, *taken}
                    nets |= {net}.union(*(owners[index] for index in taken))
    return elements, nets


def violations(grid, hints):
    """Nets whose hinted trees break a rule of the deciding model."""
    return sorted(breaches(grid, hints)[1])


# ------------------------------------------------------------------
# hint of the deciding model
# ------------------------------------------------------------------

def tree_hint(grid, net, route, access_node=None):
    """A net's PathFinder route as a tree from group 0, with its flows.

    Every group is a hub joined to its members, since the fixed shape of a
    group joins them without a link. Returns the elements kept, the flow of
    each kept link from its first end to its second (negative the other way)
    and, for each group and member, the flow the group takes there (negative
    where it gives). Links off the tree and branches that end at no group are
    left out, since the deciding model forbids both.
    """
    elements = grid.elements
    groups = _sinks(grid, net)
    members = set(route)
    adjacent = defaultdict(list)
    for index in sorted(members):
        element = elements[index]
        if element.link and all(end in members for end in element.ends):
            a, b = element.ends
            adjacent[a].append((index, b))
            adjacent[b].append((index, a))
    # The access nodes of a router pin are alternatives that no shape joins,
    # so the tree may end at their hub but never pass through it. Where
    # PathFinder chose one, only that one joins the hub.
    access = len(groups) - 1 if net in grid.access else None
    for number, nodes in enumerate(groups):
        hub = ("group", number)
        for node in nodes:
            if number == access and access_node is not None and node != access_node:
                continue
            if node in members:
                if number != access:
                    adjacent[hub].append((("member", number, node), node))
                adjacent[node].append((("member", number, node), hub))

    root = ("group", 0)
    parent = {root: None}
    order = [root]
    for node in order:
        for link, other in sorted(adjacent[node], key=repr):
            if other not in parent:
                parent[other] = (link, node)
                order.append(other)
    if any(("group", number) not in parent for number in range(1, len(groups))):
        return None

    below = defaultdict(int)
    for number in range(1, len(groups)):
        below[("group", number)] += 1
    flow, taken, kept = {}, {}, set()
    for node in reversed(order[1:]):
        if not below[node]:
            continue
        link, up = parent[node]
        below[up] += below[node]
        if isinstance(link, tuple):
            _, number, member = link
            amount = below[node]
            # into the hub is taken by the group, out of it is given
            taken[(number, member)] = amount if node == ("group", number) else -amount
        else:
            a, _ = elements[link].ends
            flow[link] = below[node] if a == up else -below[node]
            kept.add(link)
        kept.update(item for item in (node, up) if isinstance(item, int))
    return kept, flow, taken


# ------------------------------------------------------------------
# the deciding model
# ------------------------------------------------------------------

def _model(grid, negotiation, metal2_cap):
    elements = grid.elements
    nets = routed_nets(grid)
    model = cp_model.CpModel()
    use = {}
    used = {}
    for element in elements:
        for net in element.nets:
            if net in nets:
                use[(element.index, net)] = model.NewBoolVar(f"use_{element.index}_{net}")
        used[element.index] = model.NewBoolVar(f"used_{element.index}")
        model.Add(sum(use.get((element.index, net), 0) for net in element.nets) == used[element.index])

    def uses(index, net):
        return use.get((index, net), 0)

    # links join nodes of their own net
    for element in elements:
        if element.link:
            for net in element.nets:
                if (element.index, net) in use:
                    for end in element.ends:
                        if (end, net) in use:
                            model.AddImplication(use[(element.index, net)], use[(end, net)])
                        else:
                            model.Add(use[(element.index, net)] == 0)

    # elements closer than their space carry one net, near ones only when joined
    for a, b in grid.conflicts:
        for net in elements[a].nets:
            if (a, net) in use:
                model.Add(use[(a, net)] + used[b] - uses(b, net) <= 1)
    for a, b, closing in grid.near:
        model.Add(used[a] + used[b] - 1 <= sum(used[c] for c in closing))
    for index, closing in grid.fixed_closing:
        model.Add(used[index] <= sum(used[c] for c in closing))

    # ------------------------------------------------------------------
    # one tree a net, by a single-commodity flow
    # ------------------------------------------------------------------
    incident = defaultdict(list)
    for element in elements:
        if element.link:
            for end in element.ends:
                incident[end].append(element.index)

    access    = {}
    lengths   = []
    flows     = {}
    exchanges = {}
    for net in nets:
        groups = _sinks(grid, net)
        demand = len(groups) - 1
        inflow, outflow = defaultdict(list), defaultdict(list)
        for element in elements:
            if not element.link or (element.index, net) not in use:
                continue
            a, b = element.ends
            forward  = model.NewIntVar(0, demand, f"forward_{element.index}_{net}")
            backward = model.NewIntVar(0, demand, f"backward_{element.index}_{net}")
            model.Add(forward + backward <= demand * use[(element.index, net)])
            model.Add(forward + backward >= use[(element.index, net)])
            flows[(element.index, net)] = (forward, backward)
            outflow[a].append(forward)
            inflow[b].append(forward)
            outflow[b].append(backward)
            inflow[a].append(backward)
            if element.length:
                lengths.append(element.length * use[(element.index, net)])

        terminal = set()
        for number, nodes in enumerate(groups):
            is_access = net in grid.access and number == len(groups) - 1
            exchange = []
            for node in nodes:
                if (node, net) not in use:
                    continue
                taken = model.NewIntVar(0, demand, f"taken_{number}_{node}_{net}")
                given = model.NewIntVar(0, demand, f"given_{number}_{node}_{net}")
                model.Add(taken + given <= demand * use[(node, net)])
                if is_access:
                    chosen = model.NewBoolVar(f"access_{node}_{net}")
                    access[(net, node)] = chosen
                    model.Add(taken + given <= demand * chosen)
                else:
                    terminal.add(node)
                outflow[node].append(taken)
                inflow[node].append(given)
                exchange.append(taken - given)
                exchanges[(net, number, node)] = (taken, given)
            model.Add(sum(exchange) == (-demand if number == 0 else 1))

        for node in sorted(set(inflow) | set(outflow)):
            model.Add(sum(inflow[node]) == sum(outflow[node]))

        # no dangling metal, and no element left unconnected
        for element in elements:
            if element.link or (element.index, net) not in use:
                continue
            degree = sum(use[(link, net)] for link in incident[element.index] if (link, net) in use)
            if element.index in terminal and (net, element.index) in access:
                model.Add(degree >= use[(element.index, net)] - access[(net, element.index)])
            elif element.index in terminal:
                model.Add(degree >= use[(element.index, net)])
            elif (net, element.index) in access:
                model.Add(degree >= 2 * use[(element.index, net)] - 2 * access[(net, element.index)])
            else:
                model.Add(degree >= 2 * use[(element.index, net)])

    # ------------------------------------------------------------------
    # pin access
    # ------------------------------------------------------------------
    for net, options in sorted(grid.access.items()):
        if net not in nets:
            continue
        chosen = [access[(net, node)] for node, _, _ in options if (net, node) in access]
        if not chosen:
            raise DrawError(f"{grid.name}: router pin {net} has no access node it may use")
        model.AddExactlyOne(chosen)
        for node, _, reserved in options:
            if (net, node) not in access:
                continue
            model.AddImplication(access[(net, node)], use[(node, net)])
            for index in reserved:
                model.Add(access[(net, node)] + used[index] - uses(index, net) <= 1)

    # ------------------------------------------------------------------
    # bounds
    # ------------------------------------------------------------------
    metal2_nodes = [used[e.index] for e in elements if e.kind == "node" and e.shapes[0][0] == "Metal2"]
    if metal2_cap is not None:
        model.Add(sum(metal2_nodes) <= metal2_cap)
    model.Add(sum(lengths) <= WIRE_FACTOR * max(negotiation.length, 1))

    # ------------------------------------------------------------------
    # hint, PathFinder's trees
    # ------------------------------------------------------------------
    hints = _hints(grid, negotiation)
    hinted = defaultdict(set)
    for net in nets:
        kept, flow, exchange = hints[net] or (set(), {}, {})
        last = len(_sinks(grid, net)) - 1
        for index in kept:
            hinted[index].add(net)
        for (index, owner), variable in use.items():
            if owner == net:
                model.AddHint(variable, index in kept)
        for (index, owner), (forward, backward) in flows.items():
            if owner == net:
                model.AddHint(forward, max(flow.get(index, 0), 0))
                model.AddHint(backward, max(-flow.get(index, 0), 0))
        for (owner, number, node), (taken, given) in exchanges.items():
            if owner == net:
                model.AddHint(taken, max(exchange.get((number, node), 0), 0))
                model.AddHint(given, max(-exchange.get((number, node), 0), 0))
        for (owner, node), variable in access.items():
            if owner == net:
                model.AddHint(variable, exchange.get((last, node), 0) > 0)
    for element in elements:
        model.AddHint(used[element.index], bool(hinted[element.index] & set(element.nets)))
    return model, use, access, metal2_nodes


def route(grid, negotiation, work_limit=None):
    """The deciding model on a settled negotiation's legal trees; OPTIMAL or an error.

    The trees are a solution of the model, so any end but OPTIMAL fails the
    build, INFEASIBLE included.
    """
    if not negotiation.settled:
        raise DrawError(f"{grid.name}: PathFinder did not settle in {negotiation.rounds} rounds, "
                        f"so no model decides its routes")
    model, use, access, metal2_nodes = _model(grid, negotiation, negotiation.metal2)
    try:
        result = solve(model, grid.name, "routing", work_limit)
    except Infeasible as error:
        raise SolverError(f"{error}, although PathFinder's legal routes are one solution", error.work) from None
    solver = result.solver

    routes = defaultdict(list)
    for (index, net), variable in sorted(use.items()):
        if solver.Value(variable):
            routes[net].append(index)
    chosen = {}
    for net, options in sorted(grid.access.items()):
        for node, track, reserved in options:
            if (net, node) in access and solver.Value(access[(net, node)]):
                chosen[net] = (node, track, reserved)
    if set(chosen) != {net for net in grid.access if net in routed_nets(grid)}:
        raise SolverError(f"{grid.name}: routing left a router pin without an access node")
    metal2 = sum(solver.Value(variable) for variable in metal2_nodes)
    return Routing(dict(routes), chosen, result.status, result.work, result.wall, metal2, negotiation)
