"""Tests of the phase-margin measurement."""

import math
import os
import tempfile
import unittest

from helpers import CASES, figure, run as run_main
import phase_margin  # noqa: E402


def run(*arguments):
    return run_main(phase_margin.main, *arguments)


def two_pole(gain, first, second, sign=1.0, zero=None):
    """Loop gain gain / ((1 + s/first)(1 + s/second)), with an optional right-half-plane zero."""
    def loop(frequency):
        s = 2j * math.pi * frequency
        value = gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
        if zero:
            value *= 1 - s / (2 * math.pi * zero)
        return sign * value
    return loop


def expected_margin(loop, low=1.0, high=1e11):
    """Margin found by bisection on the magnitude, for comparison."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(math.atan2(loop(low).imag, loop(low).real))
    return 180 + phase


def write_sweep(path, loop, points=40, start=1e2, stop=1e10):
    decades = math.log10(stop / start)
    lines = ["frequency gain_re gain_im"]
    for index in range(int(decades * points) + 1):
        frequency = start * 10 ** (index / points)
        value = loop(frequency)
        lines.append(f"{frequency:.9g} {value.real:.9g} {value.imag:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


class PhaseMargin(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "loop.txt")

    def tearDown(self):
        self.folder.cleanup()

    def test_second_pole_at_crossing_gives_about_52_degrees(self):
        loop = two_pole(1000, 1e3, 1e6)
        write_sweep(self.path, loop)
        status, text = run(self.path)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "phase_margin_deg"), expected_margin(loop), delta=0.5)
        self.assertAlmostEqual(figure(text, "phase_margin_deg"), 51.8, delta=1.0)

    def test_far_second_pole_gives_nearly_90_degrees(self):
        write_sweep(self.path, two_pole(1000, 1e3, 1e9))
        status, text = run(self.path)
        self.assertAlmostEqual(figure(text, "phase_margin_deg"), 89.4, delta=1.0)

    def test_right_half_plane_zero_lowers_the_margin(self):
        loop = two_pole(1000, 1e3, 1e8, zero=2e6)
        write_sweep(self.path, loop)
        status, text = run(self.path)
        self.assertAlmostEqual(figure(text, "phase_margin_deg"), expected_margin(loop), delta=1.0)
        self.assertLess(figure(text, "phase_margin_deg"), 70)

    def write_points(self, points):
        """Write (frequency, magnitude, phase in degrees) points as a sweep."""
        lines = ["frequency gain_re gain_im"]
        for frequency, magnitude, phase in points:
            value = magnitude * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
            lines.append(f"{frequency:.9g} {value.real:.9g} {value.imag:.9g}")
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_worst_of_two_crossings_in_both_orders(self):
        # Unity is crossed twice downward and once upward; the margins are 80 and 20 degrees
        good_first = [(1e3, 10, -10), (1e4, 2, -100), (1e5, 0.5, -100), (1e6, 2, -160), (1e7, 0.5, -160)]
        self.write_points(good_first)
        status, text = run(self.path)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "phase_margin_deg"), 20, delta=0.5)
        poor_first = [(1e3, 10, -10), (1e4, 2, -160), (1e5, 0.5, -160), (1e6, 2, -100), (1e7, 0.5, -100)]
        self.write_points(poor_first)
        status, text = run(self.path)
        self.assertAlmostEqual(figure(text, "phase_margin_deg"), 20, delta=0.5)

    def test_descending_sweep_is_refused(self):
        write_sweep(self.path, two_pole(1000, 1e3, 1e6))
        with open(self.path) as handle:
            lines = handle.read().splitlines()
        with open(self.path, "w") as handle:
            handle.write("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
        status, text = run(self.path)
        self.assertNotEqual(status, 0)

    def test_inverted_sign_is_refused(self):
        write_sweep(self.path, two_pole(1000, 1e3, 1e6, sign=-1.0))
        status, text = run(self.path)
        self.assertNotEqual(status, 0)
        self.assertNotIn("phase_margin_deg", text)

    def test_no_crossing_is_refused(self):
        write_sweep(self.path, two_pole(1000, 1e3, 1e6), stop=1e4)
        status, text = run(self.path)
        self.assertNotEqual(status, 0)

    def test_gain_below_unity_is_refused(self):
        write_sweep(self.path, two_pole(0.5, 1e3, 1e6))
        status, text = run(self.path)
        self.assertNotEqual(status, 0)

    def test_missing_and_garbled_input(self):
        self.assertNotEqual(run(os.path.join(CASES, "no_such_file.txt"))[0], 0)
        self.assertNotEqual(run(os.path.join(CASES, "codes_garbled_value.txt"))[0], 0)


if __name__ == "__main__":
    unittest.main()
