"""Tests of the data that the datasheet plots draw."""

import os
import tempfile
import unittest

from helpers import CASES, run as run_main
import plot_linearity  # noqa: E402
import plot_spectrum  # noqa: E402
import plot_transfer  # noqa: E402

LSB = 156.25e-9


class Spectrum(unittest.TestCase):
    def test_frequency_axis(self):
        print("plot_spectrum: bins 1 to 2048 of a 4096-sample record at 500 kS/s")
        frequencies = plot_spectrum.frequencies(list(range(1, 2049)))
        self.assertAlmostEqual(frequencies[982], 983 / 4096 * 500, places=6)
        self.assertAlmostEqual(frequencies[-1], 250.0, places=6)

    def test_bad_table_fails(self):
        print("plot_spectrum: a spectrum record is no plot table")
        status, _ = run_main(plot_spectrum.main, os.path.join(CASES, "spectrum_short.txt"), "out.png",
                             "--title", "test")
        self.assertEqual(status, 1)


class Linearity(unittest.TestCase):
    def test_bad_table_fails(self):
        print("plot_linearity: a transition list is no plot table")
        status, _ = run_main(plot_linearity.main, os.path.join(CASES, "linearity_short.txt"), "out.png",
                             "--title", "test")
        self.assertEqual(status, 1)


class Transfer(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.points = os.path.join(self.folder.name, "points.txt")

    def tearDown(self):
        self.folder.cleanup()

    def test_staircase(self):
        print("plot_transfer: ideal staircase")
        levels = [(code - 128) * LSB for code in range(1, 256)]
        currents, codes = plot_transfer.staircase(levels)
        self.assertEqual(len(currents), 257)
        self.assertEqual(len(codes), 257)
        self.assertEqual((codes[0], codes[1], codes[128], codes[-1]), (0, 1, 128, 255))
        self.assertAlmostEqual(currents[0], -128 * LSB * 1e6, places=9)
        self.assertAlmostEqual(currents[1], -127 * LSB * 1e6, places=9)
        self.assertAlmostEqual(currents[128], 0.0, places=9)
        self.assertAlmostEqual(currents[-1], 128 * LSB * 1e6, places=9)

    def test_points(self):
        print("plot_transfer: transistor points")
        with open(self.points, "w") as handle:
            handle.write("-1.9453125e-05 3\n1.5e-06 137\n")
        points = plot_transfer.read_points(self.points)
        self.assertAlmostEqual(points[0][0], -19.453125, places=6)
        self.assertEqual([code for _, code in points], [3, 137])

    def test_bad_points_fail(self):
        print("plot_transfer: points with code 300, then with three fields")
        transitions = os.path.join(self.folder.name, "transitions.txt")
        with open(transitions, "w") as handle:
            handle.writelines(f"{code} {(code - 128) * LSB:.6e}\n" for code in range(1, 256))
        for text in ("1e-6 300\n", "1e-6 1e-6 12\n"):
            with open(self.points, "w") as handle:
                handle.write(text)
            with self.assertRaises(plot_transfer.MeasureError):
                plot_transfer.read_points(self.points)
            status, _ = run_main(plot_transfer.main, transitions, self.points, "out.png", "--title", "test")
            self.assertEqual(status, 1)

    def test_bad_transitions_fail(self):
        print("plot_transfer: 254 model transitions")
        with open(self.points, "w") as handle:
            handle.write("1e-6 135\n")
        status, _ = run_main(plot_transfer.main, os.path.join(CASES, "linearity_short.txt"), self.points, "out.png",
                             "--title", "test")
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
