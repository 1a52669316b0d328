# ------------------------------------------------------------------
# bench_generator.py   solver figures of the generator cases
# ------------------------------------------------------------------
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

from test_route import LAYOUTS, WIDTH_SITES                  # noqa: E402

from tapbank.errors import TapbankError                      # noqa: E402
from tapbank.generator import placement_of                   # noqa: E402
from tapbank.grid import RoutingGrid                         # noqa: E402
from tapbank.route import route                              # noqa: E402
from tapbank.rules import load_rules                         # noqa: E402
from tapbank.spec import load_spec                           # noqa: E402


def main(names):
    rules, spec = load_rules(), load_spec()
    print(f"{'case':16} {'slots':>5} {'pairs':>5} {'cut':>3} {'place work':>10} {'place s':>8} "
          f"{'routing':>10} {'route work':>10} {'settled':>7} {'repair work':>11} {'route s':>8}")
    for name in names or sorted(LAYOUTS):
        netlist, pins = LAYOUTS[name]
        start = time.monotonic()
        try:
            placement = placement_of(name, netlist, rules, spec, WIDTH_SITES, pins)
        except TapbankError as error:
            print(f"{name:16} {error}")
            continue
        placed = time.monotonic()
        grid = RoutingGrid(name, rules, spec, WIDTH_SITES, placement, pins)
        try:
            routing = route(grid)
            repair = " ".join(f"{work:.2f}" for work in routing.repair.work) if routing.repair else "-"
            outcome = f"{routing.status:>10} {routing.work:10.2f} {str(routing.negotiation.settled):>7} {repair:>11}"
        except TapbankError as error:
            status = next((word for word in ("INFEASIBLE", "UNKNOWN", "FEASIBLE") if word in str(error)), "error")
            outcome = f"{status:>10} {'':>10} {'':>7} {'':>11}"
        print(f"{name:16} {placement.slots:5} {placement.paired:5} {placement.cut:3} {placement.work:10.2f} "
              f"{placed - start:8.1f} {outcome} {time.monotonic() - placed:8.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
