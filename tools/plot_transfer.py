#!/usr/bin/env python3
"""Transfer function plot for the datasheet."""

import argparse
import sys

from codes import MeasureError, output_code, read_numbers
from linearity import read_transitions
from plot_png import pyplot, save


def staircase(levels):
    """Corners of the model's staircase in uA and codes, from the transitions to codes 1 to 255."""
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    edges = [levels[0] - step, *levels, levels[-1] + step]
    return [edge * 1e6 for edge in edges], list(range(len(levels) + 1)) + [len(levels)]


def read_points(path):
    """(input difference in uA, code) of every line ID_A CODE."""
    return [(difference * 1e6, output_code(code, path, number))
            for number, (difference, code) in enumerate(read_numbers(path, 2), start=1)]


def draw(model, points, png, title):
    plotting = pyplot()
    figure, axes = plotting.subplots(figsize=(8, 5), dpi=100)
    axes.plot(*model, drawstyle="steps-post", color="tab:blue", linewidth=0.8, label="model")
    axes.plot([point[0] for point in points], [point[1] for point in points], "o", color="tab:red",
              markersize=5, fillstyle="none", label="transistors")
    axes.set_xlabel("Input difference I(INP) - I(INN) (uA)")
    axes.set_ylabel("Output code")
    axes.set_ylim(-5, 260)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, png)
    plotting.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transitions", help="the model's lines K LEVEL_A for K = 1 to 255")
    parser.add_argument("points", help="lines ID_A CODE of the transistor conversions")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the runs that made the data")
    arguments = parser.parse_args(argv)

    try:
        model = staircase(read_transitions(arguments.transitions))
        points = read_points(arguments.points)
    except MeasureError as error:
        print(f"plot_transfer: {error}", file=sys.stderr)
        return 1
    print(f"plot_transfer: model from {arguments.transitions}, {len(points)} conversions from {arguments.points}")
    draw(model, points, arguments.png, arguments.title)
    print(f"plot_transfer: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
