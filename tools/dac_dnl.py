#!/usr/bin/env python3
"""DAC linearity from leg currents."""

import argparse
import math
import os
import sys

from codes import IREF, MeasureError, read_fields

BITS = 8
LEGS = 7
CODES = 2 ** BITS
COLUMNS = ["leg", "leg_p", "leg_n"]


def read_legs(path):
    """Leg currents of both ladders, in amperes, from the table that dac_dnl writes."""
    lines = read_fields(path)

    header = [name.lower() for name in lines[0]]
    if header != COLUMNS:
        raise MeasureError(f"{path} has the columns {' '.join(header)}, not {' '.join(COLUMNS)}")

    rows = lines[1:]
    if len(rows) != LEGS:
        raise MeasureError(f"{path} has {len(rows)} legs, not {LEGS}")

    ladder_p, ladder_n = [], []
    for number, fields in enumerate(rows, start=1):
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path} leg line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            leg, current_p, current_n = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path} leg line {number} is not numeric")
        if leg != number:
            raise MeasureError(f"{path} leg line {number} names leg {leg:g}")
        for current in (current_p, current_n):
            if not math.isfinite(current) or current <= 0:
                raise MeasureError(f"{path} leg {number} carries {current:g} A")
        ladder_p.append(current_p)
        ladder_n.append(current_n)
    return ladder_p, ladder_n


def code(difference, ladder_p, ladder_n):
    """Output code for a differential input I(INP) - I(INN) under the converter's decision rule.

    Only the difference ACCP - ACCN matters, so it is carried as one number.
    """
    decision = difference > 0
    result = int(decision)
    for leg in range(LEGS):
        if decision:
            difference -= ladder_n[leg]
        else:
            difference += ladder_p[leg]
        decision = difference > 0
        result = result << 1 | int(decision)
    return result


def transitions(ladder_p, ladder_n, iref=IREF, resolution=1e-15):
    """Input at which the code first reaches 1 to 255, found by bisection."""
    low_limit, high_limit = -2 * iref, 2 * iref
    if code(low_limit, ladder_p, ladder_n) != 0 or code(high_limit, ladder_p, ladder_n) != CODES - 1:
        raise MeasureError("the leg currents do not span the codes 0 to 255 within twice IREF")

    levels = []
    for target in range(1, CODES):
        low, high = low_limit, high_limit
        while high - low > resolution:
            middle = (low + high) / 2
            if code(middle, ladder_p, ladder_n) >= target:
                high = middle
            else:
                low = middle
        levels.append(high)
    return levels


def linearity(levels, iref=IREF):
    """Worst DNL and INL in LSB, and the codes where they occur."""
    lsb = 2 * iref / CODES
    widths = [later - earlier for earlier, later in zip(levels, levels[1:])]
    dnl = [width / lsb - 1 for width in widths]

    slope = (levels[-1] - levels[0]) / (len(levels) - 1)
    inl = [(level - (levels[0] + slope * index)) / lsb for index, level in enumerate(levels)]

    worst_dnl = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
    worst_inl = max(range(len(inl)), key=lambda index: abs(inl[index]))
    return abs(dnl[worst_dnl]), worst_dnl + 1, abs(inl[worst_inl]), worst_inl + 1


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="leg table written by the dac_dnl bench")
    parser.add_argument("--iref", type=float, default=IREF, help="reference current in A")
    options = parser.parse_args(arguments)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.table)
    try:
        ladder_p, ladder_n = read_legs(path)
        print(f"dac_dnl: legs P {' '.join(f'{current * 1e9:.2f}' for current in ladder_p)} nA")
        print(f"dac_dnl: legs N {' '.join(f'{current * 1e9:.2f}' for current in ladder_n)} nA")
        levels = transitions(ladder_p, ladder_n, options.iref)
        dnl, dnl_code, inl, inl_code = linearity(levels, options.iref)
    except MeasureError as error:
        print(f"dac_dnl: {error}", file=sys.stderr)
        return 1

    print(f"dac_dnl: worst DNL at code {dnl_code}, worst INL at the transition to code {inl_code}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
