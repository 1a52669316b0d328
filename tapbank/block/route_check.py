# ------------------------------------------------------------------
# route_check.py   judges a routed block's reports
# ------------------------------------------------------------------
import re
from pathlib import Path

from tapbank.errors import TapbankError
from tapbank.files import read_toml

PIN_FIELDS = {
    "instance": str,
    "cell":     str,
    "pin":      str,
    "orient":   str,
    "net":      str,
    "points":   list,
}

NET_FIELDS = {
    "name":    str,
    "terms":   int,
    "special": bool,
    "routed":  bool,
}

LAYERS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
DIRECTIONS = ("north", "south", "east", "west", "up")
ORIENTS    = ("R0", "MX")

# detailed router summary lines
NO_ACCESS  = re.compile(r"^#(stdCellPinNoAp|macroNoAp)\s*=\s*(\d+)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ERROR      = re.compile(r"^\[ERROR [A-Z]+-\d+\]")
MARKER     = re.compile(r"^violation type: ")


class RouteError(TapbankError):
    pass


# ------------------------------------------------------------------
# run files
# ------------------------------------------------------------------

def read_log(path):
    """Pins without access, the final violation count and error lines of the router's log."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"router log missing: {path}")
    no_access, violations, errors = {}, None, []
    for line in path.read_text().splitlines():
        if match := NO_ACCESS.match(line):
            no_access[match.group(1)] = int(match.group(2))
        elif match := VIOLATIONS.match(line):
            violations = int(match.group(1))
        elif ERROR.match(line):
            errors.append(line.strip())
    missing = [name for name in ("stdCellPinNoAp", "macroNoAp") if name not in no_access]
    if missing:
        raise RouteError(f"{path}: no pin access summary ({', '.join(missing)})")
    if violations is None:
        raise RouteError(f"{path}: no final violation count from the detailed router")
    return {"no_access": no_access, "violations": violations, "errors": errors}


def read_markers(path):
    """The count of violations in the detailed router's marker report."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"violation report missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    count = sum(1 for line in lines if MARKER.match(line))
    if lines and not count:
        raise RouteError(f"{path}: no violation entry in a report that is not empty")
    return count


def checked(entry, fields, where):
    for name, kind in fields.items():
        if name not in entry:
            raise RouteError(f"{where}: field {name} missing")
        if type(entry[name]) is not kind:
            raise RouteError(f"{where}: field {name} is not {kind.__name__}")
    return entry


def checked_point(point, where):
    if not (isinstance(point, list) and len(point) == 4):
        raise RouteError(f"{where}: access point {point!r} is not [layer, x, y, directions]")
    layer, x, y, directions = point
    if layer not in LAYERS:
        raise RouteError(f"{where}: access point on unknown layer {layer!r}")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (x, y)):
        raise RouteError(f"{where}: access point position {x!r}, {y!r} is not a number")
    words = directions.split() if isinstance(directions, str) else None
    if not words or any(word not in DIRECTIONS for word in words):
        raise RouteError(f"{where}: access point directions {directions!r} not understood")
    return (layer, float(x), float(y), tuple(words))


def read_access(path):
    """Router pins with their access points, and signal nets, from the run's report."""
    report = read_toml(path, RouteError, "access report")
    pins, nets = report.get("pin"), report.get("net")
    if not isinstance(pins, list) or not pins:
        raise RouteError(f"{path}: no router pin")
    if not isinstance(nets, list) or not nets:
        raise RouteError(f"{path}: no signal net")
    read_pins = []
    for entry in pins:
        where = f"{path}: pin {entry.get('instance')}/{entry.get('pin')}"
        checked(entry, PIN_FIELDS, where)
        if entry["orient"] not in ORIENTS:
            raise RouteError(f"{where}: orientation {entry['orient']!r} is not a row's")
        read_pins.append(dict(entry, points=[checked_point(point, where) for point in entry["points"]]))
    read_nets = [checked(entry, NET_FIELDS, f"{path}: net {entry.get('name')}") for entry in nets]
    return read_pins, read_nets


# ------------------------------------------------------------------
# judgement
# ------------------------------------------------------------------

def problems(log_path, markers_path, access_path):
    """Everything that fails a routed block, as lines; an unreadable run raises RouteError."""
    log     = read_log(log_path)
    markers = read_markers(markers_path)
    pins, nets = read_access(access_path)

    found = list(log["errors"])
    for name, count in sorted(log["no_access"].items()):
        if count:
            found.append(f"{count} pins with no access point ({name})")
    if log["violations"]:
        found.append(f"{log['violations']} violations left by the detailed router")
    if markers:
        found.append(f"{markers} violations in {Path(markers_path).name}")
    for pin in pins:
        if not pin["points"]:
            found.append(f"{pin['instance']}/{pin['pin']} ({pin['cell']}): no access point")
    for net in nets:
        if not net["special"] and net["terms"] >= 2 and not net["routed"]:
            found.append(f"net {net['name']}: not routed")
    return found
