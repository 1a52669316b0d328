# ------------------------------------------------------------------
# sweep.py   the hit swept against the stop on tdc_bank16
# ------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from tapbank import ROOT
from tapbank.block.bank import DESIGN, TAPS, WORDS
from tapbank.block.census import read_netlist
from tapbank.errors import TapbankError
from tapbank.kit import kit_file
from tapbank.verilog import cell_timing, read_liberty, sdf_text

LIBERTY     = ROOT / "lib" / "tapbank_tt_1p20V_25C.lib"
MODELS      = ROOT / "verilog"
KIT_MODELS  = ("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")

# Δt_d of the timing plan, and the sweep in ps
HOP_PS      = 200.0
HOP_MARGIN  = 0.10
SWEEP_START = -200
SWEEP_STEP  = 25
SWEEP_COUNT = 180

# Icarus joins the ports of one instance that share a net, and then matches
# no path from the second of them, so only the line's cells take SDF. The
# register and latch arrays, whose clocks and enables share nets, keep their
# models' delays, which are the Liberty's at the same grid point.
ANNOTATED = ("tdc_dly_1", "tdc_array_dly")

SAMPLE = re.compile(r"^sample (\d+) (-?\d+) ([01xz]{%d})$" % TAPS)


class SweepError(TapbankError):
    pass


# ------------------------------------------------------------------
# expected taps
# ------------------------------------------------------------------

def rise(timings, pin, related, cell):
    key = (pin, related, "combinational")
    if key not in timings:
        raise SweepError(f"{cell}: no arc from {related} to {pin} in the Liberty")
    return timings[key]["rise"] * 1000.0


def tap_times(instances, library):
    """The time in ps from the hit to each tap's rise, walking the data line."""
    by_input = {}
    for instance in instances:
        if instance.cell == "tdc_dly_1":
            by_input[instance.pins.get("A")] = instance
        elif instance.cell == "tdc_array_dly":
            by_input[instance.pins.get("n0")] = instance
    times, net, start, seen = [], "hit", 0.0, set()
    while net in by_input and len(times) < TAPS:
        instance = by_input[net]
        if instance.name in seen:
            raise SweepError(f"the data line closes on itself at {instance.name}")
        seen.add(instance.name)
        timings = cell_timing(library, instance.cell)
        if instance.cell == "tdc_dly_1":
            times.append(start + rise(timings, "TP", "A", instance.cell))
            start, net = start + rise(timings, "Z", "A", instance.cell), instance.pins.get("Z")
            continue
        count = max(int(pin[1:]) for pin in instance.pins if re.fullmatch(r"n\d+", pin))
        for index in range(1, count + 1):
            times.append(start + rise(timings, f"TP{index}", "n0", instance.cell))
        start, net = start + rise(timings, f"n{count}", "n0", instance.cell), instance.pins.get(f"n{count}")
    if len(times) < TAPS:
        raise SweepError(f"the data line from hit reaches {len(times)} taps, not {TAPS}")
    return times[:TAPS]


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

BENCH = """\
`timescale 1ns/1ps

module sweep_bench;

    reg         hit = 1'b0;
    reg         stop = 1'b0;
    reg         replica_in = 1'b0;
    reg         vctrl = 1'b1;
    reg         reset_n = 1'b1;
    reg         read = 1'b0;
    reg  [1:0]  read_address = 2'd0;
    wire        line_out, lock_1, lock_11;
    wire [{taps}:1] data_out;
    integer     index;
    real        offset;

    {design} dut (
        .hit(hit), .stop(stop), .replica_in(replica_in), .vctrl(vctrl), .reset_n(reset_n), .read(read),
        .read_address(read_address), .line_out(line_out), .lock_1(lock_1), .lock_11(lock_11), .data_out(data_out)
    );

    initial begin
        $sdf_annotate("{sdf}", dut);
        #1 reset_n = 1'b0;
        #4 reset_n = 1'b1;
        #10;
        for (index = 0; index < {count}; index = index + 1) begin
            offset = ({start} + index * {step}) / 1000.0;
            if (offset < 0) begin
                stop = 1'b1;
                #(-offset) hit = 1'b1;
            end else begin
                hit = 1'b1;
                #(offset) stop = 1'b1;
            end
            #1.5 stop = 1'b0;
            #1 read_address = index % {words};
            read = 1'b1;
            #2 $display("sample %0d %0d %b", index, {start} + index * {step}, data_out);
            read = 1'b0;
            hit = 1'b0;
            #8;
        end
        $finish;
    end

endmodule
"""


def bench_text(sdf, start=SWEEP_START, step=SWEEP_STEP, count=SWEEP_COUNT):
    return BENCH.format(taps=TAPS, design=DESIGN, sdf=sdf, count=count, start=start, step=step, words=WORDS)


def simulate(netlists, folder, start=SWEEP_START, step=SWEEP_STEP, count=SWEEP_COUNT, library_path=LIBERTY):
    """Runs the sweep in Icarus and returns its output lines and the expected tap times."""
    folder = Path(folder)
    library = read_liberty(library_path)
    instances = read_netlist(netlists[0], DESIGN)
    ours = [(instance.name, instance.cell) for instance in instances if instance.cell in ANNOTATED]
    if not ours:
        raise SweepError(f"{netlists[0]}: no delay stage to annotate")
    sdf = folder / f"{DESIGN}.sdf"
    sdf.write_text(sdf_text(ours, library, Path(library_path).name, DESIGN))
    bench = folder / "sweep_bench.v"
    bench.write_text(bench_text(sdf.name, start, step, count))
    models = sorted(MODELS.glob("tdc_*.v"))
    kit = [kit_file(path) for path in KIT_MODELS]
    compiled = folder / "sweep_bench.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-s", "sweep_bench", "-o", str(compiled), str(bench)]
    command += [str(path) for path in netlists] + [str(path) for path in models + kit]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise SweepError(f"iverilog failed: {result.stderr.strip()[-400:]}")
    result = subprocess.run(["vvp", "-n", compiled.name], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise SweepError(f"vvp failed: {result.stderr.strip()[-400:]}")
    return result.stdout.splitlines(), tap_times(instances, library)


# ------------------------------------------------------------------
# judgement
# ------------------------------------------------------------------

def read_samples(lines, count=SWEEP_COUNT):
    """Offset in ps to the thermometer count of taps, from the bench's output."""
    samples = []
    for line in lines:
        if line.startswith("SDF"):
            raise SweepError(f"annotation failed: {line.strip()}")
        if not line.startswith("sample"):
            continue
        match = SAMPLE.match(line.strip())
        if not match:
            raise SweepError(f"sample line not understood: {line.strip()!r}")
        index, offset, bits = int(match.group(1)), int(match.group(2)), match.group(3)
        if "x" in bits or "z" in bits:
            raise SweepError(f"sample {index} at {offset} ps reads {bits}, not a level on every bitline")
        taps = bits[::-1]
        code = taps.count("1")
        if taps != "1" * code + "0" * (TAPS - code):
            raise SweepError(f"sample {index} at {offset} ps reads {bits}, not a thermometer code")
        samples.append((offset, code))
    if len(samples) != count:
        raise SweepError(f"{len(samples)} samples, not {count}")
    return samples


def problems(samples, taps, step=SWEEP_STEP, hop=HOP_PS, margin=HOP_MARGIN):
    """What keeps the code from advancing one tap a hop, as lines."""
    found = []
    codes = [code for _, code in samples]
    if codes[0] != 0 or codes[-1] != TAPS:
        found.append(f"the code runs from {codes[0]} to {codes[-1]}, not from 0 to {TAPS}")
        return found
    for (offset, code), (next_offset, next_code) in zip(samples, samples[1:]):
        if next_code < code:
            found.append(f"the code falls from {code} to {next_code} between {offset} and {next_offset} ps")
        elif next_code > code + 1:
            found.append(f"the code skips from {code} to {next_code} between {offset} and {next_offset} ps")
    if found:
        return found

    # each tap's first offset against the hop from the tap before it
    edges = [next(offset for offset, code in samples if code >= tap) for tap in range(1, TAPS + 1)]
    for tap in range(1, TAPS):
        measured = edges[tap] - edges[tap - 1]
        expected = taps[tap] - taps[tap - 1]
        if abs(measured - expected) > step:
            found.append(f"tap {tap + 1} came {measured} ps after tap {tap}, the models give {expected:.1f} ps")
    mean = (edges[-1] - edges[0]) / (TAPS - 1)
    if abs(mean - hop) > margin * hop:
        found.append(f"the code advances one tap each {mean:.1f} ps, not within {margin:.0%} of {hop:.0f} ps")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.block.sweep")
    parser.add_argument("netlists", nargs="+", help="the bank's netlist first, then any module it instantiates")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            lines, taps = simulate([Path(path).resolve() for path in args.netlists], folder)
        samples = read_samples(lines)
        found = problems(samples, taps)
    except TapbankError as error:
        print(f"tapbank.block.sweep: {error}", file=sys.stderr)
        return 1
    if found:
        print("hit against stop fails:", file=sys.stderr)
        for line in found:
            print(f"  {line}", file=sys.stderr)
        return 1
    edges = [next(offset for offset, code in samples if code >= tap) for tap in range(1, TAPS + 1)]
    print(f"hit against stop: {len(samples)} offsets, code 0 to {TAPS}, "
          f"one tap each {(edges[-1] - edges[0]) / (TAPS - 1):.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
