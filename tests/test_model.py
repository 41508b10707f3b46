"""Tests of the model bench's parameter extraction and comparison"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

LSB = model.LSB


class StringParameters(unittest.TestCase):
    def test_known_answer(self):
        gain, inl = model.string_parameters(CASES / "model_core_known.txt")
        self.assertAlmostEqual(gain, 0.995, delta=1e-6)
        self.assertAlmostEqual(inl[0], 0.2, delta=1e-5)
        self.assertAlmostEqual(inl[255], 0.2, delta=1e-5)
        self.assertAlmostEqual(inl[100], 0.5, delta=1e-5)
        self.assertAlmostEqual(inl[101], 0.2, delta=1e-5)

    def test_order_does_not_matter(self):
        self.assertEqual(model.string_parameters(CASES / "model_core_known.txt"),
                         model.string_parameters(CASES / "model_core_reversed.txt"))

    def test_missing_and_repeated_codes_fail(self):
        for name in ("model_core_short.txt", "model_core_repeated.txt", "no_such_file.txt", "core_garbled.txt"):
            with self.subTest(name=name), self.assertRaises((model.ModelError, model.MeasureError)):
                model.string_parameters(CASES / name)


class BufferParameters(unittest.TestCase):
    def test_known_answer(self):
        offset, gain = model.buffer_parameters(CASES / "model_buffer_known.txt")
        self.assertAlmostEqual(offset, -0.0004, delta=1e-7)
        self.assertAlmostEqual(gain, 1.001, delta=1e-7)

    def test_inverting_stage_fails(self):
        with self.assertRaises(model.ModelError):
            model.buffer_parameters(CASES / "model_buffer_inverting.txt")

    def test_line_needs_points(self):
        with self.assertRaises(model.ModelError):
            model.line_fit([0.3, 0.4], [0.3, 0.4])


class StepParameters(unittest.TestCase):
    def test_known_answer(self):
        found = model.step_parameters(CASES / "model_step_known.txt", 1.65)
        self.assertAlmostEqual(found["bgood_delay_us"], 0.25, delta=0.005)
        # the 80 % point lies 0.05 V into the exponential, which takes 1 % off the rate
        self.assertAlmostEqual(found["slew_rise_v_per_us"], 4.95, delta=0.03)
        self.assertAlmostEqual(found["slew_fall_v_per_us"], 2.5, delta=0.03)
        self.assertAlmostEqual(found["tau_ns"], 50.0, delta=2.0)

    def test_no_bias_good_fails(self):
        with self.assertRaises(model.ModelError):
            model.step_parameters(CASES / "model_step_no_bgood.txt", 1.65)

    def test_steps_the_wrong_way_fail(self):
        with self.assertRaises(model.ModelError):
            model.step_parameters(CASES / "model_step_reversed.txt", 1.65)


class Outputs(unittest.TestCase):
    def test_converter_lines(self):
        found = model.macro_outputs((CASES / "model_macro.log").read_text(), [0, 1, 255])
        self.assertEqual(found, {0: 0.300126, 1: 0.304029, 255: 1.29512})

    def test_missing_code_fails(self):
        with self.assertRaises(model.ModelError):
            model.macro_outputs((CASES / "model_macro.log").read_text(), model.FUNCTION_CODES)

    def test_nan_fails(self):
        with self.assertRaises(model.ModelError):
            model.macro_outputs((CASES / "model_macro_garbled.log").read_text(), [0, 1])

    def test_repeated_code_fails(self):
        with self.assertRaises(model.ModelError):
            model.model_outputs("code = 0 vout = 0.3\ncode = 0 vout = 0.3\n", [0])


class WorstDifference(unittest.TestCase):
    def test_picks_the_largest_either_sign(self):
        macro = {0: 0.3, 1: 0.3 + LSB, 2: 0.3 + 2 * LSB}
        for shifts in ((0.1, -0.4, 0.2), (0.4, -0.1, 0.2), (-0.2, 0.1, -0.45)):
            with self.subTest(shifts=shifts):
                modelled = {code: macro[code] + shift * LSB for code, shift in zip(macro, shifts)}
                worst, code = model.worst_difference(modelled, macro)
                expected = max(range(3), key=lambda index: abs(shifts[index]))
                self.assertAlmostEqual(worst, abs(shifts[expected]), delta=1e-9)
                self.assertEqual(code, expected)

    def test_different_codes_fail(self):
        with self.assertRaises(model.ModelError):
            model.worst_difference({0: 0.3}, {1: 0.3})


if __name__ == "__main__":
    unittest.main()
