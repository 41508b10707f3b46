"""Tests of the code-step glitch measurement"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import glitch  # noqa: E402
import measure  # noqa: E402

LSB = 1.0 / 256
LOW = 0.3
SPACING = 1e-6
HOLD = 250e-9
HIGH_LEVEL = 3.3


def schedule_text(spacing=SPACING, leave_out=None):
    """Each row boundary up and down, with a jump to the next, as the bench steps them."""
    pairs, instant = [(0.0, 15)], spacing
    for boundary in range(16, 256, 16):
        if pairs[-1][1] != boundary - 1:
            pairs.append((instant, boundary - 1))
            instant += spacing
        for code in (boundary, boundary - 1):
            if (pairs[-1][1], code) != leave_out:
                pairs.append((instant, code))
                instant += spacing
    return ",".join(f"{moment:.6g}:{code}" for moment, code in pairs), instant


def waveform(schedule, end, dips=None, hold=HOLD, injection=0.0, droop=0.0, stuck=False):
    """VOUT and the switch enable at 1 ns: each step held, then an exponential to the new code.
    dips maps (before, after) to (depth in LSB against the step, width in s) of a triangle at the step,
    and a stuck output stays at the first code."""
    pairs = [(float(instant), int(code)) for instant, code in (pair.split(":") for pair in schedule.split(","))]
    dips = dips or {}
    rows, step = [], 1e-9
    for index in range(int(round(end / step)) + 1):
        moment = index * step
        current = max(number for number, (instant, _) in enumerate(pairs) if instant <= moment + 1e-15)
        instant, code = pairs[current]
        level = LOW + code * LSB
        gate = HIGH_LEVEL
        if current > 0:
            before = pairs[current - 1][1]
            elapsed = moment - instant
            start_level = LOW + before * LSB
            direction = 1 if code > before else -1
            if elapsed < hold:
                gate = 0.0 if 2e-9 < elapsed < hold - 2e-9 else HIGH_LEVEL
                level = start_level + injection * LSB * (elapsed > 2e-9) + droop * LSB * max(0.0, elapsed - 2e-9) / (hold - 2e-9)
            else:
                held = start_level + (injection + droop) * LSB
                level = LOW + code * LSB + (held - LOW - code * LSB) * 2.718281828 ** (-(elapsed - hold) / 30e-9)
            depth, width = dips.get((before, code), (0.0, 0.0))
            if width and elapsed < width:
                level -= direction * depth * LSB * (1 - abs(2 * elapsed / width - 1))
        if stuck:
            level = LOW + pairs[0][1] * LSB
        rows.append(f"{moment:.9e} {level:.9e} {gate:.6e} {HIGH_LEVEL - gate:.6e}")
    return "time v(vout) v(xdut.tg_h) v(xdut.tgb_h)\n" + "\n".join(rows) + "\n"


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_post(self, text, schedule):
        (self.path / "glitch.txt").write_text(text)
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "glitch.py"), "--folder", str(self.path),
                                 "--schedule", schedule], capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        return result, {name: float(value) for name, value in figures.items()}

    def test_known_answer(self):
        # a triangle of 0.4 LSB against 127 to 128, 100 ns wide: 0.5 x 0.4 LSB x 100 ns
        schedule, end = schedule_text()
        result, figures = self.run_post(waveform(schedule, end, {(127, 128): (0.4, 100e-9)}), schedule)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["glitch_lsb"], 0.4, delta=0.005)
        self.assertAlmostEqual(figures["impulse_nvs"], 0.5 * 0.4 * LSB * 100e-9 * 1e9, delta=0.002)
        self.assertAlmostEqual(figures["glitch_rise_lsb"], 0.4, delta=0.005)
        self.assertAlmostEqual(figures["glitch_fall_lsb"], 0.0, delta=0.005)
        self.assertAlmostEqual(figures["hold_min_ns"], 248, delta=1)
        self.assertAlmostEqual(figures["step_error_lsb"], 0.0, delta=0.01)

    def test_factor_of_two(self):
        schedule, end = schedule_text()
        _, single = self.run_post(waveform(schedule, end, {(128, 127): (0.2, 100e-9)}), schedule)
        _, double = self.run_post(waveform(schedule, end, {(128, 127): (0.4, 100e-9)}), schedule)
        self.assertAlmostEqual(double["glitch_lsb"] / single["glitch_lsb"], 2.0, delta=0.02)
        self.assertAlmostEqual(double["impulse_nvs"] / single["impulse_nvs"], 2.0, delta=0.02)
        self.assertAlmostEqual(single["glitch_fall_lsb"], 0.2, delta=0.005)

    def test_swapped_direction(self):
        # the same excursion with the step's direction counts nothing
        time = [index * 1e-9 for index in range(1001)]
        base = [0.8 + (LSB if moment > 0 else 0) for moment in time]
        bump = [level + (0.3 * LSB if 100e-9 < moment < 200e-9 else 0) for level, moment in zip(base, time)]
        against, _ = glitch.wrong_way(time, bump, 0.0, 1e-6, -1)
        along, area = glitch.wrong_way(time, bump, 0.0, 1e-6, 1)
        self.assertAlmostEqual(against / LSB, 1.3, delta=0.01)
        self.assertEqual(along, 0.0)
        self.assertEqual(area, 0.0)

    def test_worst_in_both_orders(self):
        schedule, end = schedule_text()
        for first, second in ((0.3, 0.1), (0.1, 0.3)):
            dips = {(31, 32): (first, 100e-9), (223, 224): (second, 100e-9)}
            _, figures = self.run_post(waveform(schedule, end, dips), schedule)
            self.assertAlmostEqual(figures["glitch_lsb"], 0.3, delta=0.005)

    def test_injection_and_droop(self):
        schedule, end = schedule_text()
        _, figures = self.run_post(waveform(schedule, end, injection=-0.05, droop=0.02), schedule)
        self.assertAlmostEqual(figures["injection_lsb"], 0.05, delta=0.002)
        self.assertAlmostEqual(figures["droop_lsb"], 0.02, delta=0.002)

    def test_missing_step_fails(self):
        schedule, end = schedule_text(leave_out=(128, 127))
        result, _ = self.run_post(waveform(schedule, end), schedule)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("128 to 127", result.stderr)

    def test_switch_that_never_closes_fails(self):
        schedule, end = schedule_text()
        result, _ = self.run_post(waveform(schedule, end, hold=2 * SPACING), schedule)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("does not close", result.stderr)

    def test_stuck_output_fails(self):
        schedule, end = schedule_text()
        result, _ = self.run_post(waveform(schedule, end, stuck=True), schedule)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not one code", result.stderr)

    def test_missing_file_fails(self):
        schedule, _ = schedule_text()
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "glitch.py"), "--folder", str(self.path),
                                 "--schedule", schedule], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_file_fails(self):
        schedule, _ = schedule_text()
        result, _ = self.run_post((CASES / "glitch_garbled.txt").read_text(), schedule)
        self.assertNotEqual(result.returncode, 0)

    def run_part(self, text, part):
        (self.path / "glitch.txt").write_text(text)
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "glitch.py"), "--folder", str(self.path),
                                 "--part", str(part)], capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        return result, {name: float(value) for name, value in figures.items()}

    def test_parts_cover_every_boundary_once(self):
        boundaries = [code for part in range(1, glitch.PARTS + 1) for code in glitch.part_boundaries(part)]
        self.assertEqual(boundaries, list(range(16, 256, 16)))
        self.assertEqual(glitch.part_schedule(2).split(",")[:4], ["0:95", "3.6e-06:96", "4.4e-06:95", "5.2e-06:111"])
        self.assertAlmostEqual(glitch.part_end(3), 14.8e-6, delta=1e-12)

    def test_part_known_answer(self):
        # a dip of 0.3 LSB against 128 to 127 counts in part 2, which holds that boundary, and not in part 1
        for part, expected in ((2, 0.3), (1, 0.0), ("2.0", 0.3)):
            schedule = glitch.part_schedule(int(float(part)))
            result, figures = self.run_part(waveform(schedule, glitch.part_end(int(float(part))), {(128, 127): (0.3, 100e-9)}), part)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["glitch_lsb"], expected, delta=0.005)
            self.assertAlmostEqual(figures["glitch_fall_lsb"], expected, delta=0.005)

    def test_part_run_of_another_part_fails(self):
        # the waveform of part 1 read as part 3 steps the same way at the same instants, but at other codes
        schedule = glitch.part_schedule(1)
        result, _ = self.run_part(waveform(schedule, glitch.part_end(1)), 3)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("-160 LSB away from code 176", result.stderr)

    def test_wrong_part_fails(self):
        for part in (0, 4, "two", "1.5"):
            result, _ = self.run_part(waveform("0:15,1e-6:16", 2e-6), part)
            self.assertNotEqual(result.returncode, 0)

    def test_boundaries_of_a_short_schedule(self):
        schedule = "0:127,1e-06:128,2e-06:127"
        (self.path / "glitch.txt").write_text(waveform(schedule, 3e-6, {(127, 128): (0.25, 100e-9)}))
        command = [sys.executable, str(ROOT / "benches" / "glitch.py"), "--folder", str(self.path), "--schedule", schedule]
        result = subprocess.run(command + ["--boundaries", "128"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("glitch_lsb = 0.25", result.stdout)
        for wrong in ([], ["--boundaries", "128,144"], ["--boundaries", "120"], ["--boundaries", "x"]):
            self.assertNotEqual(subprocess.run(command + wrong, capture_output=True, text=True).returncode, 0)
        part_with_boundaries = [sys.executable, str(ROOT / "benches" / "glitch.py"), "--folder", str(self.path),
                                "--part", "2", "--boundaries", "128"]
        self.assertNotEqual(subprocess.run(part_with_boundaries, capture_output=True, text=True).returncode, 0)

    def test_garbled_schedule_fails(self):
        for text in ("0:15,1e-6", "0:15,1e-6:sixteen", "1e-6:15,2e-6:16", "0:15,2e-6:16,1e-6:15", "0:15,1e-6:256"):
            with self.assertRaises(measure.MeasureError):
                glitch.parse_schedule(text)


if __name__ == "__main__":
    unittest.main()
