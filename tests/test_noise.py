"""Tests of the comparator noise estimate."""

import math
import os
import tempfile
import unittest

from helpers import CASES, figure, run as run_main
import noise  # noqa: E402


def run(*arguments):
    return run_main(noise.main, *arguments)


class Noise(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.learn = os.path.join(self.folder.name, "learn.txt")
        self.compare = os.path.join(self.folder.name, "compare.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, gate_noise, gm, density, start=1e3, stop=1e11, points=400):
        with open(self.learn, "w") as handle:
            handle.write(f"gate_noise_v memory_gm_s\n{gate_noise} {gm}\n")
        lines = ["frequency input_noise"]
        decades = math.log10(stop / start)
        for index in range(int(decades * points) + 1):
            frequency = start * 10 ** (index / points)
            value = density(frequency) if callable(density) else density
            lines.append(f"{frequency:.9g} {value:.9g}")
        with open(self.compare, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_white_noise_through_the_integration_window(self):
        # White density S over sinc squared integrates to S^2 / (2 T): 1 pA/rtHz over 100 ns gives 2.236 nA
        self.write(0.0, 1e-4, 1e-12)
        status, text = run(self.learn, self.compare)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "compare_noise_na"), math.sqrt(1e-24 / 2e-7) * 1e9, delta=0.03)

    def test_integration_time_scales_the_result(self):
        self.write(0.0, 1e-4, 1e-12)
        status, text = run(self.learn, self.compare, "--integration", "25e-9")
        self.assertAlmostEqual(figure(text, "compare_noise_na"), 2 * math.sqrt(1e-24 / 2e-7) * 1e9, delta=0.06)

    def test_held_noise_of_two_memories(self):
        # 157 uV on a gate with 270 uS is 42.4 nA per memory, 30 nA on the difference
        self.write(157e-6, 270e-6, 0.0)
        status, text = run(self.learn, self.compare)
        self.assertAlmostEqual(figure(text, "learn_noise_na"), 157e-6 * 270e-6 / math.sqrt(2) * 1e9, delta=0.01)
        self.assertAlmostEqual(figure(text, "noise_na"), 29.97, delta=0.05)

    def test_parts_add_in_power(self):
        self.write(100e-6, 100e-6 * math.sqrt(2) * 3 / 1e-2, 0.0)
        status, text = run(self.learn, self.compare)
        held = figure(text, "learn_noise_na")
        self.write(100e-6, 100e-6 * math.sqrt(2) * 3 / 1e-2, 1e-12)
        status, text = run(self.learn, self.compare)
        compared = figure(text, "compare_noise_na")
        self.assertAlmostEqual(figure(text, "noise_na"), math.hypot(held, compared), delta=0.01)

    def test_missing_and_garbled_input(self):
        self.write(1e-4, 1e-4, 1e-12)
        self.assertNotEqual(run(os.path.join(CASES, "no_such_file.txt"), self.compare)[0], 0)
        self.assertNotEqual(run(self.learn, os.path.join(CASES, "codes_garbled_value.txt"))[0], 0)
        self.assertNotEqual(run(self.learn, os.path.join(CASES, "codes_empty.txt"))[0], 0)

    def write_track(self, gate_noise, gm):
        self.track = os.path.join(self.folder.name, "track.txt")
        with open(self.track, "w") as handle:
            handle.write(f"gate_noise_v memory_gm_s\n{gate_noise} {gm}\n")

    def test_two_track_and_holds_add_to_the_comparator(self):
        # 50 uV on a gate with 400 uS holds 20 nA in each track-and-hold, 28.28 nA for the pair
        print("noise: held track-and-hold noise beside a 30 nA comparator")
        self.write(157e-6, 270e-6, 0.0)
        self.write_track(50e-6, 400e-6)
        status, text = run(self.learn, self.compare, "--track-hold", self.track)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figure(text, "track_hold_noise_na"), 20.0, delta=0.01)
        self.assertAlmostEqual(figure(text, "converter_noise_na"), math.hypot(20.0 * math.sqrt(2), 29.97),
                               delta=0.05)

    def test_track_and_hold_table_missing_or_garbled(self):
        print("noise: missing and garbled track-and-hold tables")
        self.write(1e-4, 1e-4, 1e-12)
        self.assertNotEqual(run(self.learn, self.compare, "--track-hold",
                                os.path.join(CASES, "no_such_file.txt"))[0], 0)
        self.assertNotEqual(run(self.learn, self.compare, "--track-hold",
                                os.path.join(CASES, "codes_garbled_value.txt"))[0], 0)
        self.write_track(50e-6, 0.0)
        self.assertNotEqual(run(self.learn, self.compare, "--track-hold", self.track)[0], 0)

    def test_negative_transconductance_is_refused(self):
        self.write(1e-4, -1e-4, 1e-12)
        self.assertNotEqual(run(self.learn, self.compare)[0], 0)


if __name__ == "__main__":
    unittest.main()
