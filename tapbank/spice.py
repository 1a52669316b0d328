# ------------------------------------------------------------------
# spice.py   ngspice runs on the kit's models
# ------------------------------------------------------------------
import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from tapbank.errors import TapbankError
from tapbank.files import read_toml
from tapbank.kit import kit_root

MODELS = "libs.tech/ngspice/models"
OSDI   = "libs.tech/ngspice/osdi"

# model sections of a corner, as signoff loads them
SECTIONS = (
    ("cornerMOSlv.lib", "mos_{process}"),
    ("cornerMOShv.lib", "mos_{process}"),
    ("cornerRES.lib",   "res_typ"),
    ("cornerCAP.lib",   "cap_typ"),
    ("cornerHBT.lib",   "hbt_typ"),
    ("cornerDIO.lib",   "dio_{process}"),
)
OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

RESULT = re.compile(r"^@ (\w+) (\S+)\s*$")


class SpiceError(TapbankError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    params:  dict = field(default_factory=dict)


def corners_of(limits_path):
    """The corners of the limits file, in its order."""
    limits = read_toml(limits_path, SpiceError, "limits file")
    corners = []
    for entry in limits.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  dict(entry.get("params", {}))))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{limits_path}: a corner cannot be read ({error})") from None
    if not corners:
        raise SpiceError(f"{limits_path}: no corner")
    return corners


def header(corner, pdk_root=None):
    """Model sections, temperature and parameters of a corner."""
    models = kit_root(pdk_root) / MODELS
    lines = [f"* {corner.name}, {corner.vdd} V, {corner.temp} C"]
    lines += [f".lib {models / name} {section.format(process=corner.process)}" for name, section in SECTIONS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in sorted(corner.params.items())]
    return "\n".join(lines) + "\n"


def spiceinit(pdk_root=None):
    osdi = kit_root(pdk_root) / OSDI
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", pdk_root=None):
    """Runs a deck in its own folder and returns the '@ key value' results it echoes.

    Any ngspice error, a missing or repeated key and a value that is not one
    number fail, so a measurement that did not happen never reads as zero.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True, capture_output=True,
                              timeout=1800)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name}.sp: ngspice did not end within 30 minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return parse(log, folder / f"{name}.log", done.returncode)


def parse(log, where, returncode=0):
    problems = [line.strip() for line in log.splitlines()
                if re.search(r"\b(error|failed|Error|aborted)\b|[Tt]imestep too small", line)
                and not line.startswith("@ ")]
    if returncode != 0 or problems:
        detail = problems[0] if problems else f"ngspice ended with {returncode}"
        raise SpiceError(f"{where}: {detail}")
    results = {}
    for line in log.splitlines():
        if not line.startswith("@"):
            continue
        match = RESULT.match(line)
        if match is None:
            raise SpiceError(f"{where}: cannot read the result line '{line.strip()}'")
        key, text = match.groups()
        if key in results:
            raise SpiceError(f"{where}: result {key} given twice")
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{where}: result {key} = {text} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: result {key} = {text} is not a finite number")
        results[key] = value
    return results
