# ------------------------------------------------------------------
# bench_generator.py   solver figures of the generator cases
# ------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

from test_route import LAYOUTS, WIDTH_SITES                  # noqa: E402

from tapbank.errors import TapbankError                      # noqa: E402
from tapbank.generator import layout                         # noqa: E402
from tapbank.rules import load_rules                         # noqa: E402
from tapbank.spec import load_spec                           # noqa: E402


def main(arguments):
    parser = argparse.ArgumentParser(prog="python tests/bench_generator.py")
    parser.add_argument("names", nargs="*")
    parser.add_argument("--rules", help="another rule table, such as a fault's")
    parser.add_argument("--width", type=int, default=WIDTH_SITES)
    options = parser.parse_args(arguments)
    rules = load_rules(options.rules) if options.rules else load_rules()
    spec = load_spec()
    names = options.names
    print(f"{'case':16} {'tries':>5} {'slots':>5} {'pairs':>5} {'cut':>3} {'width work':>10} {'place work':>10} "
          f"{'routing':>10} {'route work':>10} {'settled':>7} {'repair work':>11} {'seconds':>8}")
    for name in names or sorted(LAYOUTS):
        netlist, pins = LAYOUTS[name]
        start = time.monotonic()
        try:
            result = layout(name, netlist, rules, spec, options.width, pins)
        except TapbankError as error:
            print(f"{name:16} {error}")
            continue
        placement, routing = result.placement, result.routing
        width_work = max(work for model, _, work in placement.solves if model == "width")
        place_work = placement.solves[-1][2]
        repair = " ".join(f"{work:.2f}" for work in routing.repair.work) if routing.repair else "-"
        print(f"{name:16} {len(result.misses) + 1:5} {placement.slots:5} {placement.paired:5} {placement.cut:3} "
              f"{width_work:10.2f} {place_work:10.2f} {routing.status:>10} {routing.work:10.2f} "
              f"{str(routing.negotiation.settled):>7} {repair:>11} {time.monotonic() - start:8.1f}")
        for model, slots, work in placement.solves:
            print(f"{'':16} {model} model at {slots} slots: {work:.2f}")
        for miss in result.misses:
            print(f"{'':16} miss after {miss.work:.2f}: {miss}")


if __name__ == "__main__":
    main(sys.argv[1:])
