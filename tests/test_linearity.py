"""Tests of the converter linearity script."""

import os
import tempfile
import unittest

from helpers import CASES, figure, run as run_main
import linearity  # noqa: E402

LSB = 156.25e-9


def ideal_levels(lsb=LSB):
    return [(code - 128) * lsb for code in range(1, 256)]


def widened(widths):
    """Transitions with the given codes widened to the given width in LSB, the lowest staying at -127 LSB."""
    levels = [-127 * LSB]
    for code in range(1, 255):
        levels.append(levels[-1] + widths.get(code, 1.0) * LSB)
    return levels


class Measure(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "transitions.txt")
        self.table = os.path.join(self.folder.name, "table.txt")

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, levels, *options):
        with open(self.path, "w") as handle:
            handle.writelines(f"{code} {level:.9e}\n" for code, level in enumerate(levels, start=1))
        status, text = run_main(linearity.main, self.path, *options)
        self.assertEqual(status, 0, text)
        return text

    def table_rows(self):
        with open(self.table) as handle:
            lines = handle.read().split("\n")
        self.assertEqual(lines[0], "code dnl inl")
        return {int(fields[0]): (float(fields[1]), float(fields[2]))
                for fields in (line.split() for line in lines[1:] if line)}

    def test_ideal_transfer(self):
        print("linearity: ideal transitions")
        text = self.measure(ideal_levels())
        for name in ("dnl_lsb", "inl_lsb", "gain_error_pct", "offset_lsb"):
            self.assertAlmostEqual(figure(text, name), 0.0, places=4)
        self.assertAlmostEqual(figure(text, "lsb_na"), 156.25, places=3)

    def test_one_code_twice_as_wide(self):
        # The span grows to 255 LSB over 254 steps, so the average step is 255/254 LSB.
        print("linearity: code 100 two LSB wide")
        text = self.measure(widened({100: 2.0}), "--table", self.table)
        self.assertAlmostEqual(figure(text, "dnl_lsb"), 253 / 255, places=4)
        self.assertAlmostEqual(figure(text, "inl_lsb"), 154 / 255, places=4)
        self.assertAlmostEqual(figure(text, "lsb_na"), 156.25 * 255 / 254, places=3)
        self.assertAlmostEqual(figure(text, "gain_error_pct"), 100 / 254, places=4)

        rows = self.table_rows()
        self.assertEqual(sorted(rows), list(range(1, 255)))
        self.assertAlmostEqual(rows[100][0], 253 / 255, places=5)
        self.assertAlmostEqual(rows[99][0], -1 / 255, places=5)
        self.assertAlmostEqual(rows[101][0], -1 / 255, places=5)
        self.assertAlmostEqual(rows[100][1], -99 / 255, places=5)
        self.assertAlmostEqual(rows[101][1], 154 / 255, places=5)

    def test_worst_dnl_in_both_orders(self):
        print("linearity: wider code first in the list, then last")
        for widths, expected in (({1: 1.6, 254: 1.3}, 1.6), ({1: 1.3, 254: 1.6}, 1.6)):
            text = self.measure(widened(widths))
            step = 254.9 / 254
            self.assertAlmostEqual(figure(text, "dnl_lsb"), expected / step - 1, places=4)

    def test_worst_inl_in_both_orders(self):
        print("linearity: larger INL bump early, then late")
        for bumps in ({20: 0.4, 230: -0.7}, {20: -0.7, 230: 0.4}):
            levels = ideal_levels()
            for code, shift in bumps.items():
                levels[code - 1] += shift * LSB
            text = self.measure(levels)
            self.assertAlmostEqual(figure(text, "inl_lsb"), 0.7, places=4)
            self.assertAlmostEqual(figure(text, "dnl_lsb"), 0.7, places=4)

    def test_bowed_transfer_keeps_its_sign(self):
        # A parabola through both end transitions peaks at transition 128, half way along.
        print("linearity: transfer bowed by +0.75 and -0.75 LSB")
        for bow in (0.75, -0.75):
            levels = [level + 4 * bow * LSB * (index / 254) * (1 - index / 254)
                      for index, level in enumerate(ideal_levels())]
            text = self.measure(levels, "--table", self.table)
            self.assertAlmostEqual(figure(text, "inl_lsb"), 0.75, places=4)
            self.assertLess(figure(text, "dnl_lsb"), 0.02)
            self.assertAlmostEqual(self.table_rows()[128][1], bow, places=4)

    def test_non_monotonic_pair_is_reported(self):
        print("linearity: transitions 50 and 51 exchanged")
        levels = ideal_levels()
        levels[49], levels[50] = levels[50], levels[49]
        text = self.measure(levels, "--table", self.table)
        self.assertAlmostEqual(figure(text, "dnl_lsb"), 2.0, places=4)
        self.assertIn("non-monotonic, code 50 ", text)
        rows = self.table_rows()
        self.assertAlmostEqual(rows[49][0], 1.0, places=4)
        self.assertAlmostEqual(rows[50][0], -2.0, places=4)
        self.assertAlmostEqual(rows[51][0], 1.0, places=4)

    def test_offset_sign(self):
        print("linearity: every transition half an LSB high, then low")
        for shift in (0.5, -0.5):
            text = self.measure([level + shift * LSB for level in ideal_levels()])
            self.assertAlmostEqual(figure(text, "offset_lsb"), shift, places=4)
            self.assertAlmostEqual(figure(text, "gain_error_pct"), 0.0, places=4)

    def test_gain_error(self):
        # Two per cent more gain about zero moves the first transition by 0.02 * 127 LSB away from zero.
        print("linearity: gain two per cent high")
        text = self.measure(ideal_levels(LSB * 1.02))
        self.assertAlmostEqual(figure(text, "gain_error_pct"), 2.0, places=4)
        self.assertAlmostEqual(figure(text, "lsb_na"), 159.375, places=3)
        self.assertAlmostEqual(figure(text, "offset_lsb"), -2.54, places=4)

    def test_reference_current(self):
        print("linearity: ideal transitions at IREF = 10 uA")
        text = self.measure(ideal_levels(LSB / 2), "--iref", "10e-6")
        self.assertAlmostEqual(figure(text, "gain_error_pct"), 0.0, places=4)
        self.assertAlmostEqual(figure(text, "lsb_na"), 78.125, places=3)
        text = self.measure(ideal_levels(LSB / 2))
        self.assertAlmostEqual(figure(text, "gain_error_pct"), -50.0, places=4)

    def test_path_in_signoff_dir(self):
        print("linearity: relative paths taken in SIGNOFF_DIR")
        with open(self.path, "w") as handle:
            handle.writelines(f"{code} {level:.9e}\n" for code, level in enumerate(ideal_levels(), start=1))
        saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = self.folder.name
        try:
            status, text = run_main(linearity.main, "transitions.txt", "--table", "table.txt")
        finally:
            if saved is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = saved
        self.assertEqual(status, 0, text)
        self.assertEqual(len(self.table_rows()), 254)


class BadInput(unittest.TestCase):
    def check_fails(self, name):
        status, text = run_main(linearity.main, os.path.join(CASES, name))
        self.assertEqual(status, 1)
        self.assertNotIn("dnl_lsb", text)

    def test_missing_file(self):
        print("linearity: no file")
        self.check_fails("linearity_no_such_file.txt")

    def test_empty(self):
        print("linearity: empty file")
        self.check_fails("linearity_empty.txt")

    def test_short(self):
        print("linearity: 254 transitions")
        self.check_fails("linearity_short.txt")

    def test_garbled(self):
        print("linearity: garbled level")
        self.check_fails("linearity_garbled.txt")

    def test_index_order(self):
        print("linearity: transitions 10 and 11 out of order")
        self.check_fails("linearity_index_order.txt")

    def test_extra_field(self):
        print("linearity: line with three fields")
        self.check_fails("linearity_extra_field.txt")

    def test_reversed_span(self):
        print("linearity: last transition below the first")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "transitions.txt")
            with open(path, "w") as handle:
                handle.writelines(f"{code} {-level:.9e}\n" for code, level in enumerate(ideal_levels(), start=1))
            status, text = run_main(linearity.main, path)
        self.assertEqual(status, 1)
        self.assertNotIn("dnl_lsb", text)


if __name__ == "__main__":
    unittest.main()
