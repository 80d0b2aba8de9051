#!/usr/bin/env python3
"""Model codes against transistor codes."""

import argparse
import sys

from codes import (LSB, MeasureError, conversions, output_code, read_numbers, read_table, supply_voltage,
                   table_path)

ALIGNMENT_LSB = 0.05


def read_model(path):
    """(input difference in A, code) of every line INP_A INN_A CODE."""
    return [(positive - negative, output_code(code, path, number))
            for number, (positive, negative, code) in enumerate(read_numbers(path, 3), start=1)]


def compare(transistor, model, count):
    """(input difference, transistor code, model code) of each conversion, after checking that the lists align."""
    for name, results in (("transistor run", transistor), ("model list", model)):
        if len(results) != count:
            raise MeasureError(f"the {name} holds {len(results)} conversions, expected {count}")

    pairs = []
    for index, ((difference, _, transistor_code), (model_difference, model_code)) in enumerate(
            zip(transistor, model), start=1):
        offset = (model_difference - difference) / LSB
        if abs(offset) > ALIGNMENT_LSB:
            raise MeasureError(f"conversion {index} had {difference * 1e6:+.4f} uA on transistors and "
                               f"{model_difference * 1e6:+.4f} uA in the model ({offset:+.3f} LSB): "
                               "the lists are not aligned")
        pairs.append((difference, transistor_code, model_code))
    return pairs


def write_points(path, pairs):
    with open(path, "w") as handle:
        for difference, code, _ in pairs:
            handle.write(f"{difference:.9e} {code}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transistor", help="convert bench wrdata table, relative to SIGNOFF_DIR")
    parser.add_argument("model", help="lines INP_A INN_A CODE in the same order, relative to SIGNOFF_DIR")
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--points", help="write ID_A CODE of the transistor conversions for plots")
    arguments = parser.parse_args(argv)

    try:
        transistor = conversions(read_table(table_path(arguments.transistor)), supply_voltage(arguments.vdd))
        model = read_model(table_path(arguments.model))
        pairs = compare(transistor, model, arguments.conversions)
        if arguments.points:
            write_points(table_path(arguments.points), pairs)
    except MeasureError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"agreement: cannot write {arguments.points}: {error.strerror}", file=sys.stderr)
        return 1

    # Report each conversion, then the worst difference
    for index, (difference, transistor_code, model_code) in enumerate(pairs, start=1):
        print(f"conversion {index}: I_d {difference * 1e6:+.4f} uA, transistor {transistor_code}, "
              f"model {model_code}, difference {model_code - transistor_code:+d}")
    if arguments.points:
        print(f"agreement: wrote {arguments.points}")
    print(f"max_diff_lsb = {max(abs(model - transistor) for _, transistor, model in pairs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
