"""Tests of the finger merge for extracted netlists."""

import os
import tempfile
import unittest

from helpers import CASES, run

import merge_fingers


def merged_lines(case):
    with tempfile.TemporaryDirectory() as folder:
        target = os.path.join(folder, "merged.spice")
        status, _ = run(merge_fingers.main, os.path.join(CASES, case), target)
        if status != 0:
            return status, []
        with open(target) as handle:
            return status, handle.read().splitlines()


class MergeFingers(unittest.TestCase):
    def test_flipped_fingers_become_one_device_with_their_junctions_kept(self):
        print("merge: two fingers drawn head to tail")
        status, lines = merged_lines("fingers_flipped.spice")
        self.assertEqual(status, 0)
        devices = [line for line in lines if line.startswith("X")]
        self.assertEqual(len(devices), 2)
        pair = devices[0].split()
        self.assertEqual(pair[1:6], ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8_lvt"])
        self.assertIn("m=2", pair)
        self.assertIn("mult=2", pair)
        # A carries the narrow junction of both fingers, B the wide one
        self.assertIn("ad=0.0725", pair)
        self.assertIn("as=0.145", pair)

    def test_a_device_of_another_width_stays_apart(self):
        print("merge: a wider device on the same nets")
        _, lines = merged_lines("fingers_flipped.spice")
        single = [line for line in lines if line.startswith("X2 ")]
        self.assertEqual(len(single), 1)
        self.assertNotIn("m=", single[0])
        self.assertNotIn("mult=", single[0])
        self.assertIn("w=1", single[0].split())

    def test_capacitors_are_kept(self):
        print("merge: wiring capacitors pass through")
        _, lines = merged_lines("fingers_flipped.spice")
        self.assertIn("C0 A VSS 1.5e-15", lines)

    def test_a_garbled_width_fails(self):
        print("merge: an unreadable width")
        status, _ = merged_lines("fingers_garbled.spice")
        self.assertNotEqual(status, 0)

    def test_a_netlist_without_its_end_fails(self):
        print("merge: a netlist cut off before .ends")
        status, _ = merged_lines("fingers_unended.spice")
        self.assertNotEqual(status, 0)

    def test_a_missing_netlist_fails(self):
        print("merge: no netlist")
        status, _ = merged_lines("no_such_netlist.spice")
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
