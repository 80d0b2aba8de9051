"""Helpers shared by the measurement tests."""

import contextlib
import io
import os
import sys

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, TOOLS)

VDD = 1.8


def run(main, *arguments):
    """Exit status and printed output of a measurement's main, with its errors kept quiet."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        status = main(list(arguments))
    return status, output.getvalue()


def figure(text, name):
    """The value printed as 'name = value'."""
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in:\n{text}")


def write_run(path, conversions, cycle=2e-6, step=10e-9, late_change=None):
    """Write a table like the convert bench's: each conversion is (I_p uA, I_n uA, output code).

    TRACK is high for the first 200 ns of each conversion and DONE for its last 200 ns, when the code
    appears. late_change = (I_p, I_n) moves the stimulus 300 ns into every conversion, after sampling.
    """
    names = ["time", "v(track)", "v(done)", *[f"v(dout{bit})" for bit in range(7, -1, -1)], "v(stim_p)", "v(stim_n)"]
    lines = [" ".join(names)]
    steps = int(round(len(conversions) * cycle / step)) + 30
    output = 0
    for index in range(steps):
        time = index * step
        number = min(int(time / cycle), len(conversions) - 1)
        offset = time - number * cycle
        stim_p, stim_n, code = conversions[number]
        if late_change is not None and offset > 300e-9:
            stim_p, stim_n = late_change
        track = VDD if offset < 200e-9 else 0.0
        done = VDD if cycle - 200e-9 <= offset < cycle and time < len(conversions) * cycle else 0.0
        if done:
            output = code
        bits = [VDD if output >> bit & 1 else 0.0 for bit in range(7, -1, -1)]
        lines.append(" ".join(f"{value:.9g}" for value in [time, track, done, *bits, stim_p, stim_n]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
