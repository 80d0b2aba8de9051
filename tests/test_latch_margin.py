"""Tests of the latch hold and decision times."""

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
STEP = 0.05e-9


def write_run(path, windows, columns=None, kick=0.0, unsettled=None):
    """Write a comparator run in which each window is (hold, decide) in seconds, or hold None.

    A window is 200 ns long with the compare phase in its second half and a one decided in it.
    STROBE rises at the window's end. The latch inputs keep their level for hold after the strobe
    and then slew back to START at 1 V/ns, after a kickback of kick volts in the first 0.3 ns. latch_b falls after the strobe so that the latch outputs
    are half the supply apart after decide. The window numbered unsettled ends with latch_p at
    1.3 V, between the rails.
    """
    names = ["time", "v(compare)", "v(latch_p)", "v(latch_n)", "v(cmp)", "v(checked)", "v(expect)",
             "v(timed)", "v(strobe)", "v(latch_a)", "v(latch_b)"]
    if columns is not None:
        names = [name for name in names if name in columns]
    lines = [" ".join(names)]
    length = len(windows) * 200e-9
    for index in range(int((length + 60e-9) / STEP)):
        time = index * STEP
        number = int(time / 200e-9)
        offset = time - number * 200e-9
        compare = VDD if 100e-9 <= offset and number < len(windows) else 0.0
        strobe = VDD if offset < 100e-9 else 0.0
        latch_p, latch_n = START, START
        if compare:
            elapsed = offset - 100e-9
            latch_p = START + (VDD - START) * (1 - math.exp(-elapsed / 5e-9))
            latch_n = START * math.exp(-elapsed / 5e-9)

        # After the strobe that ends window number - 1
        latch_a = latch_b = VDD
        cmp = 0.0
        if 1 <= number <= len(windows) and offset < 100e-9:
            hold, decide = windows[number - 1]
            cmp = VDD if offset > 1e-9 else 0.0
            level_p = START + (VDD - START) * (1 - math.exp(-20))
            if number - 1 == unsettled:
                level_p = 1.3
            level_n = START * math.exp(-20)
            latch_p, latch_n = level_p, level_n
            if offset < 0.3e-9:
                latch_p -= kick
            if hold is not None and offset > hold:
                slewed = (offset - hold) * 1e9
                latch_p = max(START, level_p - slewed)
                latch_n = min(START, level_n + slewed)
            latch_b = max(0.0, VDD - VDD / 2 * offset / decide) if decide else VDD
        elif number > len(windows):
            cmp = VDD
        values = {"time": time, "v(compare)": compare, "v(latch_p)": latch_p, "v(latch_n)": latch_n,
                  "v(cmp)": cmp, "v(checked)": VDD, "v(expect)": VDD, "v(timed)": VDD, "v(strobe)": strobe,
                  "v(latch_a)": latch_a, "v(latch_b)": latch_b}
        lines.append(" ".join(f"{values[name]:.9g}" for name in names))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


class LatchMargin(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "resolve.txt")

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, windows, *options):
        write_run(self.path, windows)
        return run(self.path, "--rising-for-one", "latch_p", "--vdd", str(VDD), "--latch-margin", *options)

    def test_known_times(self):
        print("latch margin: known hold and decision")
        status, text = self.measure([(3e-9, 1e-9)])
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "latch_hold_ns"), 3.18, delta=0.06)
        self.assertAlmostEqual(figure(text, "latch_decide_ns"), 1.0, delta=0.06)

    def test_worst_of_windows_in_both_orders(self):
        print("latch margin: shortest hold and longest decision in both orders")
        first = [(5e-9, 0.5e-9), (2e-9, 2e-9)]
        for windows in (first, list(reversed(first))):
            status, text = self.measure(windows)
            self.assertEqual(status, 0, text)
            self.assertAlmostEqual(figure(text, "latch_hold_ns"), 2.18, delta=0.06)
            self.assertAlmostEqual(figure(text, "latch_decide_ns"), 2.0, delta=0.06)

    def test_window_that_holds_bounds_nothing(self):
        print("latch margin: inputs that never move leave the other window's hold")
        status, text = self.measure([(None, 1e-9), (4e-9, 1e-9)])
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "latch_hold_ns"), 4.18, delta=0.06)

    def test_kickback_does_not_end_the_hold(self):
        print("latch margin: 60 mV kickback at the strobe")
        write_run(self.path, [(3e-9, 1e-9)], kick=0.06)
        status, text = run(self.path, "--rising-for-one", "latch_p", "--vdd", str(VDD), "--latch-margin")
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "latch_hold_ns"), 3.18, delta=0.06)

    def test_inputs_still_moving_at_the_strobe_are_not_timed(self):
        print("latch margin: input mid-rail at the strobe leaves the settled window's hold")
        status, text = self.measure([(4e-9, 1e-9), (1e-9, 1e-9)], )
        self.assertAlmostEqual(figure(text, "latch_hold_ns"), 1.18, delta=0.06)
        write_run(self.path, [(4e-9, 1e-9), (1e-9, 1e-9)], unsettled=1)
        status, text = run(self.path, "--rising-for-one", "latch_p", "--vdd", str(VDD), "--latch-margin")
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "latch_hold_ns"), 4.18, delta=0.06)

    def test_inputs_that_never_move_give_no_figure(self):
        print("latch margin: no hold at all")
        status, text = self.measure([(None, 1e-9)])
        self.assertNotEqual(status, 0)
        self.assertNotIn("latch_hold_ns", text)

    def test_latch_that_never_decides_gives_no_figure(self):
        print("latch margin: latch stays balanced")
        status, text = self.measure([(3e-9, None)])
        self.assertNotEqual(status, 0)
        self.assertNotIn("latch_decide_ns", text)

    def test_missing_strobe_column(self):
        print("latch margin: table without STROBE")
        write_run(self.path, [(3e-9, 1e-9)], columns=["time", "v(compare)", "v(latch_p)", "v(latch_n)",
                                                       "v(cmp)", "v(checked)", "v(expect)", "v(timed)",
                                                       "v(latch_a)", "v(latch_b)"])
        status, text = run(self.path, "--rising-for-one", "latch_p", "--vdd", str(VDD), "--latch-margin")
        self.assertNotEqual(status, 0)
        self.assertNotIn("latch_hold_ns", text)

    def test_figures_only_when_asked(self):
        print("latch margin: left out without the option")
        write_run(self.path, [(3e-9, 1e-9)])
        status, text = run(self.path, "--rising-for-one", "latch_p", "--vdd", str(VDD))
        self.assertEqual(status, 0, text)
        self.assertNotIn("latch_hold_ns", text)

    def test_garbled_input(self):
        print("latch margin: garbled table")
        status, text = run(os.path.join(CASES, "codes_garbled_value.txt"), "--rising-for-one", "latch_p",
                           "--vdd", str(VDD), "--latch-margin")
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
