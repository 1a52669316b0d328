# ------------------------------------------------------------------
# layout_cases.py   generator cases laid out once a test session
# ------------------------------------------------------------------
import argparse
import hashlib
import os
import pickle
import subprocess
import sys
from pathlib import Path

from tapbank import ROOT, dly
from tapbank.errors import TapbankError
from tapbank.generator import layout
from tapbank.grid import PinPlan
from tapbank.rules import load_rules
from tapbank.spec import load_spec

FOLDER      = Path(__file__).parent / "cases"
WIDTH_SITES = 21
SEEDS       = ("1", "2")


def router(*names, **tracks):
    plans = {name: PinPlan("INPUT") for name in names}
    plans.update(tracks)
    return plans


# name: netlist, pins
CASES = {
    "tdc_dly_1":        (ROOT / "cells" / "tdc_dly_1.spice", dly.PINS),
    "tristate_latch":   (FOLDER / "tristate_latch.spice", router("D", "G", "RE", BL=PinPlan("OUTPUT", "BL"))),
    "tg_flop":          (FOLDER / "tg_flop.spice", router("CLK", "Q", D=PinPlan("INPUT", "TD"))),
    "aoi21":            (FOLDER / "aoi21.spice", router("A1", "A2", "B1", "Y")),
    "oai22":            (FOLDER / "oai22.spice", router("A1", "A2", "B1", "B2", "Y")),
    "aoi221":           (FOLDER / "aoi221.spice", router("A1", "A2", "B1", "B2", "C1", "Y")),
    "aoi222":           (FOLDER / "aoi222.spice", router("A1", "A2", "B1", "B2", "C1", "C2", "Y")),
    "tg_mux2":          (FOLDER / "tg_mux2.spice", router("A0", "A1", "S", "X")),
    "xor2":             (FOLDER / "xor2.spice", router("A", "B", "X")),
    "latch_en":         (FOLDER / "latch_en.spice", router("D", "G", "EN", "Q")),
    "dff_reset":        (FOLDER / "dff_reset.spice", router("CLK", "R", "Q", D=PinPlan("INPUT", "TD"))),
    "pdff_draft":       (FOLDER / "pdff_draft.spice", router("D", "CLK", "PB", "Q")),
    "tdet_draft":       (FOLDER / "tdet_draft.spice", router("A", "B", "Y")),
    "latwe_draft":      (FOLDER / "latwe_draft.spice", router("D", "WE", "Q")),
    "inverter_chain16": (FOLDER / "inverter_chain16.spice", router(*(f"n{i}" for i in range(17)))),
}


def outcome(name, rules=None, spec=None):
    """The layout of a case, or the error that stopped it."""
    netlist, pins = CASES[name]
    try:
        return layout(name, netlist, rules or load_rules(), spec or load_spec(), WIDTH_SITES, pins)
    except TapbankError as error:
        return error


def digest(result):
    """Placement and routes, or the error, as one hash for comparing processes."""
    if isinstance(result, Exception):
        text = f"{type(result).__name__}: {result}"
    else:
        text = repr([(p.finger.name, p.slot, p.flipped) for p in result.placement.fingers])
        text += repr(sorted(result.routing.routes.items()))
        text += repr(sorted((net, node) for net, (node, _, _) in result.routing.access.items()))
        text += repr([(t.slots, t.number, t.outcome, t.rounds) for t in result.search.tries])
    return hashlib.sha256(text.encode()).hexdigest()


def under_each_seed(command_of):
    """One process a hash seed, side by side; the standard output of each, by seed.

    command_of gives the command for a seed. A process that fails raises
    with its standard error.
    """
    runs = {}
    for seed in SEEDS:
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        runs[seed] = subprocess.Popen(command_of(seed), cwd=ROOT, env=environment, text=True,
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    outputs = {}
    for seed, run in runs.items():
        stdout, stderr = run.communicate()
        if run.returncode != 0:
            raise RuntimeError(f"seed {seed}: {stderr}")
        outputs[seed] = stdout
    return outputs


def main(arguments):
    parser = argparse.ArgumentParser(prog="python tests/layout_cases.py")
    parser.add_argument("folder")
    parser.add_argument("names", nargs="*")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    rules, spec = load_rules(), load_spec()
    for name in options.names or sorted(CASES):
        result = outcome(name, rules, spec)
        (folder / f"{name}.pickle").write_bytes(pickle.dumps(result))
        print(name, digest(result), flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
