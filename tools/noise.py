#!/usr/bin/env python3
"""Comparator noise estimate from .noise runs."""

import argparse
import math
import sys

from codes import MeasureError, read_table, table_path

LEARN_COLUMNS = ["gate_noise_v", "memory_gm_s"]
TRACK_COLUMNS = ["gate_noise_v", "memory_gm_s"]
COMPARE_COLUMNS = ["frequency", "input_noise"]


def window_weight(frequency, integration):
    """Power weight of an integrate-and-dump over the given time, sinc squared."""
    x = math.pi * frequency * integration
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def compare_noise(rows, integration):
    """RMS input-referred noise of the compare phase, in A, by the trapezoid rule over the sweep.

    input_noise is the input-referred spectral density in A per root hertz.
    """
    total = 0.0
    for low, high in zip(rows, rows[1:]):
        first = low["input_noise"] ** 2 * window_weight(low["frequency"], integration)
        second = high["input_noise"] ** 2 * window_weight(high["frequency"], integration)
        total += (first + second) / 2 * (high["frequency"] - low["frequency"])
    return math.sqrt(total)


def learn_noise(row):
    """Noise held by the two memories, referred to the input difference, in A.

    Each memory holds gm times its gate noise. The exchange puts each memory on the other node, so the
    difference reaches the stages twice while the two independent errors add in power: sigma / sqrt(2).
    """
    if row["gate_noise_v"] < 0 or row["memory_gm_s"] <= 0:
        raise MeasureError("the learning-state noise or transconductance is not positive")
    return row["gate_noise_v"] * row["memory_gm_s"] / math.sqrt(2)


def track_hold_noise(row):
    """Noise that one track-and-hold memory samples and holds, in A at its output.

    Each input has its own track-and-hold and their errors are independent, so the pair adds sqrt(2) of this
    to the input difference.
    """
    if row["gate_noise_v"] < 0 or row["memory_gm_s"] <= 0:
        raise MeasureError("the track-mode noise or transconductance is not positive")
    return row["gate_noise_v"] * row["memory_gm_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("learn", help="table of gate_noise_v and memory_gm_s, relative to SIGNOFF_DIR")
    parser.add_argument("compare", help="table of frequency and input_noise, relative to SIGNOFF_DIR")
    parser.add_argument("--integration", type=float, default=100e-9, help="compare phase in seconds")
    parser.add_argument("--track-hold", help="table of one track-and-hold's gate_noise_v and memory_gm_s in track;"
                        " adds the converter's input-referred estimate")
    arguments = parser.parse_args(argv)

    try:
        learn_rows = read_table(table_path(arguments.learn), LEARN_COLUMNS, axis=None)
        if len(learn_rows) != 1:
            raise MeasureError(f"{arguments.learn} must hold one row, not {len(learn_rows)}")
        held = learn_noise(learn_rows[0])
        compared = compare_noise(read_table(table_path(arguments.compare), COMPARE_COLUMNS, axis="frequency"),
                                 arguments.integration)
        sampled = None
        if arguments.track_hold:
            track_rows = read_table(table_path(arguments.track_hold), TRACK_COLUMNS, axis=None)
            if len(track_rows) != 1:
                raise MeasureError(f"{arguments.track_hold} must hold one row, not {len(track_rows)}")
            sampled = track_hold_noise(track_rows[0])
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"learn_noise_na = {held * 1e9:.3f}")
    print(f"compare_noise_na = {compared * 1e9:.3f}")
    print(f"noise_na = {math.hypot(held, compared) * 1e9:.3f}")
    if sampled is not None:
        converter = math.sqrt(2 * sampled ** 2 + held ** 2 + compared ** 2)
        print(f"track_hold_noise_na = {sampled * 1e9:.3f}")
        print(f"converter_noise_na = {converter * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
