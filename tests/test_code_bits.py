"""Tests of the linearity bench's code sweep"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import code_bits  # noqa: E402


class Order(unittest.TestCase):
    def test_every_code_once(self):
        self.assertEqual(sorted(code_bits.ORDER), list(range(256)))

    def test_one_bit_a_step(self):
        flips = [bin(now ^ after).count("1") for now, after in zip(code_bits.ORDER, code_bits.ORDER[1:])]
        self.assertEqual(set(flips), {1})

    def test_fold_bit_changes_once(self):
        changes = sum(1 for now, after in zip(code_bits.ORDER, code_bits.ORDER[1:]) if (now ^ after) & 16)
        self.assertEqual(changes, 1)


class Levels(unittest.TestCase):
    def setUp(self):
        self.tables = code_bits.tables()

    def test_whole_steps_carry_the_code(self):
        for step in (0, 1, 17, 100, 128, 255):
            code = code_bits.ORDER[step]
            for index in range(8):
                expected = (code >> index) & 1
                self.assertEqual(code_bits.level_at(self.tables[f"d{index}"], step), expected)
                self.assertEqual(code_bits.level_at(self.tables[f"db{index}"], step), 1 - expected)

    def test_both_lines_low_between_codes(self):
        # the changing bit's lines are both low half way, the others keep their levels
        for step in (0, 16, 127, 254):
            now, after = code_bits.ORDER[step], code_bits.ORDER[step + 1]
            index = (now ^ after).bit_length() - 1
            self.assertEqual(code_bits.level_at(self.tables[f"d{index}"], step + 0.5), 0)
            self.assertEqual(code_bits.level_at(self.tables[f"db{index}"], step + 0.5), 0)
            other = (index + 1) % 8
            self.assertEqual(code_bits.level_at(self.tables[f"d{other}"], step + 0.5), (now >> other) & 1)

    def test_deck_records_the_code_read(self):
        lines = code_bits.deck_lines()
        read = [line for line in lines if line.startswith("BREAD ")]
        self.assertEqual(len(read), 1)
        pairs = read[0].split("pwl(v(code), ")[1].rstrip(")").split(", ")
        values = [float(value) for value in pairs]
        self.assertEqual(values[0::2], [float(step) for step in range(256)])
        self.assertEqual(values[1::2], [float(code) for code in code_bits.ORDER])


if __name__ == "__main__":
    unittest.main()
