"""Tests of the layout picture."""

import os
import struct
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

from helpers import CASES

TOOL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools", "layout_png.py")


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG"
    return struct.unpack(">II", header[16:24])


def write_gds(path, boxes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    for number in range(tops):
        cell = layout.create_cell(f"top{number}")
        for left, bottom, right, top in boxes:
            cell.shapes(metal).insert(db.DBox(left, bottom, right, top))
    layout.write(path)


def draw(*arguments):
    return subprocess.run([sys.executable, TOOL, *arguments, "--layers", ""], capture_output=True, text=True)


class LayoutPicture(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.png = os.path.join(self.folder.name, "out.png")

    def tearDown(self):
        self.folder.cleanup()

    def test_wide_layout_keeps_its_aspect(self):
        print("layout_png: 100 x 20 um at 500 pixels")
        gds = os.path.join(self.folder.name, "wide.gds")
        write_gds(gds, [(0, 0, 100, 20)])
        result = draw(gds, self.png, "--width", "500")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(png_size(self.png), (500, 100))

    def test_tall_layout_keeps_its_aspect(self):
        print("layout_png: 20 x 100 um at 100 pixels")
        gds = os.path.join(self.folder.name, "tall.gds")
        write_gds(gds, [(0, 0, 20, 100)])
        result = draw(gds, self.png, "--width", "100")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(png_size(self.png), (100, 500))

    def test_missing_layout_fails(self):
        print("layout_png: missing layout")
        result = draw(os.path.join(self.folder.name, "none.gds"), self.png)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(self.png))

    def test_garbled_layout_fails(self):
        print("layout_png: garbled layout")
        result = draw(os.path.join(CASES, "layout_garbled.txt"), self.png)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(self.png))

    def test_two_top_cells_fail(self):
        print("layout_png: two top cells")
        gds = os.path.join(self.folder.name, "two.gds")
        write_gds(gds, [(0, 0, 10, 10)], tops=2)
        result = draw(gds, self.png)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(self.png))


if __name__ == "__main__":
    unittest.main()
