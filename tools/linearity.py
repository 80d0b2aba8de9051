#!/usr/bin/env python3
"""Converter linearity from code transitions."""

import argparse
import sys

from codes import IREF, MeasureError, read_numbered, table_path

CODES = 256
TRANSITIONS = CODES - 1


def read_transitions(path):
    """Input difference in A at which the code goes from K-1 to K, for K = 1 to 255."""
    levels = read_numbered(path, first=1)
    if len(levels) != TRANSITIONS:
        raise MeasureError(f"{path} holds {len(levels)} transitions, not {TRANSITIONS}")
    return levels


def linearity(levels, iref=IREF):
    """DNL of codes 1 to 254 and INL of transitions 1 to 255 in LSB, and the average step in A.

    The LSB is the average step between the first and last transitions, and INL is taken against the line
    through them. Transitions out of order are kept as they are, so they give DNL below -1.
    """
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise MeasureError("the last transition does not lie above the first")
    dnl = [(later - earlier) / step - 1 for earlier, later in zip(levels, levels[1:])]
    inl = [(level - levels[0]) / step - index for index, level in enumerate(levels)]
    return dnl, inl, step


def worst(values):
    """Index of the value of largest magnitude."""
    return max(range(len(values)), key=lambda index: abs(values[index]))


def write_table(path, dnl, inl):
    with open(path, "w") as handle:
        handle.write("code dnl inl\n")
        for code, (differential, integral) in enumerate(zip(dnl, inl), start=1):
            handle.write(f"{code} {differential:.6f} {integral:.6f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transitions", help="lines K LEVEL_A for K = 1 to 255, relative to SIGNOFF_DIR")
    parser.add_argument("--iref", type=float, default=IREF, help="reference current in A, for the ideal LSB")
    parser.add_argument("--table", help="write code, DNL and INL for plots, relative to SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        levels = read_transitions(table_path(arguments.transitions))
        dnl, inl, step = linearity(levels, arguments.iref)
        if arguments.table:
            write_table(table_path(arguments.table), dnl, inl)
    except MeasureError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"linearity: cannot write {arguments.table}: {error.strerror}", file=sys.stderr)
        return 1

    # Gain and offset against the ideal transfer function
    ideal = 2 * arguments.iref / CODES
    gain_error = (step / ideal - 1) * 100
    offset = (levels[0] - (1 - 128) * ideal) / ideal

    # Report the worst codes and any that are out of order
    print(f"linearity: {len(levels)} transitions from {levels[0] * 1e6:+.4f} to {levels[-1] * 1e6:+.4f} uA")
    reversed_codes = [code for code, value in enumerate(dnl, start=1) if value < -1]
    if reversed_codes:
        print(f"linearity: non-monotonic, code {', '.join(map(str, reversed_codes))} with DNL below -1")
    dnl_code, inl_code = worst(dnl), worst(inl)
    print(f"linearity: worst DNL {dnl[dnl_code]:+.4f} LSB at code {dnl_code + 1}, "
          f"worst INL {inl[inl_code]:+.4f} LSB at the transition to code {inl_code + 1}")
    if arguments.table:
        print(f"linearity: wrote {arguments.table}")
    print(f"dnl_lsb = {abs(dnl[dnl_code]):.4f}")
    print(f"inl_lsb = {abs(inl[inl_code]):.4f}")
    print(f"lsb_na = {step * 1e9:.4f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
