"""Tests of the EXTBlock step of the core layout"""

import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "extblock.py"
WRITER = ROOT / "tests" / "write_gds.py"

# prints the EXTBlock area and box of a GDS's top cell, in um
MEASURE = """
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0))).merged()
box = region.bbox()
print(region.area() * layout.dbu ** 2, box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
"""


class Extblock(unittest.TestCase):
    def setUp(self):
        self.python = os.environ.get("PYTHON_EXE")
        if not self.python:
            self.fail("PYTHON_EXE is not set, so the EXTBlock step cannot run")
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_step(self, case):
        source = Path(self.folder.name) / f"{case}.gds"
        target = Path(self.folder.name) / f"{case}_out.gds"
        written = subprocess.run([self.python, str(WRITER), str(CASES / f"{case}.txt"), str(source)], capture_output=True, text=True)
        self.assertEqual(written.returncode, 0, written.stderr)
        done = subprocess.run([self.python, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
        return done, target

    def test_covers_the_resistor_alone(self):
        done, target = self.run_step("extblock_unit")
        self.assertEqual(done.returncode, 0, done.stderr)
        measured = subprocess.run([self.python, "-c", MEASURE, str(target)], capture_output=True, text=True)
        self.assertEqual(measured.returncode, 0, measured.stderr)
        area, *box = map(float, measured.stdout.split())
        self.assertAlmostEqual(area, 5.22 * 2.36, delta=0.001)
        for value, expected in zip(box, (-0.18, -0.18, 5.04, 2.18)):
            self.assertAlmostEqual(value, expected, delta=0.001)

    def test_no_resistor_fails(self):
        done, target = self.run_step("extblock_no_resistor")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no cell holds a poly resistor", done.stderr)
        self.assertFalse(target.exists())

    def test_resistor_without_psd_fails(self):
        done, target = self.run_step("extblock_no_psd")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("has no pSD", done.stderr)
        self.assertFalse(target.exists())

    def test_missing_file_fails(self):
        target = Path(self.folder.name) / "out.gds"
        done = subprocess.run([self.python, str(SCRIPT), str(CASES / "extblock_absent.gds"), str(target)], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertFalse(target.exists())


if __name__ == "__main__":
    unittest.main()
