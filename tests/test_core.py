"""Tests of the core bench: its select tables and its DNL"""

import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "core_dnl.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "spice"))

import core_dnl  # noqa: E402
import core_select  # noqa: E402
import gen_pulvid_core  # noqa: E402

LSB = 1.0 / 255


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


class Dnl(unittest.TestCase):
    def test_known_answer(self):
        taps = core_dnl.read_taps(CASES / "core_known.txt")
        self.assertAlmostEqual(core_dnl.worst_dnl(taps), 0.3, delta=0.003)

    def test_known_answer_printed(self):
        done = run_script(str(CASES / "core_known.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        match = re.fullmatch(r"dnl_lsb = (\S+)\n", done.stdout)
        self.assertIsNotNone(match, done.stdout)
        self.assertAlmostEqual(float(match.group(1)), 0.3, delta=0.003)

    def test_rows_in_any_order(self):
        taps = core_dnl.read_taps(CASES / "core_reversed.txt")
        self.assertAlmostEqual(core_dnl.worst_dnl(taps), 0.3, delta=0.003)

    def test_worst_taken_in_both_orders(self):
        for first, second in ((0.2, -0.45), (-0.45, 0.2), (0.45, -0.2), (-0.2, 0.45)):
            taps = [code * LSB for code in range(256)]
            taps[50] += first * LSB
            taps[200] += second * LSB
            self.assertAlmostEqual(core_dnl.worst_dnl(taps), 0.45, delta=0.0045)

    def test_gain_does_not_matter(self):
        taps = [0.3 + 2.0 * code * LSB for code in range(256)]
        taps[10] += 0.25 * 2.0 * LSB
        self.assertAlmostEqual(core_dnl.worst_dnl(taps), 0.25, delta=0.0025)


class BrokenTables(unittest.TestCase):
    def assert_fails(self, name, message):
        done = run_script(str(CASES / name))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn(message, done.stderr)
        with self.assertRaises(core_dnl.DnlError):
            core_dnl.worst_dnl(core_dnl.read_taps(CASES / name))

    def test_missing_file(self):
        self.assert_fails("core_absent.txt", "no such file")

    def test_missing_code(self):
        self.assert_fails("core_missing.txt", "the first 77")

    def test_repeated_code(self):
        self.assert_fails("core_repeated.txt", "code 12 is repeated")

    def test_garbled_number(self):
        self.assert_fails("core_garbled.txt", "line 42")

    def test_no_tap_column(self):
        self.assert_fails("core_no_vtap.txt", "no column vtap")

    def test_falling_taps(self):
        self.assert_fails("core_falling.txt", "do not rise")


class Selects(unittest.TestCase):
    def test_known_codes(self):
        self.assertEqual((core_select.row_of(0), core_select.column_line_of(0)), (0, 0))
        self.assertEqual((core_select.row_of(15), core_select.column_line_of(15)), (0, 15))
        self.assertEqual((core_select.row_of(16), core_select.column_line_of(16)), (1, 15))
        self.assertEqual((core_select.row_of(31), core_select.column_line_of(31)), (1, 0))
        self.assertEqual((core_select.row_of(255), core_select.column_line_of(255)), (15, 0))

    def test_mapping_is_the_schematic_one(self):
        for code in range(256):
            row, column = divmod(code, 16)
            self.assertEqual(core_select.column_line_of(code), gen_pulvid_core.column_of(row, column))

    def test_one_hot_at_every_code(self):
        tables = core_select.tables()
        for code in range(256):
            on = {name for name, pairs in tables.items() if core_select.level(pairs, code) == 1}
            off = {name for name, pairs in tables.items() if core_select.level(pairs, code) == 0}
            self.assertEqual(on, {f"row{core_select.row_of(code)}", f"col{core_select.column_line_of(code)}"}, code)
            self.assertEqual(len(on) + len(off), len(tables), code)

    def test_never_without_a_path(self):
        tables = core_select.tables()
        for step in range(255 * 20 + 1):
            sweep = step / 20
            for kind in ("row", "col"):
                levels = [core_select.level(pairs, sweep) for name, pairs in tables.items() if name.startswith(kind)]
                self.assertEqual(max(levels), 1, f"{kind} at {sweep}")

    def test_deck_holds_the_tables(self):
        deck = (ROOT / "benches" / "core.sp").read_text().splitlines()
        lines = core_select.deck_lines()
        start = deck.index(lines[0])
        self.assertEqual(deck[start:start + len(lines)], lines)


if __name__ == "__main__":
    unittest.main()
