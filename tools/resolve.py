#!/usr/bin/env python3
"""Comparator resolve time from a transistor run."""

import argparse
import sys

from codes import MeasureError, edges, read_table, supply_voltage, table_path, value_at

COLUMNS = ["time", "compare", "latch_p", "latch_n", "cmp", "checked", "expect", "timed"]
MARGIN_COLUMNS = ["strobe", "latch_a", "latch_b"]
STROBE_SETTLE = 10e-9
HOLD_SHARE = 0.1
HOLD_SEARCH = 50e-9
DECIDE_SEARCH = 20e-9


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


def first_departure(rows, name, start, stop, distance):
    """First time in [start, stop] at which a column is distance away from its value at start."""
    level = value_at(rows, name, start)
    upper = crossing(rows, name, start, stop, level + distance, upward=True)
    lower = crossing(rows, name, start, stop, level - distance, upward=False)
    found = [time for time in (upper, lower) if time is not None]
    return min(found) if found else None


def latch_margin(rows, vdd):
    """Shortest hold of the latch inputs after a strobe, and longest decision of the latch.

    The hold ends when either latch input has moved HOLD_SHARE of the supply from its level at the
    strobe, which leaves out the latch's own kickback of some tens of millivolts. Only strobes that
    find both inputs within HOLD_SHARE of a rail are timed, because an input still on its way there
    keeps moving for reasons of its own. A strobe after which neither input moves bounds nothing. The latch has decided when its two outputs lie
    half the supply apart.
    """
    threshold = vdd / 2
    starts = edges(rows, "compare", threshold, rising=True)
    strobes = [time for time in edges(rows, "strobe", threshold, rising=True)
               if starts and time > starts[0] and time + DECIDE_SEARCH <= rows[-1]["time"]]
    if not strobes:
        raise MeasureError("no strobe follows a compare window")

    hold = None
    decide = None
    for strobe in strobes:
        stop = min(strobe + HOLD_SEARCH, rows[-1]["time"])
        levels = [value_at(rows, name, strobe) for name in ("latch_p", "latch_n")]
        settled = all(min(level, vdd - level) <= HOLD_SHARE * vdd for level in levels)
        for name in ("latch_p", "latch_n"):
            moved = first_departure(rows, name, strobe, stop, HOLD_SHARE * vdd) if settled else None
            if moved is not None:
                hold = moved - strobe if hold is None else min(hold, moved - strobe)

        # Latch outputs half the supply apart
        apart = None
        for row in rows:
            if strobe < row["time"] <= strobe + DECIDE_SEARCH and abs(row["latch_a"] - row["latch_b"]) >= threshold:
                apart = row["time"]
                break
        if apart is None:
            raise MeasureError(f"the latch does not decide within {DECIDE_SEARCH * 1e9:.0f} ns of the strobe "
                               f"at {strobe * 1e9:.1f} ns")
        decide = apart - strobe if decide is None else max(decide, apart - strobe)
    if hold is None:
        raise MeasureError("no settled latch input moves after any strobe")
    return hold, decide


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--rising-for-one", choices=["latch_p", "latch_n"], required=True,
                        help="the latch input that moves to VDD when CMP is to be 1")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--latch-margin", action="store_true",
                        help="also time the latch input hold and the latch decision from the strobe")
    arguments = parser.parse_args(argv)

    try:
        vdd = supply_voltage(arguments.vdd)
        columns = COLUMNS + (MARGIN_COLUMNS if arguments.latch_margin else [])
        rows = read_table(table_path(arguments.table), columns)
        worst = resolve(rows, vdd, arguments.rising_for_one)
        margin = latch_margin(rows, vdd) if arguments.latch_margin else None
    except MeasureError as error:
        print(f"resolve: {error}", file=sys.stderr)
        return 1
    print(f"resolve_ns = {worst * 1e9:.2f}")
    if margin is not None:
        print(f"latch_hold_ns = {margin[0] * 1e9:.2f}")
        print(f"latch_decide_ns = {margin[1] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
