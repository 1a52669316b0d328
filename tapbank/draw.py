# ------------------------------------------------------------------
# draw.py   placements and routes turned into cell shapes
# ------------------------------------------------------------------
from collections import defaultdict

import klayout.db as kdb

from tapbank.drawing import Box, Cell, to_dbu
from tapbank.errors import DrawError
from tapbank.grid import POWER
from tapbank.row import draw_frame, draw_ties

# layers whose pieces of one net are merged before they are written
MERGED = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


def _boxes(region):
    """Rectangles that cover a merged Manhattan region, in a fixed order."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_convex(kdb.Polygon.PO_any):
            if not piece.is_box():
                raise DrawError(f"a drawn shape is not Manhattan: {piece}")
            box = piece.bbox()
            boxes.append(Box(box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def _region(boxes):
    region = kdb.Region()
    for box in boxes:
        region.insert(kdb.Box(box.left, box.bottom, box.right, box.top))
    return region


def net_shapes(result):
    """Every shape of the placed and routed cell as (layer, net) -> boxes; net None for devices."""
    grid = result.grid
    shapes = defaultdict(list)
    for box in grid.devices.activ:
        shapes[("Activ", None)].append(box)
    for net, box, _ in grid.devices.gates.values():
        shapes[("GatPoly", net)].append(box)
    for fixed in grid.devices.contacts + grid.devices.straps + grid.tracks:
        shapes[(fixed.layer, fixed.net)].append(fixed.box)
    for net, elements in sorted(result.routing.routes.items()):
        for index in elements:
            for layer, box in grid.elements[index].shapes:
                shapes[(layer, net)].append(box)
    return shapes


def _meet_area(name, shapes, layer, least_area, landing, space, grid, reserved=None):
    """Grow each piece of a net on layer below its least area into a landing.

    A piece is one node of a net, such as a via landing at a route's end,
    with any strap end or stub that touches it. Its bounding box grows about
    its centre, on the drawing grid, to the landing's height where that keeps
    its space to every other net and to the regions reserved for other nets,
    else to the landing's length along x.
    """
    others = defaultdict(kdb.Region)
    for (shape_layer, net), boxes in shapes.items():
        if shape_layer == layer:
            others[net] += _region(boxes)
    for net, boxes in (reserved or {}).items():
        others[net] += _region(boxes)
    for (shape_layer, net), boxes in sorted(shapes.items(), key=lambda item: (item[0][0], str(item[0][1]))):
        if shape_layer != layer or net is None:
            continue
        foreign = kdb.Region()
        for other, region in others.items():
            if other != net:
                foreign += region
        grown = []
        for polygon in _region(boxes).merged().each():
            if polygon.area() * 1e-6 >= least_area:
                continue
            box = polygon.bbox()
            x, y = box.center().x, box.center().y
            low, left = (y - landing // 2) // grid * grid, (x - landing // 2) // grid * grid
            tall = kdb.Box(box.left, min(box.bottom, low), box.right, max(box.top, low + landing))
            wide = kdb.Box(min(box.left, left), box.bottom, max(box.right, left + landing), box.top)
            for option in (tall, wide):
                if option.area() * 1e-6 >= least_area and (kdb.Region(option).sized(space - 1) & foreign).is_empty():
                    grown.append(Box(option.left, option.bottom, option.right, option.top))
                    break
            else:
                raise DrawError(f"{name}: a {layer} piece of {net} at ({x}, {y}) is below its least area "
                                f"and has no room to grow")
        boxes.extend(grown)


def wide_line_spaces(metal, width, run, space):
    """Centres of the gaps below space, over a run longer than run, beside a line wider than width.

    A line is wide where the metal holds a square of the width and a little
    more, which is what opening the metal by half the width leaves.
    """
    metal = metal.merged()
    wide_edges = metal.sized(-(width // 2)).sized(width // 2).edges()
    pairs = metal.space_check(space, False, kdb.Metrics.Euclidian, None, run + 1, None)
    places = []
    for pair in pairs.each():
        if any(not (kdb.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            centre = pair.bbox().center()
            places.append((centre.x, centre.y))
    return sorted(places)


def metal1_wide_line_spaces(metal1, rules):
    """The places where a Metal1 region breaks M1.e."""
    return wide_line_spaces(metal1, to_dbu(rules.value("M1.e_w")), to_dbu(rules.value("M1.e_cr")),
                            to_dbu(rules.value("M1.e")))


def check_wide_line_space(cell, rules):
    """Fail a drawn cell whose Metal1 breaks M1.e."""
    places = metal1_wide_line_spaces(_region([box for layer, box in cell.shapes if layer == "Metal1"]), rules)
    if places:
        shown = ", ".join(f"({x / 1000:.3f}, {y / 1000:.3f})" for x, y in places[:3])
        raise DrawError(f"{cell.name}: {len(places)} Metal1 gaps beside a wide line break M1.e, at {shown}")


def draw(result, rules, spec):
    """The drawn cell of a layout whose placement and routes ended OPTIMAL."""
    name = result.name
    if result.placement.status != "OPTIMAL" or result.routing.status != "OPTIMAL":
        raise DrawError(f"{name}: placement ended {result.placement.status} and routing "
                        f"{result.routing.status}; only OPTIMAL is drawn")
    grid = result.grid
    geometry = grid.geometry

    # router pin access
    access = defaultdict(list)
    for net, (node, track, _) in sorted(result.routing.access.items()):
        x, y = grid.elements[node].at
        access[net].append(grid.access_region(x, y, track))

    shapes = net_shapes(result)
    _meet_area(name, shapes, "Metal1", rules.value("M1.d"), geometry.m1_pad_height, geometry.m1_space, geometry.grid)
    _meet_area(name, shapes, "Metal2", rules.value("M2.d"), geometry.m2_landing, geometry.m2_space, geometry.grid,
               access)

    cell = Cell(name, geometry.width, geometry.height, site=spec.row.site)
    draw_frame(cell, spec)
    draw_ties(cell, spec, rules)

    # ------------------------------------------------------------------
    # pins
    # ------------------------------------------------------------------
    # A router pin also takes its net's Metal2, since the block's router would
    # take that wire for an obstruction over the pin's own Metal1.
    pin_layers = {}
    for net, plan in sorted(grid.pins.items()):
        if plan.router:
            pin_layers[net] = ("Metal1", "Metal2")
        elif plan.track in ("TD", "BL"):
            pin_layers[net] = ("Metal2",)
        else:
            pin_layers[net] = ("Metal3",)
        if not shapes.get((pin_layers[net][0], net)):
            raise DrawError(f"{name}: pin {net} has no {pin_layers[net][0]} shape")

    # ------------------------------------------------------------------
    # shapes
    # ------------------------------------------------------------------
    # The frame draws the rails, so a supply's straps join its pin less the rail.
    rails = {"VSS": Box(0, geometry.vss_rail[0], geometry.width, geometry.vss_rail[1]),
             "VDD": Box(0, geometry.vdd_rail[0], geometry.width, geometry.vdd_rail[1])}
    supply_use = {"VSS": "GROUND", "VDD": "POWER"}
    for (layer, net), boxes in sorted(shapes.items(), key=lambda item: (item[0][0], str(item[0][1]))):
        if layer not in MERGED:
            raise DrawError(f"{name}: no drawing for layer {layer}")
        region = _region(boxes)
        if net in POWER and layer == "Metal1":
            region -= _region([rails[net]])
        for box in _boxes(region):
            if net in POWER and layer == "Metal1":
                cell.add_pin(net, "INOUT", layer, box, use=supply_use[net])
            elif net in grid.pins and layer in pin_layers[net]:
                cell.add_pin(net, grid.pins[net].direction, layer, box)
            else:
                cell.add(layer, box)
    return cell
