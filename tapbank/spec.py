# ------------------------------------------------------------------
# spec.py   the measured slice spec and the tap-column count
# ------------------------------------------------------------------
import math
from fractions import Fraction
from pathlib import Path

from tapbank import ROOT
from tapbank.errors import SpecError
from tapbank.files import read_toml

SLICE_SPEC   = ROOT / "spec" / "slice_spec.toml"
SLICE_WIDTHS = ROOT / "spec" / "slice_widths.toml"


# ------------------------------------------------------------------
# loading
# ------------------------------------------------------------------

class Section:
    """One table of the spec with its keys as attributes."""

    def __init__(self, data, path, name=""):
        self._data = data
        self._path = path
        self._name = name

    def __getattr__(self, key):
        if key.startswith("_"):
            raise AttributeError(key)
        return self[key]

    def __getitem__(self, key):
        dotted = f"{self._name}.{key}" if self._name else key
        try:
            value = self._data[key]
        except KeyError:
            raise SpecError(f"{self._path}: key {dotted} missing") from None
        if isinstance(value, dict):
            return Section(value, self._path, dotted)
        return value

    def __contains__(self, key):
        return key in self._data

    def keys(self):
        return list(self._data)

    def __repr__(self):
        return f"Section({self._name or '<root>'}: {', '.join(self._data)})"


def load_spec(path=SLICE_SPEC):
    path = Path(path)
    return Section(read_toml(path, SpecError, "slice spec"), path)


# ------------------------------------------------------------------
# slices between tap columns
# ------------------------------------------------------------------

def _exact(value, what):
    """A float in um as the decimal it was written as, so limits compare exactly."""
    try:
        number = Fraction(repr(float(value)))
    except (TypeError, ValueError, OverflowError):
        raise SpecError(f"{what} is not a number: {value!r}") from None
    return number


def _farthest_reach(count, pitch, inset):
    """Largest horizontal distance from any slice diffusion to the nearer cap edge."""
    span = count * pitch
    middle = span / 2
    farthest = Fraction(0)
    for index in range(count):
        low  = index * pitch + inset
        high = (index + 1) * pitch - inset
        if low <= middle <= high:
            reach = middle
        else:
            reach = max(min(low, span - low), min(high, span - high))
        farthest = max(farthest, reach)
    return farthest


def farthest_distance(count, pitch, inset, rise):
    """Euclidean distance in um from the farthest diffusion of count slices to its tie."""
    pitch = _exact(pitch, "slice pitch")
    inset = _exact(inset, "diffusion inset")
    rise  = _exact(rise, "diffusion rise")
    reach = _farthest_reach(count, pitch, inset)
    return math.sqrt(reach * reach + rise * rise)


def max_slices(pitch, inset, limits):
    """The most slices between two tap columns.

    limits maps a rule name to (limit, rise): the rule's largest distance from
    diffusion to tie, and how far the diffusion may lie from the tie vertically.
    Every rule must hold, so the smallest allowance decides.
    """
    pitch = _exact(pitch, "slice pitch")
    inset = _exact(inset, "diffusion inset")
    if not limits:
        raise SpecError("no latch-up rule given for the tap-column count")
    if inset < 0 or pitch <= 2 * inset:
        raise SpecError(f"slice pitch {float(pitch)} um leaves no diffusion inside an inset of {float(inset)} um")

    bounds = {}
    for rule, (limit, rise) in limits.items():
        limit = _exact(limit, f"{rule} limit")
        rise  = _exact(rise, f"{rule} rise")
        if limit <= 0 or rise < 0:
            raise SpecError(f"{rule}: limit {float(limit)} um and rise {float(rise)} um cannot bound a slice")
        bounds[rule] = (limit, rise)

    def broken(count):
        reach = _farthest_reach(count, pitch, inset)
        return [rule for rule, (limit, rise) in bounds.items() if reach * reach + rise * rise > limit * limit]

    count = 0
    while not broken(count + 1):
        count += 1
    if count == 0:
        rules = ", ".join(broken(1))
        raise SpecError(f"not even one slice of {float(pitch)} um fits between tap columns under {rules}")
    return count


# ------------------------------------------------------------------
# a wide cell alone between two tap columns
# ------------------------------------------------------------------

def clear_band(width, limits):
    """Width in um of the band around a cell's middle that must hold no Activ, 0 where none is needed.

    The cell stands alone between two caps, so a diffusion at x lies min(x,
    width - x) from the nearer cap. limits maps a rule name to (limit, rise),
    as for max_slices, and the widest band of all rules decides.
    """
    width = _exact(width, "cell width")
    if width <= 0:
        raise SpecError(f"a cell {float(width)} um wide has no middle")
    if not limits:
        raise SpecError("no latch-up rule given for the wide cell's band")
    band = Fraction(0)
    for rule, (limit, rise) in limits.items():
        limit = _exact(limit, f"{rule} limit")
        rise  = _exact(rise, f"{rule} rise")
        if limit <= 0 or rise < 0 or rise >= limit:
            raise SpecError(f"{rule}: limit {float(limit)} um and rise {float(rise)} um cannot bound a cell")
        reach = math.sqrt(limit * limit - rise * rise)
        band = max(band, Fraction(width) - 2 * Fraction(reach))
    return float(band)


# ------------------------------------------------------------------
# slice pitch
# ------------------------------------------------------------------

def read_widths(path=SLICE_WIDTHS):
    """Narrowest width in sites of each x1 slice cell; a missing or garbled file fails."""
    path = Path(path)
    entries = read_toml(path, SpecError, "slice widths")
    try:
        widths = {name: entry["narrowest"] for name, entry in entries.items()}
    except (KeyError, TypeError) as error:
        raise SpecError(f"{path}: not a table of slice widths ({error})") from None
    for name, width in widths.items():
        if type(width) is not int or width < 1:
            raise SpecError(f"{path}: {name} narrowest = {width!r} is not a width in sites")
    if not widths:
        raise SpecError(f"{path}: no cell")
    return widths


def slice_pitch(widths):
    """P, the narrowest width of the widest cell, and that cell."""
    cell = max(sorted(widths), key=lambda name: widths[name])
    return widths[cell], cell
