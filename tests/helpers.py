"""Helpers shared by the measurement tests."""

import contextlib
import io
import os
import sys

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, TOOLS)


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
