#!/usr/bin/env python3
"""Comparator resolve time from a transistor run."""

import argparse
import sys

from codes import MeasureError, edges, read_table, supply_voltage, table_path, value_at

COLUMNS = ["time", "compare", "latch_p", "latch_n", "cmp", "checked", "expect", "timed"]
STROBE_SETTLE = 10e-9


def crossing(rows, name, start, stop, target, upward):
    """First time in [start, stop] at which a column reaches target in the given direction."""
    previous_time, previous = start, value_at(rows, name, start)
    if (previous >= target) if upward else (previous <= target):
        return start
    for row in rows:
        if row["time"] <= start:
            continue
        if row["time"] > stop:
            break
        value = row[name]
        if (value >= target) if upward else (value <= target):
            share = (target - previous) / (value - previous)
            return previous_time + share * (row["time"] - previous_time)
        previous_time, previous = row["time"], value
    return None


def windows(rows, vdd):
    """Each checked compare window as (start, stop, expected bit, timed)."""
    threshold = vdd / 2
    starts = edges(rows, "compare", threshold, rising=True)
    stops = edges(rows, "compare", threshold, rising=False)
    found = []
    for start in starts:
        stop = next((time for time in stops if time > start), None)
        if stop is None:
            continue
        middle = (start + stop) / 2
        if value_at(rows, "checked", middle) < threshold:
            continue
        found.append((start, stop, value_at(rows, "expect", middle) > threshold,
                      value_at(rows, "timed", middle) > threshold))
    if not found:
        raise MeasureError("no complete compare window is checked")
    return found


def resolve(rows, vdd, rising_for_one):
    """Worst resolve time over the timed windows, after checking every strobed bit."""
    threshold = vdd / 2
    worst = None
    for start, stop, expected, timed in windows(rows, vdd):
        strobed = value_at(rows, "cmp", stop + STROBE_SETTLE) > threshold
        if strobed != expected:
            raise MeasureError(f"the strobe after the window at {start * 1e9:.1f} ns gave {int(strobed)}, "
                               f"not {int(expected)}")
        if not timed:
            continue

        # Each latch input covers 90 % of the way from its start to the rail of the decision
        for name in ("latch_p", "latch_n"):
            upward = (name == rising_for_one) == expected
            begin = value_at(rows, name, start)
            target = begin + 0.9 * ((vdd if upward else 0.0) - begin)
            reached = crossing(rows, name, start, stop, target, upward)
            if reached is None:
                raise MeasureError(f"{name} does not reach 90 % of its swing in the window at {start * 1e9:.1f} ns")
            took = reached - start
            worst = took if worst is None else max(worst, took)
    if worst is None:
        raise MeasureError("no timed compare window")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--rising-for-one", choices=["latch_p", "latch_n"], required=True,
                        help="the latch input that moves to VDD when CMP is to be 1")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    try:
        vdd = supply_voltage(arguments.vdd)
        worst = resolve(read_table(table_path(arguments.table), COLUMNS), vdd, arguments.rising_for_one)
    except MeasureError as error:
        print(f"resolve: {error}", file=sys.stderr)
        return 1
    print(f"resolve_ns = {worst * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
