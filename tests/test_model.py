"""Tests of the real-number model and its benches."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

from helpers import CASES

ROOT = os.path.join(os.path.dirname(__file__), "..")
IREF = 20e-6
LSB = 2 * IREF / 256
BENCHES = ["linearity", "codes", "sine"]
CENTRE_CODES = [3, 65, 127, 128, 190, 252]


def rtl_constant(name):
    """An integer localparam of the SAR logic, read from its source."""
    with open(os.path.join(ROOT, "rtl", "inscad_sar.sv")) as handle:
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", handle.read())
    if len(found) != 1:
        raise AssertionError(f"rtl/inscad_sar.sv does not give {name} exactly once")
    return int(found[0])


def ideal_code(difference):
    return min(255, max(0, 127 + math.ceil(difference / LSB)))


class ModelBenches(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        cls.folder = tempfile.mkdtemp(prefix="inscad_model_")
        for bench in BENCHES:
            sources = [os.path.join(ROOT, "rtl", "inscad_sar.sv"), os.path.join(ROOT, "model", "inscad_model.sv"),
                       os.path.join(ROOT, "model", f"{bench}_tb.sv")]
            subprocess.run(["iverilog", "-g2012", "-o", cls.compiled(bench), *sources], check=True,
                           capture_output=True, text=True, timeout=120)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    @classmethod
    def compiled(cls, bench):
        return os.path.join(cls.folder, f"{bench}_tb.vvp")

    def vvp(self, bench, *plusargs):
        return subprocess.run(["vvp", "-n", self.compiled(bench), *plusargs], capture_output=True, text=True,
                              timeout=120)

    def run_bench(self, bench, params, *plusargs):
        """The lines of the bench's output file, with each line split into words."""
        out = os.path.join(self.folder, f"{bench}_{os.path.basename(params)}")
        result = self.vvp(bench, f"+params={os.path.join(CASES, params)}", f"+out={out}", *plusargs)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn("FATAL", result.stdout)
        with open(out) as handle:
            return [line.split() for line in handle if line.strip()]

    def levels(self, params):
        rows = self.run_bench("linearity", params)
        self.assertEqual([int(row[0]) for row in rows], list(range(1, 256)))
        return [float(row[1]) for row in rows]

    def centre_codes(self, params):
        rows = self.run_bench("codes", params, f"+inputs={os.path.join(CASES, 'model_centres.txt')}")
        self.assertEqual(len(rows), len(CENTRE_CODES))
        return [int(row[2]) for row in rows]

    def assert_levels(self, measured, expected):
        for code, (level, wanted) in enumerate(zip(measured, expected), start=1):
            self.assertAlmostEqual(level / LSB, wanted, delta=1e-3, msg=f"level {code}")

    def test_ideal_levels(self):
        self.assert_levels(self.levels("model_ideal.txt"), [code - 128 for code in range(1, 256)])

    def test_p_leg7_doubled(self):
        # Leg 7 joins P when c6 is 0, which is at the levels K = 1, 5, 9 ...; there it adds 2 LSB, not 1
        expected = [code - 129 if code % 4 == 1 else code - 128 for code in range(1, 256)]
        self.assert_levels(self.levels("model_p_leg7_double.txt"), expected)

    def test_threshold_raises_every_level(self):
        self.assert_levels(self.levels("model_threshold_half_lsb.txt"), [code - 127.5 for code in range(1, 256)])

    def test_ideal_centres(self):
        self.assertEqual(self.centre_codes("model_ideal.txt"), CENTRE_CODES)

    def test_positive_p_error_raises_codes(self):
        # The error grows from 0 at 10 uA to 2 LSB at 30 uA, read at each sampled INP
        self.assertEqual(self.centre_codes("model_hold_p_error.txt"), [3, 66, 128, 129, 191, 254])

    def test_positive_n_error_lowers_codes(self):
        self.assertEqual(self.centre_codes("model_hold_n_error.txt"), [code - 1 for code in CENTRE_CODES])

    def test_droop_sign_and_time(self):
        # At +0.5 LSB the sign strobe, 180 ns after sampling, sees 0.35 or 0.7 LSB lost from P
        self.assertEqual(self.centre_codes("model_droop_p_small.txt")[3], 128)
        self.assertLessEqual(self.centre_codes("model_droop_p_large.txt")[3], 127)
        self.assertGreaterEqual(self.centre_codes("model_droop_n_large.txt")[2], 128)

    def test_sine_samples_at_track_fall(self):
        samples, cycles = 64, 15
        rows = self.run_bench("sine", "model_ideal.txt", f"+samples={samples}", f"+cycles={cycles}")
        self.assertEqual([int(row[0]) for row in rows], list(range(samples)))
        # CLK_SAR first rises 520 ns after the start, after reset release, and TRACK first falls at its
        # edge 3 + WAKE_CYCLES, after the two-stage release, the RESET cycle and the wake count
        first_sample = 520e-9 + (2 + rtl_constant("WAKE_CYCLES")) * 200e-9
        amplitude = IREF * 10 ** (-0.1 / 20)
        frequency = cycles / samples * 500e3
        expected = [ideal_code(amplitude * math.sin(2 * math.pi * frequency * (first_sample + index * 2e-6)))
                    for index in range(samples)]
        self.assertEqual([int(row[1]) for row in rows], expected)

    def test_bad_parameter_files_stop_the_run(self):
        out = os.path.join(self.folder, "unused.txt")
        inputs = f"+inputs={os.path.join(CASES, 'model_centres.txt')}"
        for params in ["model_garbled.txt", "model_missing_leg.txt", "model_unknown_keyword.txt", "no_such_file.txt"]:
            with self.subTest(params=params):
                result = self.vvp("codes", f"+params={os.path.join(CASES, params)}", inputs, f"+out={out}")
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("FATAL", result.stdout + result.stderr)
        result = self.vvp("codes", inputs, f"+out={out}")
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_inputs_stop_the_run(self):
        result = self.vvp("codes", f"+params={os.path.join(CASES, 'model_ideal.txt')}",
                          f"+inputs={os.path.join(CASES, 'model_centres_garbled.txt')}",
                          f"+out={os.path.join(self.folder, 'unused.txt')}")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
