#!/usr/bin/env python3
"""Model benches: block figures from transistor runs, then the real-number model."""

import argparse
import os
import re
import shutil
import subprocess
import sys

from codes import IREF, MeasureError, read_fields
from dac_dnl import read_legs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# node currents of the two threshold searches of the comparator_threshold bench, in the order that it prints them
THRESHOLD_NODES = (10e-6, 40e-6)

# settings that signoff gives its own ngspice runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

SIDES = ("p", "n")

# subcircuits that only the cells instantiate
CELL_PARTS = {"ladder", "steer"}


def environment():
    """The run folder, header and netlist that signoff gives a command bench."""
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set; run this through signoff")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise MeasureError(f"{name} names {values[name]}, which does not exist")
    return values


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")


def subcircuits(path):
    """Names of the subcircuits that a netlist defines."""
    text = read_text(path)
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def bench_lines(path):
    """The lines of a deck or deck piece, with signoff's $ROOT filled in."""
    return read_text(path).replace("$ROOT", ROOT).splitlines()


def bench_body(lines, cells):
    """Lines of a deck with its bench pieces inlined and the includes of the run's cells dropped."""
    body = []
    for line in lines:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            included = os.path.normpath(os.path.join(ROOT, "benches", include.group(1)))
            inside = subcircuits(included)
            if inside and (inside <= cells or inside <= CELL_PARTS):
                continue
            # Inline a bench's own pieces, and theirs, because signoff's $ROOT must be filled in inside them too
            if os.path.dirname(included) == os.path.join(ROOT, "benches"):
                body.extend(bench_body(bench_lines(included), cells))
                continue
            line = f".include {included}"
        body.append(line)
    return body


def deck_text(bench, header, netlist):
    """A bench deck with the run's models and cells in place of its own copies of those cells."""
    lines = bench_lines(os.path.join(ROOT, "benches", bench))
    cells = subcircuits(netlist)
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text.extend(bench_body(lines[1:], cells))
    return "\n".join(text) + "\n"


# An absolute path outside an .include line, quoted or bare, up to a quote, bracket, comma or space
NAMED_PATH = re.compile(r"""(?<=["\[\s=(,])/[^"'\[\]\s,()]+""")


def local_copies(text, folder):
    """The deck with each file that it names by absolute path copied into the run folder under a lowercase name.

    ngspice lowercases the text of a deck, quoted strings included, so a path with capitals (the SAR logic's
    compiled design in a checkout under /home/User) names a file that does not exist. It reads the path of an
    .include as written, so those lines are kept. The copy is named relative to the run folder, where ngspice runs.
    """
    copies = {}

    def copy(match):
        path = match.group(0)
        if not os.path.isfile(path):
            raise MeasureError(f"the deck names {path}, which is not a file")
        name = os.path.basename(path).lower()
        if copies.setdefault(name, path) != path:
            raise MeasureError(f"the deck names both {copies[name]} and {path}, which would share the copy {name}")
        shutil.copyfile(path, os.path.join(folder, name))
        return name

    lines = []
    for line in text.splitlines():
        if not re.match(r"\s*(\*|\.include\s)", line, re.IGNORECASE):
            line = NAMED_PATH.sub(copy, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(bench, folder, header, netlist):
    """Run one bench deck in a folder of its own and return its log."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(local_copies(deck_text(bench, header, netlist), folder))

    print(f"model bench: simulating {bench} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {bench} with status {result.returncode}; see {folder}/run.log")
    # A co-simulation that found no ports runs on with its outputs low, so it counts as an error too
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "mismatched XSPICE/co-simulator" in line]
    if errors:
        raise MeasureError(f"ngspice reported on {bench}: {errors[0]}")
    return log


def printed(log, name, count, source):
    """The values that a deck printed as 'name = number'; there must be exactly count of them."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != count:
        raise MeasureError(f"{source} printed {name} {len(found)} times, not {count}")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise MeasureError(f"{source} printed {name} as {' '.join(found)}")


def read_hold(path):
    """Rows (side, input, error, droop) of the track-and-hold table, sorted by input on each side."""
    lines = read_fields(path)
    if [name.lower() for name in lines[0]] != ["side", "input_a", "error_a", "droop_a_per_s"]:
        raise MeasureError(f"{path} has no hold table header")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4 or fields[0] not in SIDES:
            raise MeasureError(f"{path} line {number} is not a hold row")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
        if not 5e-6 < values[0] < 35e-6:
            raise MeasureError(f"{path} line {number} holds an input of {values[0]:g} A")
        rows.append((fields[0], *values))
    for side in SIDES:
        if sum(1 for row in rows if row[0] == side) < 2:
            raise MeasureError(f"{path} has fewer than two rows for side {side}")
    return sorted(rows, key=lambda row: (SIDES.index(row[0]), row[1]))


def block_figures(environ, work):
    """Simulate the dac, track-and-holds and comparator, and return the model's parameters."""
    header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]

    # leg currents of both ladders at DC
    folder = os.path.join(work, "legs")
    simulate("dac_dnl.sp", folder, header, netlist)
    ladder_p, ladder_n = read_legs(os.path.join(folder, "legs.txt"))

    # held error and droop of both track-and-holds over the input range
    folder = os.path.join(work, "hold")
    simulate("model_hold.sp", folder, header, netlist)
    hold = read_hold(os.path.join(folder, "hold.txt"))

    # comparator threshold at 10 and 40 uA nodes
    folder = os.path.join(work, "threshold")
    log = simulate("comparator_threshold.sp", folder, header, netlist)
    values = printed(log, "threshold_na", len(THRESHOLD_NODES), "comparator_threshold")
    thresholds = [(node, value * 1e-9) for node, value in zip(THRESHOLD_NODES, values)]
    return ladder_p, ladder_n, hold, thresholds


def write_parameters(path, ladder_p, ladder_n, hold, thresholds):
    with open(path, "w") as handle:
        handle.write("# Inscad model parameters, written by tools/model_bench.py from this run's block simulations\n")
        for side, ladder in zip(SIDES, (ladder_p, ladder_n)):
            for leg, current in enumerate(ladder, start=1):
                handle.write(f"leg {side} {leg} {current / IREF:.9g}\n")
        for node, value in thresholds:
            handle.write(f"threshold {node:.6g} {value:.6g}\n")
        for side, current, error, droop in hold:
            handle.write(f"hold {side} {current:.6g} {error:.6g} {droop:.6g}\n")


def report_parameters(ladder_p, ladder_n, hold, thresholds):
    """Print the block figures that the model takes, for the run log."""
    for leg, (current_p, current_n) in enumerate(zip(ladder_p, ladder_n), start=1):
        ideal = IREF / 2 ** leg
        print(f"leg {leg}: P {100 * (current_p / ideal - 1):+.3f} %, N {100 * (current_n / ideal - 1):+.3f} %")
    for node, value in thresholds:
        print(f"threshold at {node * 1e6:g} uA nodes: {value * 1e9:+.2f} nA")
    for side, current, error, droop in hold:
        print(f"hold {side} at {current * 1e6:.2f} uA: error {error * 1e9:+.2f} nA, droop {droop * 1e3:+.4f} nA/us")


def run_model(testbench, work, plusargs):
    """Compile the model with one of its testbenches and run it in Icarus."""
    binary = os.path.join(work, "model.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("rtl/inscad_sar.sv", "model/inscad_model.sv", f"model/{testbench}")]
    print(f"model bench: compiling the model with {testbench}", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")

    print(f"model bench: running {testbench}", flush=True)
    result = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"the model run failed with status {result.returncode}; see {work}/model.log")


def measure(tool, arguments):
    """Run a measurement tool and pass its figures on."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", tool), *arguments],
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise MeasureError(f"{tool} failed: {result.stderr.strip()}")


def linearity(work):
    transitions = os.path.join(work, "transitions.txt")
    run_model("linearity_tb.sv", work, ["+params=params.txt", "+out=transitions.txt"])
    measure("linearity.py", [transitions, "--table", os.path.join(work, "linearity_table.txt")])


def spectrum(work):
    codes = os.path.join(work, "sine_codes.txt")
    run_model("sine_tb.sv", work, ["+params=params.txt", "+out=sine_codes.txt"])
    measure("spectrum.py", [codes, "--cycles", "983", "--table", os.path.join(work, "spectrum_table.txt")])


def agreement(work, environ):
    # same inputs through the transistors, with the extracted dac
    folder = os.path.join(work, "transistors")
    simulate("agreement.sp", folder, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])
    table = os.path.join(folder, "codes.txt")
    inputs = os.path.join(folder, "inputs.txt")

    run_model("codes_tb.sv", work, [f"+inputs={inputs}", "+params=params.txt", "+out=model_codes.txt"])
    measure("agreement.py", [table, os.path.join(work, "model_codes.txt"), "--conversions", "6"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["linearity", "spectrum", "agreement"])
    arguments = parser.parse_args(argv)

    try:
        environ = environment()
        work = environ["SIGNOFF_DIR"]
        figures = block_figures(environ, work)
        report_parameters(*figures)
        write_parameters(os.path.join(work, "params.txt"), *figures)
        if arguments.bench == "linearity":
            # The thresholds of this sample are figures too, for the comparator's mismatch row
            for _, value in figures[3]:
                print(f"threshold_na = {value * 1e9:.4f}")
            linearity(work)
        elif arguments.bench == "spectrum":
            spectrum(work)
        else:
            agreement(work, environ)
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
