"""Tests of the resolve-time measurement."""

import math
import os
import tempfile
import unittest

from helpers import CASES, figure, run as run_main
import resolve  # noqa: E402


def run(*arguments):
    return run_main(resolve.main, *arguments)


VDD = 1.8
START = 0.9


def write_run(path, windows, step=0.2e-9, wrong_bit=None):
    """Write a table like the comparator bench's.

    Each window is (expected bit, timed, tau of latch_p, tau of latch_n), or None for a window that is
    not checked and whose strobe gives the wrong bit. A window is 200 ns long with the
    compare phase in its second half. latch_p moves to VDD for a one, latch_n to 0, each as
    START + (rail - START) * (1 - exp(-t / tau)). The strobe at the window's end sets cmp to the
    expected bit, or to its opposite in the window numbered wrong_bit.
    """
    names = ["time", "v(compare)", "v(latch_p)", "v(latch_n)", "v(cmp)", "v(checked)", "v(expect)", "v(timed)"]
    lines = [" ".join(names)]
    length = len(windows) * 200e-9
    for index in range(int((length + 30e-9) / step)):
        time = index * step
        number = min(int(time / 200e-9), len(windows) - 1)
        offset = time - number * 200e-9
        checked = windows[number] is not None
        expected, timed, tau_p, tau_n = windows[number] or (False, False, 5e-9, 5e-9)
        compare = VDD if 100e-9 <= offset < 200e-9 and time < length else 0.0
        latch_p = latch_n = START
        if compare:
            elapsed = offset - 100e-9
            rail_p, rail_n = (VDD, 0.0) if expected else (0.0, VDD)
            latch_p = START + (rail_p - START) * (1 - math.exp(-elapsed / tau_p))
            latch_n = START + (rail_n - START) * (1 - math.exp(-elapsed / tau_n))

        # The strobe 1 ns after each window's end shows that window's bit
        decided = min(int((time - 1e-9) / 200e-9) - 1, len(windows) - 1)
        cmp = 0.0
        if decided >= 0:
            window = windows[decided] or (True,)
            bit = window[0] != (decided == wrong_bit)
            cmp = VDD if bit else 0.0
        values = [time, compare, latch_p, latch_n, cmp, VDD if checked else 0.0, VDD if expected else 0.0,
                  VDD if timed else 0.0]
        lines.append(" ".join(f"{value:.9g}" for value in values))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Resolve(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "resolve.txt")

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, windows, **options):
        write_run(self.path, windows, **options)
        return run(self.path, "--rising-for-one", "latch_p", "--vdd", str(VDD))

    def test_known_time(self):
        status, text = self.measure([(False, False, 5e-9, 5e-9), (True, True, 10e-9, 10e-9)])
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "resolve_ns"), 10 * math.log(10), delta=0.3)

    def test_worst_of_polarities_in_both_orders(self):
        first = [(True, True, 8e-9, 8e-9), (False, True, 20e-9, 20e-9)]
        status, text = self.measure(first)
        self.assertAlmostEqual(figure(text, "resolve_ns"), 20 * math.log(10), delta=0.5)
        status, text = self.measure(list(reversed(first)))
        self.assertAlmostEqual(figure(text, "resolve_ns"), 20 * math.log(10), delta=0.5)

    def test_worst_of_latch_inputs(self):
        status, text = self.measure([(True, True, 6e-9, 15e-9)])
        self.assertAlmostEqual(figure(text, "resolve_ns"), 15 * math.log(10), delta=0.4)
        status, text = self.measure([(True, True, 15e-9, 6e-9)])
        self.assertAlmostEqual(figure(text, "resolve_ns"), 15 * math.log(10), delta=0.4)

    def test_untimed_windows_are_left_out(self):
        status, text = self.measure([(False, False, 30e-9, 30e-9), (True, True, 5e-9, 5e-9)])
        self.assertAlmostEqual(figure(text, "resolve_ns"), 5 * math.log(10), delta=0.2)

    def test_unchecked_windows_are_left_out(self):
        status, text = self.measure([None, (True, True, 5e-9, 5e-9), None])
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "resolve_ns"), 5 * math.log(10), delta=0.2)

    def test_wrong_strobed_bit_gives_no_figure(self):
        status, text = self.measure([(False, False, 5e-9, 5e-9), (True, True, 5e-9, 5e-9)], wrong_bit=1)
        self.assertNotEqual(status, 0)
        self.assertNotIn("resolve_ns", text)

    def test_swapped_latch_inputs_give_no_figure(self):
        write_run(self.path, [(True, True, 5e-9, 5e-9)])
        status, text = run(self.path, "--rising-for-one", "latch_n", "--vdd", str(VDD))
        self.assertNotEqual(status, 0)

    def test_too_slow_gives_no_figure(self):
        status, text = self.measure([(True, True, 200e-9, 200e-9)])
        self.assertNotEqual(status, 0)

    def test_garbled_input(self):
        status, text = run(os.path.join(CASES, "codes_garbled_value.txt"), "--rising-for-one", "latch_p",
                           "--vdd", str(VDD))
        self.assertNotEqual(status, 0)

    def test_missing_input(self):
        status, text = run(os.path.join(CASES, "no_such_file.txt"), "--rising-for-one", "latch_p",
                           "--vdd", str(VDD))
        self.assertNotEqual(status, 0)

    def test_no_window(self):
        names = "time v(compare) v(latch_p) v(latch_n) v(cmp) v(checked) v(expect) v(timed)"
        with open(self.path, "w") as handle:
            handle.write(names + "\n0 0 0.9 0.9 0 0 0 0\n1e-9 0 0.9 0.9 0 0 0 0\n")
        status, text = run(self.path, "--rising-for-one", "latch_p", "--vdd", str(VDD))
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
