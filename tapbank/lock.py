# ------------------------------------------------------------------
# lock.py   lock points of the delay lines, into the corners
# ------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from tapbank import ROOT
from tapbank.errors import TapbankError
from tapbank.files import replace_text

CONFIG = ROOT / "signoff" / "tapbank.toml"
LIMITS = ROOT / "signoff" / "tapbank.limits.toml"
BENCH  = "dly_lock"

# VCTRL range of the timing plan, and the bench's bisection steps over it
RANGE_FLOOR    = 0.45
RANGE_HEADROOM = 0.15
STEPS          = 8

# printed figure of each line and the corner parameter it becomes
LINES = {
    "data":  ("lock_data_v",  "vctrl_data"),
    "clock": ("lock_clock_v", "vctrl_clock"),
}


class LockError(TapbankError):
    pass


# ------------------------------------------------------------------
# bench output
# ------------------------------------------------------------------

def parse(output, bench=BENCH):
    """Printed figures of the bench by corner; an error line or a line not understood fails."""
    figures = {}
    for line in output.splitlines():
        if not re.match(rf"{re.escape(bench)}\b", line):
            continue
        match = re.fullmatch(rf"{re.escape(bench)} (\w+): (.*)", line)
        if match is None:
            raise LockError(f"{bench}: cannot read the line '{line}'")
        corner, rest = match.groups()
        if rest.startswith("ngspice:"):
            raise LockError(f"{bench} at {corner} failed: {rest}")
        values = {}
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            if not re.fullmatch(r"\w+", name) or not value:
                raise LockError(f"{bench} at {corner}: cannot read '{item}'")
            values[name] = value
        figures[corner] = values
    return figures


def step(vdd):
    """Width of the last bisection interval at a supply."""
    return (vdd - RANGE_HEADROOM - RANGE_FLOOR) / 2 ** STEPS


def lock_points(figures, supplies):
    """Bias of each line at each corner, to the millivolt.

    figures holds the printed figures by corner and supplies the corner's
    VDD. A lock point within one bisection step of either end of the range
    means the line's stage delay at the plan's value lies outside it, or so
    close that the search cannot tell.
    """
    points = {}
    for corner in sorted(supplies):
        if corner not in figures:
            raise LockError(f"{BENCH} printed nothing at corner {corner}")
        vdd = supplies[corner]
        low, high = RANGE_FLOOR, vdd - RANGE_HEADROOM
        points[corner] = {}
        for line, (name, parameter) in LINES.items():
            text = figures[corner].get(name)
            if text is None:
                raise LockError(f"{BENCH} at {corner} printed no {name}")
            try:
                value = float(text)
            except ValueError:
                raise LockError(f"{BENCH} at {corner}: {name} = {text} is not one number") from None
            if not low + step(vdd) < value < high - step(vdd):
                raise LockError(f"{BENCH} at {corner}: the {line} line locks at {value:.4f} V, within one "
                                f"step of the VCTRL range {low:.2f} to {high:.2f} V, so the plan's stage "
                                f"delay lies outside the range or at its end")
            points[corner][parameter] = round(value, 3)
    return points


# ------------------------------------------------------------------
# limits file
# ------------------------------------------------------------------

def supplies_of(limits_text):
    """VDD of each corner of the limits file."""
    try:
        corners = tomllib.loads(limits_text).get("corner", [])
        return {corner["name"]: float(corner["vdd"]) for corner in corners}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise LockError(f"the limits file's corners cannot be read ({error})") from None


def with_points(limits_text, points):
    """The limits text with each corner's params line holding its lock points."""
    blocks = re.split(r"(?m)^(?=\[\[corner\]\])", limits_text)
    done = set()
    for index, block in enumerate(blocks):
        name = re.search(r'(?m)^name\s*=\s*"(\w+)"', block)
        if not block.startswith("[[corner]]") or name is None or name.group(1) not in points:
            continue
        corner = name.group(1)
        values = ", ".join(f"{parameter} = {points[corner][parameter]:.3f}" for _, parameter in LINES.values())
        block, count = re.subn(r"(?m)^(params\s*=\s*)\{[^}\n]*\}", rf"\g<1>{{{values}}}", block)
        if count != 1:
            raise LockError(f"corner {corner} has no params line of one table")
        blocks[index] = block
        done.add(corner)
    missing = sorted(set(points) - done)
    if missing:
        raise LockError(f"the limits file has no corner {', '.join(missing)}")
    return "".join(blocks)


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def run_bench(corners, out, cores):
    command = ["signoff", "sim", str(CONFIG), BENCH, "--corner", ",".join(corners), "-j", str(cores),
               "--out", str(out)]
    # signoff sim ends with 1 where a row is not met, which the stored biases
    # of a moved line are not; the bench's own figures still stand.
    run = subprocess.run(command, cwd=ROOT, text=True, capture_output=True)
    if run.returncode not in (0, 1):
        raise LockError(f"signoff sim ended with {run.returncode}: {run.stderr.strip() or run.stdout.strip()}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.lock")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out",    default=str(ROOT / "build" / "lock"))
    parser.add_argument("--cores",  type=int, default=1)
    parser.add_argument("--check",  action="store_true", help="compare the stored lock points, write nothing")
    args = parser.parse_args(argv)

    try:
        path = Path(args.limits)
        if not path.is_file():
            raise LockError(f"limits file missing: {path}")
        text = path.read_text()
        supplies = supplies_of(text)
        output = run_bench(sorted(supplies), args.out, args.cores)
        print(output, end="")
        points = lock_points(parse(output), supplies)
        fresh = with_points(text, points)
        if args.check:
            if fresh != text:
                print(f"{path}: the stored lock points differ from the search: {points}", file=sys.stderr)
                return 1
            print(f"{path} holds the lock points found")
            return 0
        replace_text(path, fresh, LockError)
        print(f"wrote {path}: {points}")
    except TapbankError as error:
        print(f"tapbank.lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
