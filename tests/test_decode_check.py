"""Tests of the decoder checks"""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import decode_check  # noqa: E402
from measure import MeasureError  # noqa: E402

STEPS = "0:0,100e-9:17,200e-9:0"


def run_check(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "decode_check.py"), *arguments],
                          capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def in_folder(case, name, *arguments):
    """Run the check on a case copied in under the name its bench writes."""
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(CASES / case, Path(folder) / name)
        return run_check(*arguments, "--folder", folder)


class Selects(unittest.TestCase):
    def test_odd_rows_run_right_to_left(self):
        self.assertEqual(decode_check.selects(0), (0, 0))
        self.assertEqual(decode_check.selects(17), (1, 14))
        self.assertEqual(decode_check.selects(128), (8, 0))
        self.assertEqual(decode_check.selects(159), (9, 0))
        self.assertEqual(decode_check.selects(255), (15, 0))


class OneHot(unittest.TestCase):
    def errors(self, case):
        done = in_folder(case, "decode.txt", "onehot")
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done)["decode_errors"]

    def test_clean_decoder_has_no_errors(self):
        self.assertEqual(self.errors("decode_known.txt"), 0)

    def test_swapped_rows_give_32_errors(self):
        self.assertEqual(self.errors("decode_rows_8_9_swapped.txt"), 32)

    def test_off_rail_outputs_are_errors(self):
        # a mid-level output and two 15 % off their rails; two within 10 % pass
        self.assertEqual(self.errors("decode_off_rail.txt"), 3)

    def test_missing_code_fails(self):
        done = in_folder("decode_missing_code.txt", "decode.txt", "onehot")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_table_fails(self):
        done = in_folder("decode_garbled.txt", "decode.txt", "onehot")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_missing_table_fails(self):
        done = run_check("onehot", "--folder", str(CASES / "absent"))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


class Gap(unittest.TestCase):
    def gap(self, case, steps=STEPS):
        done = in_folder(case, "decode_gap.txt", "gap", "--steps", steps)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures(done)

    def test_known_gaps_and_delay(self):
        result = self.gap("gap_known.txt")
        self.assertAlmostEqual(result["gap_row_ns"], 3.0, delta=0.01)
        self.assertAlmostEqual(result["gap_col_ns"], 4.0, delta=0.01)
        self.assertAlmostEqual(result["gap_ns"], 3.0, delta=0.01)
        # last pin edge 102.5 ns, new column at 90 % 117.4 ns
        self.assertAlmostEqual(result["decode_delay_ns"], 14.9, delta=0.01)

    def test_worst_taken_in_both_orders(self):
        result = self.gap("gap_reversed.txt")
        self.assertAlmostEqual(result["gap_row_ns"], 3.0, delta=0.01)
        self.assertAlmostEqual(result["gap_col_ns"], 4.0, delta=0.01)
        self.assertAlmostEqual(result["decode_delay_ns"], 14.9, delta=0.01)

    def test_overlap_is_negative(self):
        result = self.gap("gap_overlap.txt")
        self.assertAlmostEqual(result["gap_row_ns"], -2.0, delta=0.01)
        self.assertAlmostEqual(result["gap_ns"], -2.0, delta=0.01)

    def test_wrong_final_code_fails(self):
        done = in_folder("gap_known.txt", "decode_gap.txt", "gap", "--steps", "0:0,100e-9:18,200e-9:0")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_step_without_pin_edge_fails(self):
        done = in_folder("gap_known.txt", "decode_gap.txt", "gap", "--steps", "0:0,50e-9:0,100e-9:17,200e-9:0")
        self.assertNotEqual(done.returncode, 0)

    def test_garbled_steps_fail(self):
        done = in_folder("gap_known.txt", "decode_gap.txt", "gap", "--steps", "0:0,1e-7:seventeen")
        self.assertNotEqual(done.returncode, 0)

    def test_missing_steps_fail(self):
        done = in_folder("gap_known.txt", "decode_gap.txt", "gap")
        self.assertNotEqual(done.returncode, 0)

    def test_missing_waveform_fails(self):
        done = run_check("gap", "--steps", STEPS, "--folder", str(CASES / "absent"))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_no_select_closing_fails(self):
        time = [0.0, 1e-7, 2e-7]
        lines = {line: [(0.0, 2e-7)] if line == 0 else [] for line in range(16)}
        self.assertIsNone(decode_check.least_gap(time, lines))


class Sources(unittest.TestCase):
    def test_sweep_tables_hold_every_code(self):
        text = "\n".join(decode_check.sweep_sources())
        self.assertEqual(text.count("pwl(v(code)"), 8)
        self.assertIn("BDB7 db7_src 0 V = {vdd} - v(d7_src)", text)

    def test_steps_match_the_pins(self):
        steps, _ = decode_check.schedule()
        self.assertEqual(len(steps), len(decode_check.ALIGNED_STEPS) + len(decode_check.SKEWED_STEPS))
        parsed = decode_check.parse_steps(decode_check.steps_text())
        self.assertEqual(parsed[1], (decode_check.RELEASE, decode_check.HELD_CODE))
        self.assertEqual([code for _, code in parsed[2:]], [code for _, code, _ in steps])


if __name__ == "__main__":
    unittest.main(verbosity=2)
