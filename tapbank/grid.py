# ------------------------------------------------------------------
# grid.py   routing grid of a placed transistor cell
# ------------------------------------------------------------------
import math
from collections import defaultdict
from dataclasses import dataclass

from tapbank.drawing import Box, to_dbu
from tapbank.errors import DrawError

POWER = ("VDD", "VSS")

# ------------------------------------------------------------------
# pins
# ------------------------------------------------------------------


@dataclass(frozen=True)
class PinPlan:
    direction: str
    track:     str = None       # T1, T2, TD or BL of the slice spec; None for a Metal1 router pin
    side:      str = "full"     # left, right or full on T1 and T2

    @property
    def router(self):
        return self.track is None


# ------------------------------------------------------------------
# lengths from the rule table and the slice spec
# ------------------------------------------------------------------


def _up(value, step):
    return -(-value // step) * step


class Geometry:
    """Every length the generator draws, in database units."""

    def __init__(self, rules, spec, width_sites, column_pitch=None, row_pitch=None):
        def rule(name):
            return to_dbu(rules.value(name))

        self.grid   = to_dbu(rules.grid)
        self.site   = to_dbu(spec.row.site_width)
        self.width  = width_sites * self.site
        self.height = to_dbu(spec.row.height)
        pad_step    = 2 * self.grid

        # devices
        self.cont          = rule("Cnt.a")
        self.cont_space    = rule("Cnt.b")
        self.cont_in_activ = rule("Cnt.c")
        self.cont_to_activ = rule("Cnt.e")
        self.cont_to_gate  = rule("Cnt.f")
        self.diffusion_end = self.cont // 2 + self.cont_in_activ
        self.activ_space   = rule("Act.b")
        self.activ_min     = rule("Act.a")
        self.extension     = rule("Act.c")
        self.endcap        = rule("Gat.c")
        self.poly_to_activ = rule("Gat.d")
        self.poly_space    = rule("Gat.b")
        self.poly_pad      = _up(self.cont + 2 * rule("Cnt.d"), pad_step)

        # metals and vias
        self.m1_space      = rule("M1.b")
        self.m2_space      = rule("M2.b")
        self.m2_width      = rule("M2.a")
        self.via1          = rule("V1.a")
        self.via1_space    = rule("V1.b")
        self.via2          = rule("V2.a")
        self.m3_width      = rule("M3.a")
        self.strap         = max(rule("M1.a"), self.cont + 2 * rule("M1.c"))
        self.strap_end     = rule("M1.c1")
        self.contact_m1    = self.cont + 2 * self.strap_end
        self.m1_pad        = _up(max(rule("M1.a"), self.cont + 2 * rule("M1.c1"),
                                     self.via1 + 2 * rule("V1.c1")), pad_step)
        self.m1_pad_height = max(self.m1_pad, _up(math.ceil(rules.value("M1.d") / self.m1_pad * 1e6), pad_step))
        self.m1_wide       = rule("M1.e_w")
        self.m1_wide_space = rule("M1.e")
        self.m2_pad        = _up(max(rule("M2.a"), self.via1 + 2 * rule("M2.c1"),
                                     self.via2 + 2 * rule("V2.c1")), pad_step)
        self.m2_landing    = max(self.m2_pad, _up(math.ceil(rules.value("M2.d") / self.m2_pad * 1e6), pad_step))
        self.spaces        = {"Metal1": self.m1_space, "Metal2": self.m2_space, "GatPoly": self.poly_space,
                              "Cont": self.cont_space, "Via1": self.via1_space}

        # pitches
        least_column = max(to_dbu(rules.derived_value("contacted_poly_pitch")),
                           self.m1_pad + self.m1_space, self.m2_pad + self.m2_space)
        least_row = max(self.m1_pad_height + self.m1_space, self.m2_pad + self.m2_space)
        self.column_pitch = least_column if column_pitch is None else column_pitch
        self.row_pitch    = least_row if row_pitch is None else row_pitch
        if self.column_pitch < least_column:
            raise DrawError(f"column pitch {self.column_pitch} nm is below the {least_column} nm that "
                            f"the contacted poly pitch and the Metal1 and Metal2 pads need")
        if self.row_pitch < least_row:
            raise DrawError(f"row pitch {self.row_pitch} nm is below the {least_row} nm that "
                            f"the Metal1 and Metal2 pads and spaces need")
        # A pad's height of Metal1 along a row would make the row a wide line in
        # M1.e, so nodes and edges stay square and only a lone piece grows.
        if self.m1_pad > self.m1_wide:
            raise DrawError(f"the Metal1 pad of {self.m1_pad} nm is a wide line in M1.e, "
                            f"which starts above {self.m1_wide} nm")
        if self.column_pitch % pad_step:
            raise DrawError(f"column pitch {self.column_pitch} nm has no half on the drawing grid")
        self.half_step = self.column_pitch // 2
        self.margin = _up(-(-(self.m2_space + self.m2_pad) // 2), self.grid)

        # device rows, clear of the ties and implants of rows that share a rail
        vss_tie  = [to_dbu(y) for y in spec.ties.vss_activ_y]
        vdd_tie  = [to_dbu(y) for y in spec.ties.vdd_activ_y]
        self.vss_rail = [to_dbu(y) for y in spec.rails.vss_y]
        self.vdd_rail = [to_dbu(y) for y in spec.rails.vdd_y]
        psd_tie_top = to_dbu(spec.psd_tie.y[1])
        psd_band = [to_dbu(y) for y in spec.psd_device.y]
        nwell = to_dbu(spec.nwell.y[0])
        strap_clearance = self.m1_space + self.strap_end - self.cont_in_activ
        self.n_bottom = max(psd_tie_top + rule("pSD.j"), vss_tie[1] + self.endcap + self.poly_to_activ,
                            self.vss_rail[1] + strap_clearance)
        self.n_top    = min(nwell - rule("NW.d"), psd_band[0] - rule("pSD.j"))
        self.p_top    = min(psd_band[1] - rule("pSD.i"), vdd_tie[0] - self.endcap - self.poly_to_activ,
                            self.vdd_rail[0] - strap_clearance)
        self.p_bottom = max(nwell + rule("NW.c"), psd_band[0] + rule("pSD.i"))
        if 2 * self.half_step < 2 * self.diffusion_end + self.activ_space:
            raise DrawError("a one-slot diffusion break is narrower than Act.b")

    def row_limits(self, row):
        return (self.n_bottom, self.n_top) if row == "N" else (self.p_bottom, self.p_top)


# ------------------------------------------------------------------
# shapes
# ------------------------------------------------------------------


def gap(a, b):
    """Euclidean distance between two boxes; zero or less where they touch."""
    dx = max(a.left - b.right, b.left - a.right)
    dy = max(a.bottom - b.top, b.bottom - a.top)
    if dx > 0 and dy > 0:
        return math.hypot(dx, dy)
    return max(dx, dy)


def centred(x, y, width, height=None):
    height = width if height is None else height
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


@dataclass(frozen=True)
class Fixed:
    layer: str
    box:   Box
    net:   str          # None for a shape that belongs to no routed net
    group: str = None   # terminal group the shape belongs to


@dataclass
class Element:
    index:  int
    kind:   str         # node, contact, edge, via or stub
    shapes: tuple       # (layer, Box)
    ends:   tuple = ()
    length: int = 0
    at:     tuple = ()
    nets:   tuple = ()  # nets allowed on the element, filled in by the grid

    @property
    def link(self):
        return self.kind in ("edge", "via", "stub")

    def on(self, layer):
        return [box for name, box in self.shapes if name == layer]


# ------------------------------------------------------------------
# devices of a placement
# ------------------------------------------------------------------


@dataclass
class Devices:
    activ:    list          # Box
    gates:    dict          # column index -> (net, Box, row of a lone finger or None)
    contacts: list          # Fixed Cont
    straps:   list          # Fixed Metal1
    gate_x:   dict          # column index -> x


def _contact_rows(geometry, low, high):
    usable = high - low - 2 * geometry.cont_in_activ
    pitch  = geometry.cont + geometry.cont_space
    count  = (usable + geometry.cont_space) // pitch
    if count < 1:
        return []
    span  = count * geometry.cont + (count - 1) * geometry.cont_space
    slack = (usable - span) // 2
    start = low + geometry.cont_in_activ + slack - slack % geometry.grid
    return [(start + i * pitch, start + i * pitch + geometry.cont) for i in range(count)]


def draw_devices(name, geometry, placement, contact_x, pins):
    """Activ, gate poly, diffusion contacts and straps of a placement."""
    def finger_box(placed):
        left  = contact_x(placed.slot) - geometry.diffusion_end
        right = contact_x(placed.right_slot) + geometry.diffusion_end
        if placed.finger.row == "N":
            return Box(left, geometry.n_bottom, right, geometry.n_bottom + placed.finger.width)
        return Box(left, geometry.p_top - placed.finger.width, right, geometry.p_top)

    fingers = [placed for column in placement.columns for placed in column.fingers]
    at_slot = defaultdict(list)
    for placed in fingers:
        at_slot[(placed.finger.row, placed.slot)].append(placed)
        at_slot[(placed.finger.row, placed.right_slot)].append(placed)

    # A finger taller than its neighbour across a shared diffusion steps its
    # upper part in to Act.c before its own gate, which keeps Gat.d between
    # that part and the neighbour's gate poly.
    activ = []
    for placed in fingers:
        box = finger_box(placed)
        gate_centre = contact_x(placed.slot) + placed.finger.span * geometry.half_step
        gate_left   = gate_centre - placed.finger.length // 2
        gate_right  = gate_left + placed.finger.length
        common, left, right = box.height, box.left, box.right
        for slot in (placed.slot, placed.right_slot):
            for other in at_slot[(placed.finger.row, slot)]:
                if other is not placed and other.finger.width < placed.finger.width:
                    common = min(common, other.finger.width)
                    if slot == placed.slot:
                        left = gate_left - geometry.extension
                    else:
                        right = gate_right + geometry.extension
        if placed.finger.row == "N":
            activ.append(Box(box.left, box.bottom, box.right, box.bottom + common))
            if common < box.height:
                activ.append(Box(left, box.bottom + common, right, box.top))
        else:
            activ.append(Box(box.left, box.top - common, box.right, box.top))
            if common < box.height:
                activ.append(Box(left, box.bottom, right, box.top - common))

    gates  = {}
    gate_x = {}
    for index, column in enumerate(placement.columns):
        x = contact_x(column.slot) + column.span * geometry.half_step
        length = column.fingers[0].finger.length
        boxes = [finger_box(placed) for placed in column.fingers]
        bottom = min(box.bottom for box in boxes) - geometry.endcap
        top    = max(box.top for box in boxes) + geometry.endcap
        lone   = None if column.paired else column.fingers[0].finger.row
        gates[index]  = (column.gate, Box(x - length // 2, bottom, x - length // 2 + length, top), lone)
        gate_x[index] = x

    # diffusion contacts where the net appears anywhere else
    diffusions = {}
    places = defaultdict(set)
    for column in placement.columns:
        places[column.gate].add(("gate", column.slot))
    for placed in fingers:
        for slot, net in ((placed.slot, placed.left_net), (placed.right_slot, placed.right_net)):
            entry = diffusions.setdefault((placed.finger.row, slot), (net, []))
            if entry[0] != net:
                raise DrawError(f"{name}: two nets share the diffusion at slot {slot} of row {placed.finger.row}")
            entry[1].append(finger_box(placed))
            places[net].add((placed.finger.row, slot))

    contacts, straps = [], []
    for (row, slot), (net, boxes) in sorted(diffusions.items()):
        if net not in POWER and net not in pins and len(places[net]) < 2:
            continue
        low  = max(box.bottom for box in boxes)
        high = min(box.top for box in boxes)
        rows = _contact_rows(geometry, low, high)
        if not rows:
            raise DrawError(f"{name}: the diffusion of {net} at slot {slot} of row {row} is too narrow for a contact")
        x = contact_x(slot)
        group = f"{row}{slot}"
        for bottom, top in rows:
            contacts.append(Fixed("Cont", Box(x - geometry.cont // 2, bottom, x - geometry.cont // 2 + geometry.cont, top),
                                  net, group))
        strap_low  = rows[0][0] - geometry.strap_end
        strap_high = rows[-1][1] + geometry.strap_end
        if net == "VSS":
            strap_low = geometry.vss_rail[0]
        elif net == "VDD":
            strap_high = geometry.vdd_rail[1]
        half = geometry.strap // 2
        straps.append(Fixed("Metal1", Box(x - half, strap_low, x - half + geometry.strap, strap_high), net, group))
    return Devices(activ, gates, contacts, straps, gate_x)


# ------------------------------------------------------------------
# grid
# ------------------------------------------------------------------


def grid_columns(name, geometry, spec, pins):
    """Columns one pitch apart, through the Metal2 track the cell owns, clear of the edges."""
    owned = sorted({plan.track for plan in pins.values() if plan.track in ("TD", "BL")})
    if len(owned) > 1:
        raise DrawError(f"{name}: a cell owns one Metal2 track, not {', '.join(owned)}")
    pitch  = geometry.column_pitch
    anchor = to_dbu(spec.track[owned[0]].x) if owned else geometry.margin
    first  = anchor - (anchor - geometry.margin) // pitch * pitch
    columns = list(range(first, geometry.width - geometry.margin + 1, pitch))
    if owned and anchor not in columns:
        raise DrawError(f"{name}: track {owned[0]} at x = {anchor} nm lies outside the columns of a "
                        f"{geometry.width} nm cell")
    return columns, (anchor if owned else None)


def grid_rows(geometry, spec):
    """Rows one pitch apart between the rails, laid from track T2 so that the line's landings sit on a row.

    The rails are wide lines, so a landing on the first or last row keeps M1.e from its rail.
    """
    low  = geometry.vss_rail[1] + geometry.m1_wide_space + geometry.m1_pad_height // 2
    high = geometry.vdd_rail[0] - geometry.m1_wide_space - geometry.m1_pad_height // 2
    anchor_y = to_dbu(spec.track["T2"].y)
    start = anchor_y - (anchor_y - low) // geometry.row_pitch * geometry.row_pitch
    return list(range(start, high + 1, geometry.row_pitch))


class RoutingGrid:
    """Nodes, links, fixed shapes and terminals of one placed cell."""

    def __init__(self, name, rules, spec, width_sites, placement, pins,
                 column_pitch=None, row_pitch=None, region_columns=4):
        self.name      = name
        self.geometry  = geometry = Geometry(rules, spec, width_sites, column_pitch, row_pitch)
        self.spec      = spec
        self.pins      = dict(pins)
        self.placement = placement
        self.elements  = []
        self.node_at   = {}

        # ------------------------------------------------------------------
        # columns and rows
        # ------------------------------------------------------------------
        self.columns, self.owned_x = grid_columns(name, geometry, spec, pins)

        self.rows = grid_rows(geometry, spec)
        if len(self.columns) < 2 or len(self.rows) < 2:
            raise DrawError(f"{name}: the grid has {len(self.columns)} columns and {len(self.rows)} rows")

        slots = len(self.columns) - 1
        if placement.slots > slots:
            raise DrawError(f"{name}: placement takes {placement.slots} slots, the grid has {slots}")
        self.slot_column = self._spread(placement, slots)

        # ------------------------------------------------------------------
        # devices and fixed shapes
        # ------------------------------------------------------------------
        self.devices = draw_devices(name, geometry, placement, self.contact_x, self.pins)
        self.fixed = list(self.devices.straps)
        self.fixed += [Fixed("Metal1", Box(0, geometry.vss_rail[0], geometry.width, geometry.vss_rail[1]), "VSS"),
                       Fixed("Metal1", Box(0, geometry.vdd_rail[0], geometry.width, geometry.vdd_rail[1]), "VDD")]
        self.tracks = self._track_shapes()
        self.fixed += self.tracks

        # ------------------------------------------------------------------
        # elements
        # ------------------------------------------------------------------
        for layer in ("Metal1", "Metal2"):
            pad = self._pad(layer)
            for y in self.rows:
                for x in self.columns:
                    self.node_at[(layer, x, y)] = self._add("node", ((layer, centred(x, y, pad)),), at=(x, y))
        for layer in ("Metal1", "Metal2"):
            pad = self._pad(layer)
            for y in self.rows:
                for left, right in zip(self.columns, self.columns[1:]):
                    self._link("edge", (layer, left, y), (layer, right, y),
                               ((layer, Box(left - pad // 2, y - pad // 2, right - pad // 2 + pad,
                                            y - pad // 2 + pad)),), right - left)
            for x in self.columns:
                for low_y, high_y in zip(self.rows, self.rows[1:]):
                    self._link("edge", (layer, x, low_y), (layer, x, high_y),
                               ((layer, Box(x - pad // 2, low_y - pad // 2, x - pad // 2 + pad,
                                            high_y - pad // 2 + pad)),), high_y - low_y)
        for y in self.rows:
            for x in self.columns:
                self._link("via", ("Metal1", x, y), ("Metal2", x, y),
                           (("Via1", centred(x, y, geometry.via1)),), 0)
        self.contact_sites = self._poly_contacts()

        self._allow(region_columns)
        self._terminals()
        self._pairs()
        self._access()

    # ------------------------------------------------------------------
    # helpers
    # ------------------------------------------------------------------
    def _spread(self, placement, slots):
        """The grid column of every contact slot.

        Free columns go first into the diffusion breaks, one a break from the
        left, where they give the routes a column with no strap and no gate,
        and what is left is split between the two sides. A split placement
        keeps its track slot on the track and spreads each side alone.
        """
        breaks = [column.slot for column in placement.columns[1:]
                  if not any(other.slot + other.span == column.slot for other in placement.columns)]
        if placement.track_slot is None:
            return self._spread_part(0, placement.slots, breaks, 0, slots)
        track = self.columns.index(self.owned_x)
        if not placement.track_slot <= track <= slots - (placement.slots - placement.track_slot):
            raise DrawError(f"{self.name}: the placement's track slot {placement.track_slot} misses the track")
        left  = self._spread_part(0, placement.track_slot, [b for b in breaks if b <= placement.track_slot],
                                  0, track, keep_right=True)
        right = self._spread_part(placement.track_slot, placement.slots,
                                  [b for b in breaks if b > placement.track_slot], track, slots, keep_left=True)
        left.update(right)
        return left

    @staticmethod
    def _spread_part(first, last, breaks, low, high, keep_left=False, keep_right=False):
        """Slots first to last onto columns low to high, with free columns at breaks."""
        free = (high - low) - (last - first)
        gaps = {slot: 0 for slot in breaks}
        for slot in sorted(breaks):
            if free - (0 if keep_left else 1) - (0 if keep_right else 1) <= 0:
                break
            gaps[slot] += 1
            free -= 1
        if keep_left:
            start = low
        elif keep_right:
            start = low + free
        else:
            start = low + free // 2
        mapping = {}
        shift = 0
        for slot in range(first, last + 1):
            shift += gaps.get(slot, 0)
            mapping[slot] = start + (slot - first) + shift
        return mapping

    def contact_x(self, slot):
        return self.columns[self.slot_column[slot]]

    def _pad(self, layer):
        return self.geometry.m1_pad if layer == "Metal1" else self.geometry.m2_pad

    def _add(self, kind, shapes, ends=(), length=0, at=()):
        element = Element(len(self.elements), kind, tuple(shapes), tuple(ends), length, tuple(at))
        self.elements.append(element)
        return element.index

    def _link(self, kind, a, b, shapes, length):
        return self._add(kind, shapes, ends=(self.node_at[a], self.node_at[b]), length=length)

    # ------------------------------------------------------------------
    # tracks of the slice spec
    # ------------------------------------------------------------------
    def _track_shapes(self):
        geometry = self.geometry
        shapes = []
        landings = {}
        for net, plan in sorted(self.pins.items()):
            if plan.router:
                continue
            track = self.spec.track[plan.track]
            # A track's wire keeps the width of a block track up to the cell edge,
            # where a flipped neighbour's track lies one pitch away.
            if plan.track == "TD":
                x = to_dbu(track.x)
                shapes += [Fixed("Metal2", centred(x, self.rows[-1], geometry.m2_pad), net, "TD"),
                           Fixed("Metal2", Box(x - geometry.m2_width // 2, self.rows[-1],
                                               x - geometry.m2_width // 2 + geometry.m2_width, geometry.height),
                                 net, "TD")]
            elif plan.track == "BL":
                x = to_dbu(track.x)
                shapes.append(Fixed("Metal2", Box(x - geometry.m2_width // 2, 0,
                                                  x - geometry.m2_width // 2 + geometry.m2_width, geometry.height),
                                    net, "BL"))
            elif plan.track in ("T1", "T2"):
                landings[net] = plan
            else:
                raise DrawError(f"{self.name}: pin {net} on unknown track {plan.track}")

        for net, x in self._landing_columns(landings).items():
            plan = landings[net]
            y = to_dbu(self.spec.track[plan.track].y)
            half = geometry.m3_width // 2
            if plan.side == "full":
                wire = Box(0, y - half, geometry.width, y - half + geometry.m3_width)
            elif plan.side == "left":
                wire = Box(0, y - half, x + geometry.m2_pad // 2, y - half + geometry.m3_width)
            elif plan.side == "right":
                wire = Box(x - geometry.m2_pad // 2, y - half, geometry.width, y - half + geometry.m3_width)
            else:
                raise DrawError(f"{self.name}: pin {net} has no side {plan.side!r} on {plan.track}")
            shapes += [Fixed("Metal3", wire, net, plan.track),
                       Fixed("Via2", centred(x, y, geometry.via2), net, plan.track),
                       Fixed("Metal2", centred(x, y, geometry.m2_pad, geometry.m2_landing), net, plan.track)]
        return shapes

    def _landing_columns(self, landings):
        """A column for each landing on T1 or T2, near the net's devices."""
        def nearest(net):
            xs = [self.devices.gate_x[index] for index, (gate, _, _) in self.devices.gates.items() if gate == net]
            xs += [(fixed.box.left + fixed.box.right) // 2 for fixed in self.devices.straps if fixed.net == net]
            if not xs:
                raise DrawError(f"{self.name}: pin {net} connects to nothing in the cell")
            mean = sum(xs) / len(xs)
            return min(range(len(self.columns)), key=lambda i: (abs(self.columns[i] - mean), i))

        chosen = {net: nearest(net) for net in sorted(landings)}
        by_track = defaultdict(list)
        for net in sorted(chosen):
            by_track[landings[net].track].append(net)
        for track, nets in sorted(by_track.items()):
            left  = [net for net in nets if landings[net].side == "left"]
            right = [net for net in nets if landings[net].side == "right"]
            if len(nets) > 1 and (len(left), len(right)) != (1, 1):
                raise DrawError(f"{self.name}: track {track} carries {', '.join(nets)}, one a side at most")
            if left and right and chosen[right[0]] <= chosen[left[0]]:
                middle = (chosen[left[0]] + chosen[right[0]]) // 2
                chosen[left[0]], chosen[right[0]] = middle, middle + 1
                if middle + 1 >= len(self.columns):
                    chosen[left[0]], chosen[right[0]] = middle - 1, middle
        return {net: self.columns[index] for net, index in chosen.items()}

    # ------------------------------------------------------------------
    # poly contact sites
    # ------------------------------------------------------------------
    def _poly_contacts(self):
        """A contact element for every legal site on a gate column, with its stubs."""
        geometry = self.geometry
        devices  = self.devices
        sites    = defaultdict(list)
        for index in sorted(devices.gates):
            net, gate, lone = devices.gates[index]
            x = devices.gate_x[index]
            for y in self.rows:
                pad  = centred(x, y, geometry.poly_pad)
                cont = centred(x, y, geometry.cont)
                # the poly beyond the gate and its end caps, up to the pad
                if lone == "N" and pad.bottom > gate.top:
                    path = Box(gate.left, gate.top, gate.right, pad.bottom)
                elif lone == "P" and pad.top < gate.bottom:
                    path = Box(gate.left, pad.top, gate.right, gate.bottom)
                elif gate.bottom <= y <= gate.top:
                    path = None
                else:
                    continue
                if any(gap(pad, box) < geometry.poly_to_activ or gap(cont, box) < geometry.cont_to_activ
                       for box in devices.activ):
                    continue
                if path is not None and any(gap(path, box) < geometry.poly_to_activ for box in devices.activ):
                    continue
                if any(gap(cont, fixed.box) < geometry.cont_space for fixed in devices.contacts):
                    continue
                poly = [pad] if path is None else [pad, path]
                if any(gap(shape, other) < geometry.poly_space for shape in poly
                       for other_index, (_, other, _) in devices.gates.items() if other_index != index):
                    continue
                shapes = [("GatPoly", shape) for shape in poly]
                # The Metal1 runs past the contact by the endcap on both sides in x,
                # in line with the stub, so M1.c1 holds without a notch above or below.
                shapes += [("Cont", cont), ("Metal1", centred(x, y, geometry.contact_m1, geometry.strap))]
                contact = self._add("contact", shapes, at=(x, y))
                sites[index].append(contact)
                for column_x in self.columns:
                    if abs(column_x - x) > geometry.half_step:
                        continue
                    left, right = sorted((x, column_x))
                    stub = Box(left - geometry.strap // 2, y - geometry.strap // 2,
                               right + geometry.strap // 2, y - geometry.strap // 2 + geometry.strap)
                    self._add("stub", (("Metal1", stub),), ends=(contact, self.node_at[("Metal1", column_x, y)]),
                              length=right - left)
        return sites

    # ------------------------------------------------------------------
    # nets allowed on each element
    # ------------------------------------------------------------------
    def _allow(self, region_columns):
        geometry = self.geometry
        gate_net = {index: self.devices.gates[index][0] for index in self.devices.gates}
        routed = set()
        for column_index, sites in self.contact_sites.items():
            routed.add(gate_net[column_index])
        for fixed in self.fixed:
            if fixed.net not in POWER and fixed.net is not None:
                routed.add(fixed.net)
        routed |= {net for net, plan in self.pins.items() if plan.router}
        self.nets = sorted(routed)

        # regions: the terminals' extent widened by a few columns
        extent = defaultdict(list)
        for fixed in self.fixed:
            if fixed.net in routed:
                extent[fixed.net].append(fixed.box)
        for index, sites in self.contact_sites.items():
            for site in sites:
                extent[gate_net[index]].append(self.elements[site].shapes[0][1])
        widen = region_columns * geometry.column_pitch
        self.regions = {}
        for net in self.nets:
            boxes = extent[net] or [Box(0, 0, geometry.width, geometry.height)]
            self.regions[net] = Box(max(0, min(b.left for b in boxes) - widen), 0,
                                    min(geometry.width, max(b.right for b in boxes) + widen), geometry.height)

        contact_net = {}
        for index, sites in self.contact_sites.items():
            for site in sites:
                contact_net[site] = gate_net[index]

        self.near_fixed = []
        for element in self.elements:
            if element.kind == "contact":
                allowed = {contact_net[element.index]}
            elif element.kind == "stub":
                allowed = {contact_net[element.ends[0]]}
            else:
                allowed = {net for net in self.nets
                           if any(gap(box, self.regions[net]) <= 0 for _, box in element.shapes)}
            for fixed in self.fixed:
                space = geometry.spaces.get(fixed.layer)
                if space is None:
                    continue
                for box in element.on(fixed.layer):
                    distance = gap(box, fixed.box)
                    if distance >= space:
                        continue
                    if fixed.net not in self.nets:
                        allowed = set()
                    elif distance <= 0:
                        allowed &= {fixed.net}
                    else:
                        allowed &= {fixed.net}
                        self.near_fixed.append((element.index, fixed))
            element.nets = tuple(sorted(allowed))

    # ------------------------------------------------------------------
    # terminals
    # ------------------------------------------------------------------
    def _terminals(self):
        """Each net's groups of nodes, any node of a group connecting it."""
        groups = defaultdict(dict)
        for fixed in self.fixed:
            if fixed.net not in self.nets or fixed.layer not in ("Metal1", "Metal2"):
                continue
            nodes = [index for (layer, _, _), index in sorted(self.node_at.items())
                     if layer == fixed.layer and fixed.net in self.elements[index].nets
                     and gap(self.elements[index].shapes[0][1], fixed.box) <= 0]
            groups[fixed.net].setdefault(fixed.group, [])
            groups[fixed.net][fixed.group] += nodes
        for column_index, sites in sorted(self.contact_sites.items()):
            net = self.devices.gates[column_index][0]
            groups[net][f"gate{column_index}"] = list(sites)
        for column_index, (net, _, _) in sorted(self.devices.gates.items()):
            if f"gate{column_index}" not in groups[net]:
                raise DrawError(f"{self.name}: the gate of {net} in column {column_index} has no legal poly contact")

        self.terminals = {}
        for net in self.nets:
            found = [sorted(set(nodes)) for _, nodes in sorted(groups[net].items())]
            for nodes in found:
                if not nodes:
                    raise DrawError(f"{self.name}: a terminal of net {net} reaches no grid node")
            self.terminals[net] = found
        self.terminal_nodes = {net: sorted({node for nodes in found for node in nodes})
                               for net, found in self.terminals.items()}

    # ------------------------------------------------------------------
    # pairs closer than their layer's space
    # ------------------------------------------------------------------
    def _pairs(self):
        buckets = defaultdict(list)
        size = 2 * max(self.geometry.spaces.values())
        for element in self.elements:
            for layer, box in element.shapes:
                if layer not in self.geometry.spaces:
                    continue
                for bx in range(box.left // size - 1, box.right // size + 2):
                    for by in range(box.bottom // size - 1, box.top // size + 2):
                        buckets[(layer, bx, by)].append((element.index, box))
        # A link and its ends, or two links with a common end, already carry one
        # net through the ends they share, so only other pairs need a constraint.
        def joined(a, b):
            ends_a = set(self.elements[a].ends) | {a}
            ends_b = set(self.elements[b].ends) | {b}
            return bool(ends_a & ends_b)

        close = {}
        for (layer, _, _), items in sorted(buckets.items()):
            space = self.geometry.spaces[layer]
            for i, (a, box_a) in enumerate(items):
                for b, box_b in items[i + 1:]:
                    if a == b or joined(a, b):
                        continue
                    key = (min(a, b), max(a, b))
                    distance = gap(box_a, box_b)
                    if distance < space:
                        close.setdefault(key, {})[layer] = min(distance, close.get(key, {}).get(layer, distance))
        self.conflicts = sorted(close)

        # a near pair may carry one net only where a link of that net closes it
        self.near = []
        for (a, b), layers in sorted(close.items()):
            for layer, distance in sorted(layers.items()):
                if distance > 0 and layer in ("Metal1", "Metal2", "GatPoly"):
                    closing = self._closing(self.elements[a].on(layer), self.elements[b].on(layer), layer)
                    self.near.append((a, b, tuple(closing)))
        self.fixed_closing = []
        for index, fixed in self.near_fixed:
            closing = self._closing(self.elements[index].on(fixed.layer), [fixed.box], fixed.layer)
            self.fixed_closing.append((index, tuple(closing)))

    def _closing(self, first, second, layer):
        found = []
        for element in self.elements:
            if element.kind not in ("edge", "stub"):
                continue
            for box in element.on(layer):
                if any(gap(box, s) <= 0 for s in first) and any(gap(box, s) <= 0 for s in second):
                    found.append(element.index)
                    break
        return found

    # ------------------------------------------------------------------
    # pin access
    # ------------------------------------------------------------------
    def access_region(self, x, y, track):
        """Metal2 that an access node at (x, y) keeps free up to its block track."""
        half = self.geometry.m2_pad // 2
        return Box(min(x, track) - half, y - half, max(x, track) + half, y + half)

    def _access(self):
        """For each router pin, its Metal1 nodes and the Metal2 each one reserves.

        The Metal2 above an access node and the jog from it to the nearest
        block track that no track of the slice spec holds are kept free of
        every other net, so the block's router can reach the pin there.
        """
        geometry = self.geometry
        pitch = to_dbu(self.spec.tracks.metal2_pitch)
        offset = to_dbu(self.spec.tracks.metal2_offset)
        taken = {to_dbu(self.spec.track[name].x) for name in ("TD", "BL")}
        block_tracks = [x for x in range(offset, geometry.width + 1, pitch) if x not in taken]
        self.access = {}
        for net in sorted(n for n, plan in self.pins.items() if plan.router):
            options = []
            for (layer, x, y), node in sorted(self.node_at.items()):
                if layer != "Metal1" or net not in self.elements[node].nets:
                    continue
                track = min(block_tracks, key=lambda t: (abs(t - x), t))
                region = self.access_region(x, y, track)
                if any(gap(region, fixed.box) < geometry.m2_space for fixed in self.fixed
                       if fixed.layer == "Metal2" and fixed.net != net):
                    continue
                reserved = [element.index for element in self.elements
                            if any(gap(box, region) < geometry.m2_space for box in element.on("Metal2"))]
                options.append((node, track, tuple(reserved)))
            if not options:
                raise DrawError(f"{self.name}: router pin {net} has no Metal1 node with free Metal2 above it")
            self.access[net] = options
