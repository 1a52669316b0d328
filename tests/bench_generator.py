# ------------------------------------------------------------------
# bench_generator.py   solver figures of the generator cases
# ------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

from layout_cases import CASES, WIDTH_SITES                  # noqa: E402

from tapbank import slices                                   # noqa: E402
from tapbank.errors import TapbankError                      # noqa: E402
from tapbank.generator import layout                         # noqa: E402
from tapbank.rules import load_rules                         # noqa: E402
from tapbank.spec import load_spec                           # noqa: E402


# the generator cases and the library's transistor cells
LAYOUTS = dict(CASES, **{cell.name: (cell.netlist, cell.pins) for cell in slices.CELLS.values()})


def report(name, result, seconds):
    search = result.search
    print(f"{name}: row bound {search.bound} slots, cut limits {', '.join(str(limit) for limit in search.limits)}")
    for attempt in search.tries:
        print(f"  {attempt.slots} slots at cut limit {attempt.limit} try {attempt.number + 1}: {attempt.outcome}, placement "
              f"{attempt.placement_work:.2f} ({attempt.placement_wall:.1f} s), {attempt.rounds} rounds, routing "
              f"{attempt.routing_work:.2f} ({attempt.routing_wall:.1f} s) {attempt.detail}")
    print(f"  spent {search.spent_work:.2f} deterministic seconds and {search.spent_rounds} rounds, "
          f"cut {result.placement.cut}, pairs {result.placement.paired}, {seconds:.1f} s wall")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python tests/bench_generator.py")
    parser.add_argument("names", nargs="*")
    parser.add_argument("--rules", help="another rule table, such as a fault's")
    parser.add_argument("--width", type=int, default=WIDTH_SITES)
    parser.add_argument("--narrowest", action="store_true",
                        help="lay each case out from 3 sites up to --width and stop at the first that routes")
    options = parser.parse_args(arguments)
    rules = load_rules(options.rules) if options.rules else load_rules()
    spec = load_spec()
    for name in options.names or sorted(LAYOUTS):
        netlist, pins = LAYOUTS[name]
        for width in range(3 if options.narrowest else options.width, options.width + 1):
            start = time.monotonic()
            try:
                result = layout(name, netlist, rules, spec, width, pins)
            except TapbankError as error:
                print(f"{name} at {width} sites: {error} ({time.monotonic() - start:.1f} s wall)", flush=True)
                continue
            print(f"{name} routes at {width} sites")
            report(name, result, time.monotonic() - start)
            break


if __name__ == "__main__":
    main(sys.argv[1:])
