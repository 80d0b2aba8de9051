#!/usr/bin/env python3
"""Output spectrum of a coherent sine record."""

import argparse
import math
import sys

import numpy

from codes import MeasureError, output_code, read_numbered, table_path

FULL_SCALE = 128
FLOOR_DBFS = -200.0


def read_codes(path):
    """Output codes of lines INDEX CODE, with INDEX from 0."""
    return [output_code(value, path, number) for number, value in enumerate(read_numbered(path, first=0), start=1)]


def bin_powers(codes):
    """Mean-square power of every bin from 0 to N/2, in codes squared, with the mean removed first.

    Raw codes sit about 127.5 above zero, and that DC would dwarf every spur, so the mean is taken out
    before the transform. The Nyquist bin has no mirror image and is not doubled.
    """
    samples = numpy.asarray(codes, dtype=float)
    samples -= samples.mean()
    count = len(samples)
    powers = numpy.abs(numpy.fft.rfft(samples)) ** 2 * 2 / count ** 2
    powers[0] /= 2
    powers[count // 2] /= 2
    return powers


def figures(codes, cycles):
    """SFDR and SNDR in dB, and the carrier in dBFS, from bins 1 to N/2."""
    count = len(codes)
    if count % 2:
        raise MeasureError(f"the record holds {count} codes, not an even number")
    if not 0 < cycles < count // 2:
        raise MeasureError(f"{cycles} cycles do not fit below half of {count} samples")

    powers = bin_powers(codes)
    others = numpy.delete(numpy.arange(1, count // 2 + 1), cycles - 1)
    largest = int(others[numpy.argmax(powers[others])])
    carrier = powers[cycles]
    if powers[largest] >= carrier:
        raise MeasureError(f"bin {largest} is as large as the carrier bin {cycles}: "
                           "the record is not coherent or the cycles are wrong")
    if powers[largest] <= 0:
        raise MeasureError("every bin but the carrier is empty")

    sfdr = 10 * math.log10(carrier / powers[largest])
    sndr = 10 * math.log10(carrier / powers[others].sum())
    amplitude = 10 * math.log10(carrier / (FULL_SCALE ** 2 / 2))
    return sfdr, sndr, amplitude, largest, powers


def dbfs(powers):
    """Each bin's power in dB against a full-scale sine, floored so that an empty bin stays finite."""
    floor = 10 ** (FLOOR_DBFS / 10)
    return 10 * numpy.log10(numpy.maximum(powers / (FULL_SCALE ** 2 / 2), floor))


def write_table(path, powers):
    with open(path, "w") as handle:
        handle.write("bin dbfs\n")
        for index, level in enumerate(dbfs(powers)[1:], start=1):
            handle.write(f"{index} {level:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="lines INDEX CODE with INDEX from 0, relative to SIGNOFF_DIR")
    parser.add_argument("--cycles", type=int, required=True, help="sine cycles in the record, the carrier bin")
    parser.add_argument("--table", help="write bins 1 to N/2 in dBFS for plots, relative to SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        codes = read_codes(table_path(arguments.codes))
        print(f"spectrum: {len(codes)} codes, mean {sum(codes) / len(codes):.3f}, carrier bin {arguments.cycles}")
        sfdr, sndr, amplitude, largest, powers = figures(codes, arguments.cycles)
        if arguments.table:
            write_table(table_path(arguments.table), powers)
            print(f"spectrum: wrote {arguments.table}")
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"spectrum: cannot write {arguments.table}: {error.strerror}", file=sys.stderr)
        return 1

    print(f"spectrum: largest spur in bin {largest}")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob_bits = {(sndr - 1.76) / 6.02:.3f}")
    print(f"carrier_dbfs = {amplitude:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
