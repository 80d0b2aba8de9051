#!/usr/bin/env python3
"""Output spectrum plot for the datasheet."""

import argparse
import sys

from codes import MeasureError, read_table
from plot_png import pyplot, save

COLUMNS = ["bin", "dbfs"]
RATE = 500e3


def frequencies(bins, rate=RATE):
    """Frequency of each bin in kHz, with the last bin at half the sample rate."""
    return [index * rate / (2 * bins[-1]) / 1e3 for index in bins]


def draw(rows, png, title, rate):
    plotting = pyplot()
    bins = [int(row["bin"]) for row in rows]
    figure, axes = plotting.subplots(figsize=(8, 5), dpi=100)
    axes.plot(frequencies(bins, rate), [row["dbfs"] for row in rows], color="tab:blue", linewidth=0.6)
    axes.set_xlim(0, rate / 2e3)
    axes.set_ylim(max(-140, min(row["dbfs"] for row in rows) - 5), 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Amplitude (dBFS)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, png)
    plotting.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="table of bin and dbfs written by spectrum.py --table")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    parser.add_argument("--rate", type=float, default=RATE, help="sample rate in Hz")
    arguments = parser.parse_args(argv)

    try:
        rows = read_table(arguments.table, COLUMNS, axis="bin")
    except MeasureError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    print(f"plot_spectrum: {len(rows)} bins from {arguments.table}")
    draw(rows, arguments.png, arguments.title, arguments.rate)
    print(f"plot_spectrum: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
