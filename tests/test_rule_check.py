"""Tests of the latch-up and wide-metal spacing check"""

import math
import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "rule_check.py"
WRITER = ROOT / "tests" / "write_gds.py"
TOLERANCE = 0.005


class Result:
    def __init__(self, done):
        self.code = done.returncode
        self.stdout = done.stdout
        self.stderr = done.stderr
        self.figures = {}
        for line in done.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                self.figures[name] = float(value)


class RuleCheckCase(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.python = os.environ.get("PYTHON_EXE")
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        if not self.python:
            self.fail("PYTHON_EXE is not set, so the rule check cannot run")

    def gds(self, case):
        target = Path(self.folder.name) / f"{case}.gds"
        written = subprocess.run([self.python, str(WRITER), str(CASES / f"rules_{case}.txt"), str(target)],
                                 capture_output=True, text=True)
        self.assertEqual(written.returncode, 0, written.stderr)
        return target, written.stdout.strip()

    def run_check(self, gds, cell):
        done = subprocess.run([self.python, str(SCRIPT), str(gds), cell], capture_output=True, text=True)
        return Result(done)

    def check(self, case):
        return self.run_check(*self.gds(case))

    def assert_figure(self, result, name, value):
        self.assertIn(name, result.figures, result.stdout + result.stderr)
        self.assertAlmostEqual(result.figures[name], value, delta=TOLERANCE)


class LatchUp(RuleCheckCase):
    def test_met_known_answer(self):
        result = self.check("lub_met")
        self.assertEqual(result.code, 0, result.stderr)
        self.assert_figure(result, "lub_worst_um", math.hypot(13, 5))
        self.assert_figure(result, "lub_margin_um", 20 - math.hypot(13, 5))

    def test_broken_by_known_amount(self):
        result = self.check("lub_broken")
        self.assertEqual(result.code, 1)
        self.assert_figure(result, "lub_worst_um", math.hypot(25, 3))
        self.assert_figure(result, "lub_margin_um", 20 - math.hypot(25, 3))
        self.assertIn("LU.b", result.stderr)

    def test_far_end_on_the_left(self):
        result = self.check("lub_left_far")
        self.assertEqual(result.code, 0, result.stderr)
        self.assert_figure(result, "lub_worst_um", 16)
        self.assertLess(result.figures["lub_worst_x_um"], -15)

    def test_far_end_on_the_right(self):
        result = self.check("lub_right_far")
        self.assertEqual(result.code, 0, result.stderr)
        self.assert_figure(result, "lub_worst_um", 16)
        self.assertGreater(result.figures["lub_worst_x_um"], 16)

    def test_nwell_shapes_do_not_count(self):
        result = self.check("lub_nwell")
        self.assertEqual(result.code, 0, result.stderr)
        self.assertEqual(result.figures["lub_nplus_areas"], 1)
        self.assert_figure(result, "lub_worst_um", math.hypot(13, 5))

    def test_no_tie_fails(self):
        result = self.check("lub_no_tie")
        self.assertEqual(result.code, 1)
        self.assertEqual(result.figures["lub_ties"], 0)
        self.assertNotIn("lub_worst_um", result.figures)
        self.assertIn("no substrate tie", result.stderr)

    def test_no_nplus_has_no_figure(self):
        result = self.check("m1_met")
        self.assertEqual(result.figures["lub_nplus_areas"], 0)
        self.assertNotIn("lub_worst_um", result.figures)


class WideSpacing(RuleCheckCase):
    def test_met(self):
        result = self.check("m1_met")
        self.assertEqual(result.code, 0, result.stderr)
        self.assert_figure(result, "metal1_wide_space_um", 0.25)
        self.assert_figure(result, "metal1_wide_margin_um", 0.03)
        self.assert_figure(result, "wide_space_margin_um", 0.03)

    def test_wide_line_left_and_right(self):
        for case in ("m1_wide_left", "m1_wide_right"):
            with self.subTest(case=case):
                result = self.check(case)
                self.assertEqual(result.code, 1)
                self.assert_figure(result, "metal1_wide_space_um", 0.20)
                self.assert_figure(result, "metal1_wide_margin_um", -0.02)
                self.assertIn("M1.e", result.stderr)

    def test_nearer_neighbour_either_side(self):
        for case in ("m1_left_near", "m1_right_near"):
            with self.subTest(case=case):
                result = self.check(case)
                self.assertEqual(result.code, 1)
                self.assertEqual(result.figures["metal1_wide_pairs"], 2)
                self.assert_figure(result, "metal1_wide_space_um", 0.21)
                self.assert_figure(result, "metal1_wide_margin_um", -0.01)

    def test_two_wide_lines(self):
        result = self.check("m1_two_wide")
        self.assertEqual(result.code, 1)
        self.assert_figure(result, "metal1_wide_space_um", 0.20)

    def test_run_just_below_one_um(self):
        result = self.check("m1_run_below")
        self.assertEqual(result.code, 0, result.stderr)
        self.assertEqual(result.figures["metal1_wide_lines"], 1)
        self.assertEqual(result.figures["metal1_wide_pairs"], 0)
        self.assertNotIn("metal1_wide_space_um", result.figures)
        self.assertNotIn("wide_space_margin_um", result.figures)

    def test_run_just_above_one_um(self):
        result = self.check("m1_run_above")
        self.assertEqual(result.code, 1)
        self.assert_figure(result, "metal1_wide_space_um", 0.20)
        self.assert_figure(result, "metal1_wide_margin_um", -0.02)

    def test_line_of_exactly_the_width_is_not_wide(self):
        result = self.check("m1_not_wide")
        self.assertEqual(result.code, 0, result.stderr)
        self.assertEqual(result.figures["metal1_wide_lines"], 0)
        self.assertNotIn("metal1_wide_space_um", result.figures)

    def test_metal2_width_threshold(self):
        result = self.check("m2_not_wide")
        self.assertEqual(result.code, 0, result.stderr)
        self.assertEqual(result.figures["metal2_wide_lines"], 0)
        self.assertNotIn("metal2_wide_space_um", result.figures)

    def test_metal3_broken(self):
        result = self.check("m3_broken")
        self.assertEqual(result.code, 1)
        self.assert_figure(result, "metal3_wide_space_um", 0.23)
        self.assert_figure(result, "metal3_wide_rule_um", 0.24)
        self.assert_figure(result, "metal3_wide_margin_um", -0.01)

    def test_plate_over_long_run(self):
        result = self.check("m4_plate")
        self.assertEqual(result.code, 1)
        self.assert_figure(result, "metal4_wide_space_um", 0.5)
        self.assert_figure(result, "metal4_wide_rule_um", 0.6)
        self.assert_figure(result, "metal4_wide_margin_um", -0.1)
        self.assertIn("M4.f", result.stderr)

    def test_plate_over_short_run(self):
        result = self.check("m4_plate_short")
        self.assertEqual(result.code, 0, result.stderr)
        self.assert_figure(result, "metal4_wide_rule_um", 0.24)
        self.assert_figure(result, "metal4_wide_margin_um", 0.26)

    def test_topmetal2(self):
        result = self.check("tm2_broken")
        self.assertEqual(result.code, 1)
        self.assert_figure(result, "topmetal2_wide_space_um", 4.5)
        self.assert_figure(result, "topmetal2_wide_margin_um", -0.5)
        self.assertIn("TM2.bR", result.stderr)

    def test_topmetal2_under_inductor(self):
        result = self.check("tm2_ind")
        self.assertEqual(result.code, 0, result.stderr)
        self.assertEqual(result.figures["topmetal2_wide_lines"], 0)

    def test_least_margin_over_layers(self):
        for case, metal1, metal2 in (("m1_m2", 0.03, 0.01), ("m2_m1", 0.01, 0.03)):
            with self.subTest(case=case):
                result = self.check(case)
                self.assertEqual(result.code, 0, result.stderr)
                self.assert_figure(result, "metal1_wide_margin_um", metal1)
                self.assert_figure(result, "metal2_wide_margin_um", metal2)
                self.assert_figure(result, "wide_space_margin_um", 0.01)


class BrokenInput(RuleCheckCase):
    def assert_fails(self, result, message):
        self.assertEqual(result.code, 2)
        self.assertEqual(result.figures, {})
        self.assertIn(message, result.stderr)

    def test_missing_gds(self):
        self.assert_fails(self.run_check(Path(self.folder.name) / "absent.gds", "top"), "no such file")

    def test_unreadable_gds(self):
        target = Path(self.folder.name) / "text.gds"
        target.write_text("not a layout\n")
        self.assert_fails(self.run_check(target, "top"), "cannot read")

    def test_cut_gds(self):
        gds, cell = self.gds("m1_met")
        target = Path(self.folder.name) / "cut.gds"
        target.write_bytes(gds.read_bytes()[:100])
        self.assert_fails(self.run_check(target, cell), "cannot read")

    def test_missing_cell(self):
        gds, _ = self.gds("m1_met")
        self.assert_fails(self.run_check(gds, "absent"), "no cell absent")


if __name__ == "__main__":
    unittest.main()
