"""Tests of the model bench's readers and deck writer."""

import os
import re
import subprocess
import tempfile
import unittest
from unittest import mock

import helpers  # noqa: F401
import model_bench  # noqa: E402
from codes import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HOLD_HEADER = "side input_a error_a droop_a_per_s\n"


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Hold(unittest.TestCase):
    def test_rows_sorted_by_side_and_input(self):
        print("hold table: rows come back sorted, N's after P's")
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "hold.txt", HOLD_HEADER + "n 3e-05 4e-09 0.003\np 2e-05 2e-09 -0.001\n"
                         "n 1e-05 1e-09 0.0002\np 1e-05 5e-10 -0.002\n")
            rows = model_bench.read_hold(path)
        self.assertEqual([(side, current) for side, current, _, _ in rows],
                         [("p", 1e-05), ("p", 2e-05), ("n", 1e-05), ("n", 3e-05)])
        self.assertEqual(rows[1][2], 2e-09)
        self.assertEqual(rows[3][3], 0.003)

    def test_bad_tables_fail(self):
        cases = {
            "no header": "p 1e-05 1e-09 0.001\np 2e-05 1e-09 0.001\n",
            "one row a side": HOLD_HEADER + "p 1e-05 1e-09 0.001\nn 1e-05 1e-09 0.001\n",
            "garbled number": HOLD_HEADER + "p 1e-05 x 0.001\np 2e-05 1e-09 0.001\nn 1e-05 0 0\nn 2e-05 0 0\n",
            "unknown side": HOLD_HEADER + "q 1e-05 0 0\np 2e-05 0 0\nn 1e-05 0 0\nn 2e-05 0 0\n",
            "input in uA": HOLD_HEADER + "p 10 0 0\np 20 0 0\nn 10 0 0\nn 20 0 0\n",
            "empty": "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                print(f"hold table: {name} fails")
                path = write(folder, "hold.txt", text)
                with self.assertRaises(MeasureError):
                    model_bench.read_hold(path)
            with self.assertRaises(MeasureError):
                model_bench.read_hold(os.path.join(folder, "missing.txt"))


class Printed(unittest.TestCase):
    def test_values_in_order(self):
        print("printed figures: two thresholds in the order printed, with signs kept")
        log = "decision 0\nthreshold_na = -3.5\nother_na = 7\nthreshold_na = 12.25\n"
        self.assertEqual(model_bench.printed(log, "threshold_na", 2, "bench"), [-3.5, 12.25])

    def test_wrong_count_or_garbled_fails(self):
        print("printed figures: a missing, extra or garbled value fails")
        for log in ("threshold_na = 1\n", "threshold_na = 1\nthreshold_na = 2\nthreshold_na = 3\n",
                    "threshold_na = 1\nthreshold_na = nope\n", ""):
            with self.assertRaises(MeasureError):
                model_bench.printed(log, "threshold_na", 2, "bench")


class Deck(unittest.TestCase):
    def test_cells_dropped_top_level_kept_and_pieces_inlined(self):
        print("deck: cell includes dropped, top level kept, pins and their own pieces inlined with ROOT filled in")
        with tempfile.TemporaryDirectory() as folder:
            netlist = write(folder, "cells.spice", "".join(
                f".subckt {name} a b\n.ends {name}\n" for name in ("bias", "clkgen", "th", "dac", "comparator")))
            text = model_bench.deck_text("agreement.sp", "/run/header.spice", netlist)
        lines = text.splitlines()
        self.assertEqual(lines[0], "* Converter at six inputs for the model comparison")
        self.assertEqual(lines[1:3], [".include /run/header.spice", f".include {netlist}"])
        includes = [line for line in lines if line.startswith(".include")]
        self.assertEqual(includes[2:], [f".include {os.path.join(ROOT, 'circuits', 'inscad.sp')}"])
        self.assertNotIn("$ROOT", text)
        self.assertIn(os.path.join(ROOT, "build", "sar", "inscad_sar.vvp"), text)
        self.assertIn("Xdut INP INN IREF CLK", text)
        self.assertIn("BREFSINK RD 0", text, "the reference pin source that pins.sp includes is inlined too")

    def test_missing_cell_keeps_its_include(self):
        print("deck: a cell missing from the netlist keeps its own include")
        with tempfile.TemporaryDirectory() as folder:
            netlist = write(folder, "cells.spice", ".subckt bias a b\n.ends bias\n")
            text = model_bench.deck_text("model_hold.sp", "/run/header.spice", netlist)
        self.assertIn(f".include {os.path.join(ROOT, 'circuits', 'th.sp')}", text)
        self.assertNotIn(os.path.join(ROOT, "circuits", "bias.sp"), text)

    def test_missing_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = write(folder, "cells.spice", "")
            with self.assertRaises(MeasureError):
                model_bench.deck_text("no_such_bench.sp", "/run/header.spice", netlist)


class CapitalPath(unittest.TestCase):
    """ngspice lowercases a deck's text, quoted strings included, but reads an .include path as written."""

    def write_agreement_deck(self, scratch):
        """Write the agreement deck as the bench does, from a checkout and a run folder whose paths have capitals."""
        root = os.path.join(scratch, "Work", "Inscad")
        os.makedirs(os.path.join(root, "build", "sar"))
        for part in ("benches", "circuits"):
            os.symlink(os.path.join(ROOT, part), os.path.join(root, part))
        write(os.path.join(root, "build", "sar"), "inscad_sar.vvp", "#! vvp stand-in\n")
        run = os.path.join(root, "build", "signoff", "Agree", "tt")
        os.makedirs(run)
        header = write(run, "Header.spice", "* models\n")
        netlist = write(run, "Cells.spice", "".join(
            f".subckt {name} a b\n.ends {name}\n" for name in ("bias", "clkgen", "th", "dac", "comparator")))
        folder = os.path.join(run, "Transistors")
        ran = subprocess.CompletedProcess(["ngspice"], 0, "", "")
        with mock.patch.object(model_bench, "ROOT", root), mock.patch.object(model_bench.subprocess, "run",
                                                                             return_value=ran) as ngspice:
            model_bench.simulate("agreement.sp", folder, header, netlist)
        self.assertEqual(ngspice.call_args.kwargs["cwd"], folder)
        with open(os.path.join(folder, "run.sp")) as handle:
            return root, folder, handle.read()

    def test_agreement_deck_names_no_path_that_lowercasing_changes(self):
        print("deck: from a checkout with capitals, every file that the agreement deck opens survives lowercasing")
        with tempfile.TemporaryDirectory() as scratch:
            root, folder, text = self.write_agreement_deck(scratch)
            includes, named = [], []
            for line in text.splitlines():
                if line.startswith("*"):
                    continue
                include = re.match(r"\.include\s+\"?([^\"]+)\"?\s*$", line, re.IGNORECASE)
                if include:
                    includes.append(include.group(1))
                    continue
                # every quoted string, and every bare absolute path, is text that ngspice lowercases
                named += re.findall(r'"([^"]*)"', line) + re.findall(r"(?<![\w.)}])/[^\s\"\],()]+", line)
                self.assertNotIn(root.lower(), line.lower(), line)
            files = [name for name in named if re.fullmatch(r"\S*(/|\.[A-Za-z]\w*$)\S*", name)]
            self.assertIn("inscad_sar.vvp", files)
            for name in files:
                self.assertEqual(name, name.lower(), f"ngspice would look for {name.lower()}")
                self.assertTrue(os.path.isfile(os.path.join(folder, name)), f"{name} is not in the run folder")
            with open(os.path.join(folder, "inscad_sar.vvp")) as handle:
                self.assertEqual(handle.read(), "#! vvp stand-in\n")
            # .include paths keep their capitals in ngspice, so they must name files as written
            self.assertGreater(len(includes), 2)
            for path in includes:
                self.assertTrue(os.path.isfile(path), f"{path} is not a file")

    def test_missing_named_file_fails(self):
        print("deck: a file that the deck names by absolute path but that does not exist fails the bench")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                model_bench.local_copies('.model m d_cosim sim_args=["/no/Such/file.vvp"]\n', folder)

    def test_two_files_one_copy_name_fail(self):
        print("deck: two files that lowercase to one copy name fail, rather than one replacing the other")
        with tempfile.TemporaryDirectory() as folder:
            one = write(folder, "Logic.vvp", "a")
            os.makedirs(os.path.join(folder, "Other"))
            two = write(os.path.join(folder, "Other"), "logic.vvp", "b")
            run = os.path.join(folder, "run")
            os.makedirs(run)
            with self.assertRaises(MeasureError):
                deck = f'.model a d_cosim sim_args=["{one}"]\n.model b d_cosim sim_args=["{two}"]\n'
                model_bench.local_copies(deck, run)


class Parameters(unittest.TestCase):
    def test_written_file_drives_the_model(self):
        # An ideal ladder with leg 7 of the P side doubled: the transitions of odd codes below mid-scale, where
        # only P legs are added, move by a known amount, so a swapped side or a weight off by 2 shows.
        print("parameters: a written file runs the model, P leg 7 doubled moves code 1's transition by 1 LSB")
        lsb = 2 * model_bench.IREF / 256
        ladder_p = [model_bench.IREF / 2 ** leg for leg in range(1, 8)]
        ladder_n = list(ladder_p)
        ladder_p[6] *= 2
        hold = [(side, current, 0.0, 0.0) for side in model_bench.SIDES for current in (10e-6, 30e-6)]
        thresholds = [(10e-6, 0.0), (40e-6, 0.0)]
        with tempfile.TemporaryDirectory() as folder:
            params = os.path.join(folder, "params.txt")
            model_bench.write_parameters(params, ladder_p, ladder_n, hold, thresholds)
            binary = os.path.join(folder, "model.vvp")
            sources = [os.path.join(ROOT, path) for path in
                       ("rtl/inscad_sar.sv", "model/inscad_model.sv", "model/linearity_tb.sv")]
            subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], check=True)
            subprocess.run(["vvp", "-n", binary, f"+params={params}", "+out=levels.txt"], cwd=folder,
                           check=True, capture_output=True)
            with open(os.path.join(folder, "levels.txt")) as handle:
                levels = {int(code): float(level) for code, level in (line.split() for line in handle)}
        # Code 1 from 0 needs all seven P legs: its transition moves down by the extra leg 7, one LSB.
        self.assertAlmostEqual(levels[1] / lsb, (1 - 128) - 1, places=2)
        # Codes above mid-scale add N legs only, so transition 200 stays where it was.
        self.assertAlmostEqual(levels[200] / lsb, 200 - 128, places=2)


if __name__ == "__main__":
    unittest.main()
