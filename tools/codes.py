#!/usr/bin/env python3
"""Converter codes from a transistor run."""

import argparse
import math
import os
import sys

IREF = 20e-6
LSB = 2 * IREF / 256
BITS = [f"dout{bit}" for bit in range(7, -1, -1)]
COLUMNS = ["time", "track", "done", *BITS, "stim_p", "stim_n"]


class MeasureError(Exception):
    pass


def read_fields(path):
    """The fields of every line of a text table that is not blank; a missing or empty file fails."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasureError(f"{path} is empty")
    return lines


def read_table(path, columns=COLUMNS, axis="time"):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    lines = read_fields(path)

    header = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path} line {number} holds nan")
        rows.append(dict(zip(header, values)))

    if not rows:
        raise MeasureError(f"{path} has no data")
    if axis is not None:
        scale = [row[axis] for row in rows]
        if len(rows) < 2 or any(later <= earlier for earlier, later in zip(scale, scale[1:])):
            raise MeasureError(f"{path} has no rising {axis} axis")
    return rows


def read_numbers(path, width):
    """Rows of exactly width finite numbers, one row a line."""
    rows = []
    for number, fields in enumerate(read_fields(path), start=1):
        if len(fields) != width:
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} is not finite")
        rows.append(values)
    return rows


def read_numbered(path, first):
    """Values of lines INDEX VALUE whose indices count up by one from first."""
    values = []
    for number, (index, value) in enumerate(read_numbers(path, 2)):
        if index != first + number:
            raise MeasureError(f"{path} line {number + 1} has index {index:g}, not {first + number}")
        values.append(value)
    return values


def output_code(value, path, number):
    """A value that must be a whole code from 0 to 255."""
    if not value.is_integer() or not 0 <= value <= 255:
        raise MeasureError(f"{path} line {number} holds {value:g}, not a code from 0 to 255")
    return int(value)


def table_path(name):
    """A table that a bench wrote, in SIGNOFF_DIR when that is set."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def supply_voltage(given):
    """The supply of the run: the given value, or else SIGNOFF_VDD."""
    if given is not None:
        return given
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("no supply voltage given (--vdd or SIGNOFF_VDD)") from None


def edges(rows, name, threshold, rising):
    """Times at which a logic column crosses the threshold in one direction."""
    found = []
    for before, after in zip(rows, rows[1:]):
        low_before = before[name] < threshold
        low_after = after[name] < threshold
        if rising and low_before and not low_after or not rising and not low_before and low_after:
            span = after[name] - before[name]
            share = (threshold - before[name]) / span
            found.append(before["time"] + share * (after["time"] - before["time"]))
    return found


def value_at(rows, name, time):
    for before, after in zip(rows, rows[1:]):
        if before["time"] <= time <= after["time"]:
            share = (time - before["time"]) / (after["time"] - before["time"])
            return before[name] + share * (after[name] - before[name])
    raise MeasureError(f"time {time:.4g} s lies outside the run")


def ideal_code(difference):
    """DOUT = 127 + ceil(I_d / LSB), clamped to 0 ... 255."""
    return min(255, max(0, 127 + math.ceil(difference / LSB)))


def conversions(rows, vdd):
    """One (applied difference, ideal code, output code) for every DONE pulse."""
    threshold = vdd / 2
    rises = edges(rows, "done", threshold, rising=True)
    falls = edges(rows, "done", threshold, rising=False)
    samples = edges(rows, "track", threshold, rising=False)
    results = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), None)
        if fall is None:
            raise MeasureError(f"DONE rises at {rise:.4g} s and never falls")
        sample = max((time for time in samples if time < rise), default=None)
        if sample is None:
            raise MeasureError(f"no TRACK fall before DONE at {rise:.4g} s")

        middle = (rise + fall) / 2
        code = sum(1 << (7 - index) for index, name in enumerate(BITS)
                   if value_at(rows, name, middle) > threshold)
        difference = (value_at(rows, "stim_p", sample) - value_at(rows, "stim_n", sample)) * 1e-6
        results.append((difference, ideal_code(difference), code))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["error", "span"])
    parser.add_argument("table", help="wrdata table, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--figure-name", default=None, help="name to print the figure under")
    arguments = parser.parse_args(argv)

    try:
        results = conversions(read_table(table_path(arguments.table)), supply_voltage(arguments.vdd))
        if len(results) != arguments.conversions:
            raise MeasureError(f"found {len(results)} conversions, expected {arguments.conversions}")
    except MeasureError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1

    # Report each conversion, then the figure
    for index, (difference, ideal, code) in enumerate(results, start=1):
        print(f"conversion {index}: I_d {difference * 1e6:+.4f} uA, ideal {ideal}, code {code}")
    if arguments.figure == "error":
        name = arguments.figure_name or "max_error_lsb"
        print(f"{name} = {max(abs(code - ideal) for _, ideal, code in results)}")
    else:
        name = arguments.figure_name or "code_span_lsb"
        codes = [code for _, _, code in results]
        print(f"{name} = {max(codes) - min(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
