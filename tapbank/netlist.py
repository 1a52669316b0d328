# ------------------------------------------------------------------
# netlist.py   schematic subcircuits read for the generator
# ------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from tapbank.errors import TapbankError

DEVICE_ROWS = {
    "sg13_lv_nmos": "N",
    "sg13_lv_pmos": "P",
}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(TapbankError):
    pass


@dataclass(frozen=True)
class Device:
    name:   str
    row:    str
    drain:  str
    gate:   str
    source: str
    body:   str
    width:  float
    length: float
    fingers: int


@dataclass(frozen=True)
class Subcircuit:
    name:    str
    ports:   tuple
    devices: tuple

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        return found


def _length_um(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the length {text!r}")
    return round(float(match.group(1)) * SCALE[match.group(2)] * 1e6, 6)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuit(path, name):
    """The named .subckt of a schematic netlist, with its MOS devices."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    lines = _logical_lines(path.read_text())

    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            start = index
            break
    if start is None:
        raise NetlistError(f"{path}: no .subckt {name}")

    ports = tuple(lines[start].split()[2:])
    devices = []
    for line in lines[start + 1:]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".ends":
            break
        where = f"{path}: {words[0]}"
        if not keyword.startswith("x") or len(words) < 6:
            raise NetlistError(f"{where}: only MOS subcircuit instances can be drawn")
        model = words[5]
        if model not in DEVICE_ROWS:
            raise NetlistError(f"{where}: unknown device {model}")
        params = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if not value:
                raise NetlistError(f"{where}: cannot read the parameter {word!r}")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: no {key}")
        fingers = int(float(params.get("ng", "1")))
        multiplier = int(float(params.get("m", "1")))
        if fingers < 1 or multiplier != 1:
            raise NetlistError(f"{where}: ng must be at least 1 and m must be 1")
        devices.append(Device(
            name=words[0], row=DEVICE_ROWS[model],
            drain=words[1], gate=words[2], source=words[3], body=words[4],
            width=_length_um(params["w"], where), length=_length_um(params["l"], where),
            fingers=fingers,
        ))
    else:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")

    if not devices:
        raise NetlistError(f"{path}: .subckt {name} has no device")
    return Subcircuit(name, ports, tuple(devices))
