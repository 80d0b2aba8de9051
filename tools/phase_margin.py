#!/usr/bin/env python3
"""Phase margin from a loop-gain sweep."""

import argparse
import cmath
import math
import sys

from codes import MeasureError, read_table, table_path

COLUMNS = ["frequency", "gain_re", "gain_im"]


def unwrap(phases):
    """Phase in degrees without the jumps of 360 that atan2 leaves."""
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        result.append(phase - 360 * round(step / 360))
    return result


def phase_margin(rows):
    """Smallest margin over every unity-gain crossing, with its frequency."""
    frequencies = [row["frequency"] for row in rows]
    gains = [complex(row["gain_re"], row["gain_im"]) for row in rows]
    if any(gain == 0 for gain in gains):
        raise MeasureError("the loop gain is zero at some frequency")
    magnitudes = [abs(gain) for gain in gains]
    phases = unwrap([math.degrees(cmath.phase(gain)) for gain in gains])
    if magnitudes[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitudes[0]:.3g} at the lowest frequency, so there is no loop to judge")

    # The gain is taken with the loop's inversion in it, so negative feedback starts near 0 degrees
    offset = 360 * math.floor((phases[0] + 180) / 360)
    phases = [phase - offset for phase in phases]
    if abs(phases[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phases[0]:.0f} degrees, which is not negative feedback")

    worst = None
    for index in range(len(rows) - 1):
        first, second = math.log10(magnitudes[index]), math.log10(magnitudes[index + 1])
        if first >= 0 > second or first < 0 <= second:
            share = first / (first - second)
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            log_frequency = math.log10(frequencies[index]) + share * (
                math.log10(frequencies[index + 1]) - math.log10(frequencies[index]))
            margin = 180 + phase
            if worst is None or margin < worst[0]:
                worst = (margin, 10 ** log_frequency)
    if worst is None:
        raise MeasureError("the loop gain never crosses unity in the sweep")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of frequency, gain_re and gain_im, relative to SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        rows = read_table(table_path(arguments.table), COLUMNS, axis="frequency")
        margin, frequency = phase_margin(rows)
    except MeasureError as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        return 1
    print(f"unity-gain crossing at {frequency / 1e6:.3f} MHz")
    print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
