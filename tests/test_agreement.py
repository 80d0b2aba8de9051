"""Tests of the model agreement script."""

import os
import tempfile
import unittest

from helpers import CASES, figure, run as run_main, write_run
import agreement  # noqa: E402

LSB_UA = 0.15625
CODES = [3, 65, 128, 190, 252]


def centres(codes=CODES, shift_lsb=0.0):
    """(I_p uA, I_n uA) at the centre of each code, about a 20 uA common mode."""
    inputs = []
    for code in codes:
        difference = (code - 127.5 + shift_lsb) * LSB_UA
        inputs.append((20 + difference / 2, 20 - difference / 2))
    return inputs


class Measure(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.transistor = os.path.join(self.folder.name, "codes.txt")
        self.model = os.path.join(self.folder.name, "model.txt")
        self.points = os.path.join(self.folder.name, "points.txt")

    def tearDown(self):
        self.folder.cleanup()

    def compare(self, transistor_codes, model_codes, model_inputs=None, count=5, options=()):
        write_run(self.transistor, [(*inputs, code) for inputs, code in zip(centres(), transistor_codes)])
        with open(self.model, "w") as handle:
            for (positive, negative), code in zip(model_inputs or centres(), model_codes):
                handle.write(f"{positive * 1e-6:.9e} {negative * 1e-6:.9e} {code}\n")
        return run_main(agreement.main, self.transistor, self.model, "--conversions", str(count), "--vdd", "1.8",
                        *options)

    def test_equal_codes(self):
        print("agreement: equal codes")
        status, text = self.compare(CODES, CODES)
        self.assertEqual(status, 0, text)
        self.assertEqual(figure(text, "max_diff_lsb"), 0)
        self.assertIn("conversion 3: I_d +0.0781 uA, transistor 128, model 128, difference +0", text)

    def test_worst_in_both_orders(self):
        print("agreement: larger difference first, then last")
        status, text = self.compare(CODES, [5, 65, 128, 190, 251])
        self.assertEqual(figure(text, "max_diff_lsb"), 2)
        status, text = self.compare(CODES, [2, 65, 128, 190, 255])
        self.assertEqual(figure(text, "max_diff_lsb"), 3)

    def test_lower_model_code_counts(self):
        print("agreement: model two codes low")
        status, text = self.compare(CODES, [3, 63, 128, 190, 252])
        self.assertEqual(figure(text, "max_diff_lsb"), 2)
        self.assertIn("transistor 65, model 63, difference -2", text)

    def test_transistor_code_is_read(self):
        print("agreement: transistor one code high")
        status, text = self.compare([3, 65, 129, 190, 252], CODES)
        self.assertEqual(figure(text, "max_diff_lsb"), 1)

    def test_alignment_tolerance(self):
        print("agreement: model inputs 0.04 and 0.06 LSB away")
        status, text = self.compare(CODES, CODES, centres(shift_lsb=0.04))
        self.assertEqual(status, 0, text)
        status, text = self.compare(CODES, CODES, centres(shift_lsb=-0.06))
        self.assertEqual(status, 1)
        self.assertNotIn("max_diff_lsb", text)

    def test_misaligned_lists(self):
        print("agreement: model list in the opposite order")
        status, text = self.compare(CODES, list(reversed(CODES)), list(reversed(centres())))
        self.assertEqual(status, 1)
        self.assertNotIn("max_diff_lsb", text)

    def test_swapped_inputs(self):
        print("agreement: model list with INP and INN exchanged")
        status, text = self.compare(CODES, CODES, [(negative, positive) for positive, negative in centres()])
        self.assertEqual(status, 1)

    def test_counts(self):
        print("agreement: four model lines, then four conversions expected")
        status, text = self.compare(CODES, CODES[:4])
        self.assertEqual(status, 1)
        status, text = self.compare(CODES, CODES, count=4)
        self.assertEqual(status, 1)
        self.assertNotIn("max_diff_lsb", text)

    def test_points(self):
        print("agreement: transistor points for the transfer plot")
        status, text = self.compare([3, 65, 129, 190, 252], CODES, options=("--points", self.points))
        self.assertEqual(status, 0, text)
        with open(self.points) as handle:
            points = [line.split() for line in handle]
        self.assertEqual([int(code) for _, code in points], [3, 65, 129, 190, 252])
        self.assertAlmostEqual(float(points[0][0]), -124.5 * LSB_UA * 1e-6, delta=1e-12)
        self.assertAlmostEqual(float(points[4][0]), 124.5 * LSB_UA * 1e-6, delta=1e-12)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.transistor = os.path.join(self.folder.name, "codes.txt")
        write_run(self.transistor, [(*inputs, code) for inputs, code in zip(centres(), CODES)])

    def tearDown(self):
        self.folder.cleanup()

    def check_fails(self, transistor, model):
        status, text = run_main(agreement.main, transistor, model, "--conversions", "5", "--vdd", "1.8")
        self.assertEqual(status, 1)
        self.assertNotIn("max_diff_lsb", text)

    def test_model_list_is_valid_otherwise(self):
        print("agreement: the case list that the garbled ones are made from")
        model = os.path.join(self.folder.name, "model.txt")
        with open(os.path.join(CASES, "agreement_garbled.txt")) as source, open(model, "w") as handle:
            handle.write(source.read().replace("12B", "128"))
        status, text = run_main(agreement.main, self.transistor, model, "--conversions", "5", "--vdd", "1.8")
        self.assertEqual(status, 0, text)

    def test_missing_model(self):
        print("agreement: no model list")
        self.check_fails(self.transistor, os.path.join(CASES, "agreement_no_such_file.txt"))

    def test_missing_transistor_table(self):
        print("agreement: no transistor table")
        model = os.path.join(self.folder.name, "model.txt")
        with open(os.path.join(CASES, "agreement_garbled.txt")) as source, open(model, "w") as handle:
            handle.write(source.read().replace("12B", "128"))
        self.check_fails(os.path.join(CASES, "agreement_no_such_table.txt"), model)

    def test_empty(self):
        print("agreement: empty model list")
        self.check_fails(self.transistor, os.path.join(CASES, "agreement_empty.txt"))

    def test_garbled(self):
        print("agreement: garbled model code")
        self.check_fails(self.transistor, os.path.join(CASES, "agreement_garbled.txt"))

    def test_fractional_code(self):
        print("agreement: model code 65.5")
        self.check_fails(self.transistor, os.path.join(CASES, "agreement_code_fraction.txt"))

    def test_missing_field(self):
        print("agreement: model line without its code")
        self.check_fails(self.transistor, os.path.join(CASES, "agreement_missing_field.txt"))

    def test_garbled_transistor_table(self):
        print("agreement: garbled transistor table")
        model = os.path.join(self.folder.name, "model.txt")
        with open(model, "w") as handle:
            handle.write("1e-5 1e-5 127\n")
        status, text = run_main(agreement.main, os.path.join(CASES, "codes_garbled_value.txt"), model,
                                "--conversions", "1", "--vdd", "1.8")
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
