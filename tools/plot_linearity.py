#!/usr/bin/env python3
"""DNL and INL plot for the datasheet."""

import argparse
import sys

from codes import MeasureError, read_table
from plot_png import pyplot, save

COLUMNS = ["code", "dnl", "inl"]


def draw(rows, png, title):
    plotting = pyplot()
    codes = [row["code"] for row in rows]
    figure, (upper, lower) = plotting.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    upper.plot(codes, [row["dnl"] for row in rows], color="tab:blue", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, [row["inl"] for row in rows], color="tab:red", linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.set_xlim(0, 255)
    for axes in (upper, lower):
        axes.axhline(0, color="black", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
    upper.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, png)
    plotting.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="table of code, dnl and inl written by linearity.py --table")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    arguments = parser.parse_args(argv)

    try:
        rows = read_table(arguments.table, COLUMNS, axis="code")
    except MeasureError as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        return 1
    print(f"plot_linearity: {len(rows)} codes from {arguments.table}")
    draw(rows, arguments.png, arguments.title)
    print(f"plot_linearity: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
