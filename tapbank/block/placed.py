# ------------------------------------------------------------------
# placed.py   slice places and router tracks against the spec
# ------------------------------------------------------------------
import re
from fractions import Fraction
from pathlib import Path

from tapbank.errors import TapbankError

ORIENTS  = {"R0": "N", "MX": "FS"}
FIXED    = ("FIRM", "FIXED")
DBU      = 1000


class PlacedError(TapbankError):
    pass


# ------------------------------------------------------------------
# placement script
# ------------------------------------------------------------------

PLACE_LIST = re.compile(r"^set (slice_places|fill_places) \{\n(.*?)\n\}", re.S | re.M)
PLACE_ROW  = re.compile(r"^\s*\{(\S+)\s+(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(R0|MX)\}\s*$")


def read_places(path):
    """Instance to (cell, x, y, orientation) from the placement lists, x and y in um."""
    path = Path(path)
    if not path.is_file():
        raise PlacedError(f"placement list missing: {path}")
    lists = {match.group(1): match.group(2) for match in PLACE_LIST.finditer(path.read_text())}
    if "slice_places" not in lists:
        raise PlacedError(f"{path}: no slice_places list")
    places = {}
    for name, body in sorted(lists.items()):
        for line in body.splitlines():
            match = PLACE_ROW.match(line)
            if not match:
                raise PlacedError(f"{path}: {name} row not understood: {line.strip()!r}")
            instance, cell, x, y, orient = match.groups()
            if instance in places:
                raise PlacedError(f"{path}: {instance} placed twice")
            places[instance] = (cell, Fraction(x), Fraction(y), orient)
    return places


# ------------------------------------------------------------------
# placed database
# ------------------------------------------------------------------

UNITS     = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;", re.M)
COMPONENT = re.compile(r"^- (\S+) (\S+)\b.*?\+ (FIXED|FIRM|PLACED|COVER|UNPLACED)(?: \( (-?\d+) (-?\d+) \) (\w+))?", re.S)


def read_components(path):
    """Instance to (cell, x, y, orientation, status) from a DEF's components, x and y in um."""
    path = Path(path)
    if not path.is_file():
        raise PlacedError(f"DEF missing: {path}")
    text = path.read_text()
    units = UNITS.search(text)
    start, end = text.find("\nCOMPONENTS "), text.find("\nEND COMPONENTS")
    if not units or start < 0 or end < start:
        raise PlacedError(f"{path}: no units or no COMPONENTS section")
    scale = int(units.group(1))
    components = {}
    for entry in text[text.index(";", start) + 1:end].split(";"):
        entry = entry.strip()
        if not entry:
            continue
        match = COMPONENT.match(entry)
        if not match:
            raise PlacedError(f"{path}: component not understood: {entry[:80]!r}")
        name, cell, status, x, y, orient = match.groups()
        if x is None:
            components[name.replace("\\", "")] = (cell, None, None, None, status)
            continue
        components[name.replace("\\", "")] = (cell, Fraction(int(x), scale), Fraction(int(y), scale), orient, status)
    if not components:
        raise PlacedError(f"{path}: no component")
    return components


def place_problems(places, components):
    """Each slice that the database holds elsewhere than its script place, as lines."""
    found = []
    for instance, (cell, x, y, orient) in sorted(places.items()):
        if instance not in components:
            found.append(f"{instance}: not in the placed database")
            continue
        placed_cell, placed_x, placed_y, placed_orient, status = components[instance]
        if placed_cell != cell:
            found.append(f"{instance}: placed as {placed_cell}, not {cell}")
        if (placed_x, placed_y) != (x, y):
            where = "unplaced" if placed_x is None else f"at ({float(placed_x):.3f}, {float(placed_y):.3f})"
            found.append(f"{instance}: {where}, not at ({float(x):.3f}, {float(y):.3f})")
        elif placed_orient != ORIENTS[orient]:
            found.append(f"{instance}: orientation {placed_orient}, not {ORIENTS[orient]} ({orient})")
        if status not in FIXED:
            found.append(f"{instance}: {status}, not fixed")
    return found


# ------------------------------------------------------------------
# router tracks
# ------------------------------------------------------------------

TRACK = re.compile(r"^make_tracks\s+(\w+)((?:\s+-[xy]_(?:offset|pitch)\s+\S+)+)\s*$")
TRACK_OPTION = re.compile(r"-([xy]_(?:offset|pitch))\s+(\S+)")


def read_tracks(path):
    """Layer to its offsets and pitches from a track script; other commands fail."""
    path = Path(path)
    if not path.is_file():
        raise PlacedError(f"track script missing: {path}")
    tracks = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = TRACK.match(line)
        if not match:
            raise PlacedError(f"{path}: line not understood: {line!r}")
        options = {}
        for key, value in TRACK_OPTION.findall(match.group(2)):
            try:
                options[key] = Fraction(value)
            except ValueError:
                raise PlacedError(f"{path}: {match.group(1)} {key} {value!r} is not a number") from None
        tracks[match.group(1)] = options
    return tracks


def track_problems(tracks, spec):
    """Where the Metal2 and Metal3 tracks differ from the slice spec's, as lines."""
    wanted = {
        ("Metal2", "x_pitch"):  spec.tracks.metal2_pitch,
        ("Metal2", "x_offset"): spec.tracks.metal2_offset,
        ("Metal3", "y_pitch"):  spec.tracks.metal3_pitch,
        ("Metal3", "y_offset"): spec.tracks.metal3_offset,
    }
    found = []
    for (layer, key), value in wanted.items():
        given = tracks.get(layer, {}).get(key)
        if given is None:
            found.append(f"{layer} has no {key}")
        elif given != Fraction(repr(float(value))):
            found.append(f"{layer} {key} is {float(given):g} um, the slice spec's is {value:g} um")
    return found


# ------------------------------------------------------------------
# cap columns
# ------------------------------------------------------------------

SLICES = ("tdc_dly_1", "tdc_dff_1", "tdc_latrd_1")
ARRAYS = ("tdc_array_dly", "tdc_array_dff", "tdc_array_latrd")
FILL   = re.compile(r"^sg13g2_fill_(\d+)$")


def row_items(entries, count, pitch, cap_sites):
    """A row's places as (kind, site, width in sites), arrays opened into caps and slices."""
    items = []
    for name, cell, site in entries:
        if cell in ARRAYS:
            items.append(("cap", site, cap_sites))
            items += [("slice", site + cap_sites + index * pitch, pitch) for index in range(count)]
            items.append(("cap", site + cap_sites + count * pitch, cap_sites))
        elif cell == "tdc_cap":
            items.append(("cap", site, cap_sites))
        elif cell in SLICES:
            items.append(("slice", site, pitch))
        elif match := FILL.match(cell):
            width = int(match.group(1))
            if items and items[-1][0] == "fill" and items[-1][1] + items[-1][2] == site:
                kind, start, before = items.pop()
                items.append(("fill", start, before + width))
            else:
                items.append(("fill", site, width))
        else:
            raise PlacedError(f"{name}: {cell} is not a cell of a slice row")
    return items


def column_problems(places, count, pitch, cap_sites=3, site_width=Fraction(48, 100)):
    """Where a slice row leaves the cap columns that n sets, or its rows disagree, as lines."""
    rows = {}
    for name, (cell, x, y, _) in places.items():
        if cell.startswith("tdc_") or FILL.match(cell):
            site = x / site_width
            if site.denominator != 1:
                raise PlacedError(f"{name}: x = {float(x):.3f} um is off the site grid")
            rows.setdefault(y, []).append((name, cell, int(site)))
    found, caps_by_row = [], {}
    for y, entries in sorted(rows.items()):
        where = f"row at y = {float(y):.3f} um"
        items = row_items(sorted(entries, key=lambda entry: entry[2]), count, pitch, cap_sites)
        for (kind, site, width), (_, next_site, _) in zip(items, items[1:]):
            if site + width != next_site:
                found.append(f"{where}: the {kind} at site {site} does not abut the cell after it")
        if items[0][0] != "cap" or items[-1][0] != "cap":
            found.append(f"{where}: does not begin and end with a cap")
        caps = [index for index, item in enumerate(items) if item[0] == "cap"]
        for number, (before, after) in enumerate(zip(caps, caps[1:])):
            between = items[before + 1:after]
            last = number == len(caps) - 2
            if any(kind == "fill" and width != pitch for kind, _, width in between):
                found.append(f"{where}: a fill between the caps at sites {items[before][1]} and "
                             f"{items[after][1]} is not one pitch wide")
            if len(between) != count and not (last and 1 <= len(between) <= count):
                found.append(f"{where}: {len(between)} slice columns between the caps at sites "
                             f"{items[before][1]} and {items[after][1]}, not {count}")
        caps_by_row[y] = [items[index][1] for index in caps]
    longest = max(caps_by_row.values(), key=len, default=[])
    for y, caps in sorted(caps_by_row.items()):
        if caps != longest[:len(caps)]:
            found.append(f"row at y = {float(y):.3f} um: caps at sites {caps}, not in the columns {longest}")
    return found
