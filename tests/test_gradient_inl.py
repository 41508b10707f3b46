"""Tests of the string gradient INL"""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "gradient_inl.py"
sys.path.insert(0, str(ROOT / "scripts"))

import gradient_inl  # noqa: E402

GRADIENT = 1e-5


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def printed(name):
    done = run_script(str(CASES / name))
    if done.returncode != 0:
        raise AssertionError(f"{name}: exit {done.returncode}: {done.stderr}")
    figures = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return figures


class KnownAnswers(unittest.TestCase):
    def test_straight_line_bow(self):
        # units at a 10 um pitch: INL(k) = g a k (k - 256) / 2, worst -0.8192 LSB at tap 128
        sites = gradient_inl.read_placement(CASES / "units_line.txt")
        inl = gradient_inl.gradient_inl([x for x, _ in sites])
        self.assertEqual(len(inl), 257)
        for tap in (0, 1, 64, 128, 200, 256):
            expected = GRADIENT * 10 * tap * (tap - 256) / 2
            self.assertAlmostEqual(inl[tap], expected, delta=0.01 * 0.8192)
        self.assertAlmostEqual(gradient_inl.worst(inl), -0.8192, delta=0.01 * 0.8192)

    def test_straight_line_printed(self):
        figures = printed("units_line.txt")
        self.assertAlmostEqual(figures["placed_x_inl_lsb"], 0.8192, delta=0.01 * 0.8192)
        self.assertAlmostEqual(figures["placed_y_inl_lsb"], 0.0, delta=1e-9)
        self.assertAlmostEqual(figures["serpentine_x_inl_lsb"], 0.8192, delta=0.01 * 0.8192)

    def test_reversed_line_bows_up(self):
        sites = gradient_inl.read_placement(CASES / "units_line_reversed.txt")
        inl = gradient_inl.gradient_inl([x for x, _ in sites])
        self.assertAlmostEqual(gradient_inl.worst(inl), 0.8192, delta=0.01 * 0.8192)

    def test_serpentine_equals_itself(self):
        # 16 rows at a 20 um pitch: worst 512 g pitch = 0.1024 LSB along y, at tap 128
        figures = printed("units_serpentine.txt")
        self.assertAlmostEqual(figures["placed_y_inl_lsb"], 0.1024, delta=0.01 * 0.1024)
        self.assertEqual(figures["placed_y_inl_lsb"], figures["serpentine_y_inl_lsb"])
        self.assertEqual(figures["placed_x_inl_lsb"], figures["serpentine_x_inl_lsb"])
        self.assertAlmostEqual(figures["placed_x_inl_lsb"], 0.0032, delta=0.01 * 0.0032)

    def test_serpentine_order_rebuilt(self):
        sites = gradient_inl.read_placement(CASES / "units_serpentine.txt")
        shuffled = sites[::3] + sites[1::3] + sites[2::3]
        self.assertEqual(gradient_inl.serpentine(shuffled), sites)


class Cancelling(unittest.TestCase):
    def test_mirrored_rows(self):
        # rows 0, 15, 1, 14, ...: worst 120 g pitch = 0.024 LSB along y
        figures = printed("units_rows_mirrored.txt")
        self.assertAlmostEqual(figures["placed_y_inl_lsb"], 0.024, delta=0.01 * 0.024)
        self.assertAlmostEqual(figures["serpentine_y_inl_lsb"], 0.1024, delta=0.01 * 0.1024)

    def test_centroid_pairs(self):
        # each unit followed by its mirror: one unit's offset at most, 7.5 pitches
        figures = printed("units_centroid.txt")
        self.assertAlmostEqual(figures["placed_y_inl_lsb"], 0.0015, delta=0.01 * 0.0015)
        self.assertAlmostEqual(figures["placed_x_inl_lsb"], 0.00075, delta=0.01 * 0.00075)
        self.assertLess(figures["placed_y_inl_lsb"], figures["serpentine_y_inl_lsb"] / 50)
        self.assertLess(figures["placed_x_inl_lsb"], figures["serpentine_x_inl_lsb"] / 4)


class WorstSign(unittest.TestCase):
    def test_worst_of_lists(self):
        self.assertEqual(gradient_inl.worst([0.0, 0.3, -0.5, 0.0]), -0.5)
        self.assertEqual(gradient_inl.worst([0.0, 0.5, -0.3, 0.0]), 0.5)

    def test_negative_lobe_larger(self):
        # +0.25 LSB after 50 units, -0.39 LSB after 178
        sites = gradient_inl.read_placement(CASES / "units_lobes.txt")
        inl = gradient_inl.gradient_inl([x for x, _ in sites])
        self.assertAlmostEqual(max(inl), 0.25, delta=0.0025)
        self.assertAlmostEqual(gradient_inl.worst(inl), -0.39, delta=0.0039)

    def test_positive_lobe_larger(self):
        sites = gradient_inl.read_placement(CASES / "units_lobes_mirrored.txt")
        inl = gradient_inl.gradient_inl([x for x, _ in sites])
        self.assertAlmostEqual(min(inl), -0.25, delta=0.0025)
        self.assertAlmostEqual(gradient_inl.worst(inl), 0.39, delta=0.0039)

    def test_printed_magnitude_in_both_orders(self):
        for name in ("units_lobes.txt", "units_lobes_mirrored.txt"):
            self.assertAlmostEqual(printed(name)["placed_x_inl_lsb"], 0.39, delta=0.0039)


class BrokenTables(unittest.TestCase):
    def assert_fails(self, name, message):
        done = run_script(str(CASES / name))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn(message, done.stderr)
        with self.assertRaises(gradient_inl.PlacementError):
            gradient_inl.read_placement(CASES / name)

    def test_missing_file(self):
        self.assert_fails("units_absent.txt", "no such file")

    def test_garbled_line(self):
        self.assert_fails("units_garbled.txt", "line 102")

    def test_short_line(self):
        self.assert_fails("units_short_line.txt", "2 fields")

    def test_unit_missing(self):
        self.assert_fails("units_missing.txt", "missing (200)")

    def test_unit_repeated(self):
        self.assert_fails("units_repeated.txt", "unit 17 is repeated")

    def test_unit_out_of_range(self):
        self.assert_fails("units_out_of_range.txt", "unit 256")

    def test_wrong_header(self):
        self.assert_fails("units_header.txt", "header")


if __name__ == "__main__":
    unittest.main()
