"""Tests of the dac linearity script."""

import os
import unittest

from helpers import CASES, figure, run as run_main
import dac_dnl  # noqa: E402


def run(case):
    return run_main(dac_dnl.main, os.path.join(CASES, case))


class Decisions(unittest.TestCase):
    def test_ideal_code_edges(self):
        ladder = [dac_dnl.IREF / 2 ** leg for leg in range(1, 8)]
        lsb = 2 * dac_dnl.IREF / 256
        print("ideal ladder: codes around zero and at the ends")
        self.assertEqual(dac_dnl.code(0.0, ladder, ladder), 127)
        self.assertEqual(dac_dnl.code(1e-12, ladder, ladder), 128)
        self.assertEqual(dac_dnl.code(lsb * 0.999, ladder, ladder), 128)
        self.assertEqual(dac_dnl.code(lsb * 1.001, ladder, ladder), 129)
        self.assertEqual(dac_dnl.code(-127.01 * lsb, ladder, ladder), 0)
        self.assertEqual(dac_dnl.code(127.01 * lsb, ladder, ladder), 255)


class Linearity(unittest.TestCase):
    def test_ideal_weights(self):
        print("ideal binary weights")
        status, text = run("dac_ideal.txt")
        self.assertEqual(status, 0)
        self.assertLess(figure(text, "dnl_lsb"), 1e-6)
        self.assertLess(figure(text, "inl_lsb"), 1e-6)

    def test_leg_7_doubled_either_ladder(self):
        # Every code pair shares its outer edges, and a 2 LSB leg 7 puts one whole pair into one code.
        print("leg 7 doubled on the P ladder, then on the N ladder")
        for case in ("dac_p_leg7_double.txt", "dac_n_leg7_double.txt"):
            status, text = run(case)
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figure(text, "dnl_lsb"), 1.0, places=4)

    def test_msb_one_lsb_high(self):
        # Code 128 and code 127 each widen by 1 LSB, and the endpoint line moves by 2/254 LSB.
        print("leg 1 one LSB high on both ladders")
        status, text = run("dac_msb_high.txt")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figure(text, "dnl_lsb"), 1.0, places=4)
        self.assertAlmostEqual(figure(text, "inl_lsb"), 1 - 2 / 254, places=4)

    def test_swapped_legs(self):
        print("legs 6 and 7 swapped")
        status, text = run("dac_legs_swapped.txt")
        self.assertEqual(status, 0)
        self.assertGreater(figure(text, "dnl_lsb"), 0.9)


class BadInput(unittest.TestCase):
    def check_fails(self, case):
        status, text = run(case)
        self.assertNotEqual(status, 0)
        self.assertNotIn("dnl_lsb", text)
        self.assertNotIn("inl_lsb", text)

    def test_empty(self):
        print("empty table")
        self.check_fails("dac_empty.txt")

    def test_missing_leg(self):
        print("table with six legs")
        self.check_fails("dac_missing_leg.txt")

    def test_garbled_value(self):
        print("table with a garbled current")
        self.check_fails("dac_garbled.txt")

    def test_leg_numbers_out_of_order(self):
        print("table with legs 1 and 2 out of order")
        self.check_fails("dac_leg_numbers_swapped.txt")

    def test_missing_file(self):
        print("no table")
        self.check_fails("dac_no_such_table.txt")


if __name__ == "__main__":
    unittest.main()
