"""Tests of the spectrum script."""

import math
import os
import tempfile
import unittest

from helpers import CASES, figure, run as run_main
import spectrum  # noqa: E402

SAMPLES = 4096
CYCLES = 983


def record(amplitude, spurs=(), mean=127.5, alternating=0.0):
    """Rounded codes of a coherent sine plus spurs given as (bin, amplitude in codes)."""
    codes = []
    for index in range(SAMPLES):
        value = mean + amplitude * math.sin(2 * math.pi * CYCLES * index / SAMPLES + 0.3)
        for spur, level in spurs:
            value += level * math.sin(2 * math.pi * spur * index / SAMPLES + 1.1)
        value += alternating * (-1) ** index
        codes.append(math.floor(value + 0.5))
    assert 0 <= min(codes) and max(codes) <= 255
    return codes


def below(amplitude, decibels):
    return amplitude * 10 ** (-decibels / 20)


class Measure(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "codes.txt")
        self.table = os.path.join(self.folder.name, "table.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, codes):
        with open(self.path, "w") as handle:
            handle.writelines(f"{index} {code}\n" for index, code in enumerate(codes))

    def measure(self, codes, *options, cycles=CYCLES):
        self.write(codes)
        status, text = run_main(spectrum.main, self.path, "--cycles", str(cycles), *options)
        self.assertEqual(status, 0, text)
        return text

    def test_eight_bit_sine(self):
        # An ideal 8-bit quantizer gives 6.02 * 8 + 1.76 dB at full scale, 0.07 dB less at 127 codes.
        print("spectrum: 127-code sine, rounded to whole codes")
        text = self.measure(record(127))
        self.assertAlmostEqual(figure(text, "sndr_db"), 49.85, delta=0.3)
        self.assertAlmostEqual(figure(text, "enob_bits"), 7.99, delta=0.05)
        self.assertAlmostEqual(figure(text, "carrier_dbfs"), 20 * math.log10(127 / 128), delta=0.02)
        self.assertGreater(figure(text, "sfdr_db"), 60)

    def test_carrier_level(self):
        print("spectrum: 64-code sine at -6.02 dBFS")
        text = self.measure(record(64))
        self.assertAlmostEqual(figure(text, "carrier_dbfs"), -6.02, delta=0.05)

    def test_spur_sets_sfdr(self):
        print("spectrum: spurs 30 and 40 dB below the carrier")
        for decibels in (30, 40):
            text = self.measure(record(100, [(1500, below(100, decibels))]))
            self.assertAlmostEqual(figure(text, "sfdr_db"), decibels, delta=0.1)
            self.assertIn("largest spur in bin 1500", text)

    def test_two_spurs_add_in_sndr(self):
        print("spectrum: two spurs 30 dB down halve the SNDR")
        text = self.measure(record(100, [(300, below(100, 30)), (1500, below(100, 30))]))
        self.assertAlmostEqual(figure(text, "sfdr_db"), 30, delta=0.1)
        self.assertAlmostEqual(figure(text, "sndr_db"), 30 - 10 * math.log10(2), delta=0.1)

    def test_worst_spur_in_both_orders(self):
        print("spectrum: larger spur in the low bin, then in the high bin")
        for spurs, bin_number in (([(300, below(100, 30)), (1500, below(100, 36))], 300),
                                  ([(300, below(100, 36)), (1500, below(100, 30))], 1500)):
            text = self.measure(record(100, spurs))
            self.assertAlmostEqual(figure(text, "sfdr_db"), 30, delta=0.1)
            self.assertIn(f"largest spur in bin {bin_number}", text)

    def test_nyquist_bin_is_searched(self):
        # A tone at half the sample rate has its whole amplitude as rms, 3 dB more than a sine.
        print("spectrum: spur in the Nyquist bin")
        text = self.measure(record(100, alternating=1.0))
        self.assertAlmostEqual(figure(text, "sfdr_db"), 40 - 10 * math.log10(2), delta=0.1)
        self.assertIn(f"largest spur in bin {SAMPLES // 2}", text)

    def test_dc_offset_leaves_sfdr(self):
        # Raw codes sit 127.5 above zero, which would be larger than the carrier if the DC stayed.
        print("spectrum: the same record about 127.5 and 27.5 codes")
        spurs = [(1500, below(25, 30))]
        centred = self.measure(record(25, spurs, mean=127.5))
        lowered = self.measure(record(25, spurs, mean=27.5))
        self.assertAlmostEqual(figure(centred, "sfdr_db"), figure(lowered, "sfdr_db"), places=6)
        self.assertAlmostEqual(figure(centred, "sfdr_db"), 30, delta=0.3)

    def test_table(self):
        print("spectrum: plot table")
        self.measure(record(64, [(1500, below(64, 30))]), "--table", self.table)
        with open(self.table) as handle:
            lines = handle.read().split("\n")
        self.assertEqual(lines[0], "bin dbfs")
        levels = {int(fields[0]): float(fields[1]) for fields in (line.split() for line in lines[1:] if line)}
        self.assertEqual(sorted(levels), list(range(1, SAMPLES // 2 + 1)))
        self.assertAlmostEqual(levels[CYCLES], -6.02, delta=0.05)
        self.assertAlmostEqual(levels[1500], -36.02, delta=0.1)


class Coherence(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "codes.txt")

    def tearDown(self):
        self.folder.cleanup()

    def check_fails(self, codes, cycles=CYCLES):
        with open(self.path, "w") as handle:
            handle.writelines(f"{index} {code}\n" for index, code in enumerate(codes))
        status, text = run_main(spectrum.main, self.path, "--cycles", str(cycles))
        self.assertEqual(status, 1)
        self.assertNotIn("sfdr_db", text)

    def test_spur_above_carrier(self):
        print("spectrum: spur larger than the carrier")
        self.check_fails(record(10, [(1500, 100)]))

    def test_wrong_cycles(self):
        print("spectrum: carrier named one bin off")
        self.check_fails(record(100), cycles=CYCLES - 1)

    def test_carrier_beyond_half(self):
        print("spectrum: carrier bin above N/2")
        self.check_fails(record(100), cycles=SAMPLES - CYCLES)

    def test_odd_length(self):
        print("spectrum: odd record length")
        self.check_fails(record(100)[:-1])


class BadInput(unittest.TestCase):
    def check_fails(self, name, cycles=3):
        status, text = run_main(spectrum.main, os.path.join(CASES, name), "--cycles", str(cycles))
        self.assertEqual(status, 1)
        self.assertNotIn("sfdr_db", text)

    def test_short_record_passes_at_its_own_cycles(self):
        print("spectrum: 16-code record at 3 cycles")
        status, text = run_main(spectrum.main, os.path.join(CASES, "spectrum_short.txt"), "--cycles", "3")
        self.assertEqual(status, 0, text)

    def test_missing_file(self):
        print("spectrum: no file")
        self.check_fails("spectrum_no_such_file.txt")

    def test_empty(self):
        print("spectrum: empty file")
        self.check_fails("spectrum_empty.txt")

    def test_short(self):
        print("spectrum: 16 codes for 983 cycles")
        self.check_fails("spectrum_short.txt", cycles=CYCLES)

    def test_garbled(self):
        print("spectrum: garbled code")
        self.check_fails("spectrum_garbled.txt")

    def test_index_order(self):
        print("spectrum: indices 3 and 4 out of order")
        self.check_fails("spectrum_index_order.txt")

    def test_code_out_of_range(self):
        print("spectrum: code 256")
        self.check_fails("spectrum_code_range.txt")

    def test_fractional_code(self):
        print("spectrum: code 201.5")
        self.check_fails("spectrum_code_fraction.txt")


if __name__ == "__main__":
    unittest.main()
