"""Tests of the code measurement."""

import os
import tempfile
import unittest

from helpers import CASES, VDD, figure, run as run_main, write_run
import codes  # noqa: E402


def run(*arguments):
    return run_main(codes.main, *arguments)


LSB_UA = codes.LSB * 1e6


def centre_ua(code):
    return (code - 127.5) * LSB_UA


class IdealCode(unittest.TestCase):
    def test_transfer_function(self):
        self.assertEqual(codes.ideal_code(0.0), 127)
        self.assertEqual(codes.ideal_code(1e-12), 128)
        self.assertEqual(codes.ideal_code(codes.LSB), 128)
        self.assertEqual(codes.ideal_code(-19.453e-6), 3)
        self.assertEqual(codes.ideal_code(-9.766e-6), 65)
        self.assertEqual(codes.ideal_code(0.078e-6), 128)
        self.assertEqual(codes.ideal_code(9.766e-6), 190)
        self.assertEqual(codes.ideal_code(19.453e-6), 252)

    def test_clamps(self):
        self.assertEqual(codes.ideal_code(-25e-6), 0)
        self.assertEqual(codes.ideal_code(25e-6), 255)

    def test_lsb_is_forty_microamps_over_256(self):
        self.assertAlmostEqual(codes.LSB, 156.25e-9)


class Measure(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "codes.txt")

    def tearDown(self):
        self.folder.cleanup()

    def centres(self, outputs):
        return [(20 + centre_ua(code) / 2, 20 - centre_ua(code) / 2, output)
                for code, output in zip([3, 65, 128, 190, 252], outputs)]

    def test_exact_codes(self):
        write_run(self.path, self.centres([3, 65, 128, 190, 252]))
        status, text = run("error", self.path, "--conversions", "5", "--vdd", "1.8")
        self.assertEqual(status, 0, text)
        self.assertEqual(figure(text, "max_error_lsb"), 0)

    def test_worst_error_in_both_orders(self):
        write_run(self.path, self.centres([5, 64, 128, 190, 252]))
        status, text = run("error", self.path, "--conversions", "5", "--vdd", "1.8")
        self.assertEqual(figure(text, "max_error_lsb"), 2)
        write_run(self.path, self.centres([3, 65, 128, 189, 249]))
        status, text = run("error", self.path, "--conversions", "5", "--vdd", "1.8")
        self.assertEqual(figure(text, "max_error_lsb"), 3)

    def test_sign_of_difference(self):
        swapped = [(stim_n, stim_p, code) for stim_p, stim_n, code in self.centres([3, 65, 128, 190, 252])]
        write_run(self.path, swapped)
        status, text = run("error", self.path, "--conversions", "5", "--vdd", "1.8")
        self.assertEqual(figure(text, "max_error_lsb"), 249)

    def test_bit_order(self):
        write_run(self.path, [(20 + centre_ua(1) / 2, 20 - centre_ua(1) / 2, 128)])
        status, text = run("error", self.path, "--conversions", "1", "--vdd", "1.8")
        self.assertEqual(figure(text, "max_error_lsb"), 127)

    def test_input_taken_when_tracking_ends(self):
        write_run(self.path, self.centres([3, 65, 128, 190, 252]), late_change=(30.0, 10.0))
        status, text = run("error", self.path, "--conversions", "5", "--vdd", "1.8")
        self.assertEqual(figure(text, "max_error_lsb"), 0)

    def test_threshold_follows_supply(self):
        write_run(self.path, self.centres([3, 65, 128, 190, 252]))
        status, text = run("error", self.path, "--conversions", "5", "--vdd", "4.0")
        self.assertNotEqual(status, 0)

    def test_span(self):
        zero = [(20.0, 20.0, code) for code in [127, 128, 127, 129, 127]]
        write_run(self.path, zero)
        status, text = run("span", self.path, "--conversions", "5", "--vdd", "1.8")
        self.assertEqual(figure(text, "code_span_lsb"), 2)
        write_run(self.path, list(reversed(zero)))
        status, text = run("span", self.path, "--conversions", "5", "--vdd", "1.8")
        self.assertEqual(figure(text, "code_span_lsb"), 2)

    def test_figure_name(self):
        write_run(self.path, [(20 + centre_ua(190) / 2, 20 - centre_ua(190) / 2, 192)])
        status, text = run("error", self.path, "--conversions", "1", "--vdd", "1.8", "--figure-name", "first_error_lsb")
        self.assertEqual(figure(text, "first_error_lsb"), 2)
        self.assertNotIn("max_error_lsb", text)

    def test_wrong_count_fails(self):
        write_run(self.path, self.centres([3, 65, 128, 190, 252]))
        status, text = run("error", self.path, "--conversions", "4", "--vdd", "1.8")
        self.assertNotEqual(status, 0)
        self.assertNotIn("max_error_lsb", text)


class BadInput(unittest.TestCase):
    def check_fails(self, name):
        status, text = run("error", os.path.join(CASES, name), "--conversions", "1", "--vdd", "1.8")
        self.assertNotEqual(status, 0)
        self.assertNotIn("max_error_lsb", text)

    def test_missing_file(self):
        self.check_fails("no_such_file.txt")

    def test_empty(self):
        self.check_fails("codes_empty.txt")

    def test_missing_column(self):
        self.check_fails("codes_missing_column.txt")

    def test_garbled_value(self):
        self.check_fails("codes_garbled_value.txt")

    def test_short_line(self):
        self.check_fails("codes_short_line.txt")

    def test_no_supply(self):
        environment = os.environ.pop("SIGNOFF_VDD", None)
        try:
            status, text = run("error", os.path.join(CASES, "codes_empty.txt"), "--conversions", "1")
            self.assertNotEqual(status, 0)
        finally:
            if environment is not None:
                os.environ["SIGNOFF_VDD"] = environment


if __name__ == "__main__":
    unittest.main()
