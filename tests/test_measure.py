"""Tests of the bench measurements"""

import contextlib
import io
import math
import shutil
import tempfile
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

LSB = 1.0 / 256


def table(name, columns):
    return measure.read_table(CASES / name, columns)


class Linearity(unittest.TestCase):
    def test_known_answer(self):
        rows = table("linearity_known.txt", ["code", "vtap", "vout"])
        dnl, inl = measure.linearity(rows["code"], rows["vtap"], rows["vout"])
        self.assertAlmostEqual(dnl, 0.3, delta=0.002)
        self.assertAlmostEqual(inl, 0.4, delta=0.002)

    def test_row_order_does_not_matter(self):
        rows = table("linearity_reversed.txt", ["code", "vtap", "vout"])
        dnl, inl = measure.linearity(rows["code"], rows["vtap"], rows["vout"])
        self.assertAlmostEqual(dnl, 0.3, delta=0.002)
        self.assertAlmostEqual(inl, 0.4, delta=0.002)

    def test_worst_taken_in_both_orders(self):
        codes = [float(code) for code in range(256)]
        ideal = [code * LSB for code in range(256)]
        for first, second in ((0.2, -0.45), (-0.45, 0.2)):
            tap = list(ideal)
            tap[50] += first * LSB
            tap[200] += second * LSB
            dnl, _ = measure.linearity(codes, tap, ideal)
            self.assertAlmostEqual(dnl, 0.45, delta=0.002)

    def test_falling_transfer_fails(self):
        rows = table("linearity_falling.txt", ["code", "vtap", "vout"])
        with self.assertRaises(measure.MeasureError):
            measure.linearity(rows["code"], rows["vtap"], rows["vout"])

    def test_short_sweep_fails(self):
        rows = table("linearity_short.txt", ["code", "vtap", "vout"])
        with self.assertRaises(measure.MeasureError):
            measure.linearity(rows["code"], rows["vtap"], rows["vout"])

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            table("linearity_garbled.txt", ["code", "vtap", "vout"])

    def test_missing_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            table("no_such_table.txt", ["code"])

    def test_missing_column_fails(self):
        with self.assertRaises(measure.MeasureError):
            table("linearity_known.txt", ["code", "vfb"])


class Sweep(unittest.TestCase):
    def figures(self, name):
        rows = table(name, ["v-sweep", "code", "vtap", "vout"])
        codes, tap, out = measure.plateau_codes(rows["v-sweep"], rows["code"], rows["vtap"], rows["vout"])
        return measure.linearity(codes, tap, out)

    def test_codes_read_on_whole_steps(self):
        dnl, inl = self.figures("sweep_known.txt")
        self.assertAlmostEqual(dnl, 0.3, delta=0.002)
        self.assertAlmostEqual(inl, 0.4, delta=0.002)

    def test_missing_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures("sweep_missing_code.txt")

    def test_point_between_codes_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures("sweep_fractional_code.txt")

    def test_bench_folder_reads_the_sweep(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "sweep_known.txt", Path(folder) / "linearity.txt")
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "linearity", "--folder", folder],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["dnl_lsb"]), 0.3, delta=0.002)
        self.assertAlmostEqual(float(figures["inl_lsb"]), 0.4, delta=0.002)


class Transients(unittest.TestCase):
    def setUp(self):
        rows = measure.read_waveform(CASES / "settle_exponential.txt", ["vout"])
        self.time, self.vout = rows["time"], rows["vout"]

    def test_exponential_settles_at_known_time(self):
        # 1 V step, 100 ns time constant, band of half an LSB
        expected = 100e-9 * math.log(1.0 / (0.5 * LSB))
        rising = measure.settle_time(self.time, self.vout, 1e-6, 5e-6, 0.5 * LSB)
        falling = measure.settle_time(self.time, self.vout, 5e-6, 9e-6, 0.5 * LSB)
        self.assertAlmostEqual(rising, expected, delta=4e-9)
        self.assertAlmostEqual(falling, expected, delta=4e-9)

    def test_band_is_not_doubled(self):
        wide = measure.settle_time(self.time, self.vout, 1e-6, 5e-6, LSB)
        self.assertAlmostEqual(wide, 100e-9 * math.log(1.0 / LSB), delta=4e-9)

    def test_slew_rates_and_signs(self):
        rows = measure.read_waveform(CASES / "settle_ramps.txt", ["vout"])
        up = measure.slew_rate(rows["time"], rows["vout"], 1e-6, 5e-6)
        down = measure.slew_rate(rows["time"], rows["vout"], 5e-6, 9e-6)
        self.assertAlmostEqual(up, 2e6, delta=2e4)
        self.assertAlmostEqual(down, -1e6, delta=1e4)

    def test_stuck_output_never_reaches(self):
        # the rising edge ends at 1.3 V, so a target of code 128 is missed, and its time fails every limit
        missed = measure.reached(self.time, self.vout, 1e-6, 5e-6, 0.8, LSB, 4)
        met = measure.reached(self.time, self.vout, 1e-6, 5e-6, 1.3, LSB, 4)
        self.assertEqual(missed, measure.NEVER_S)
        self.assertGreater(missed, 10e-6)
        self.assertLess(met, 1e-6)

    def test_window_outside_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(self.time, self.vout, 1e-6, 20e-6, 0.5 * LSB)

    def test_flat_window_has_no_slew(self):
        with self.assertRaises(measure.MeasureError):
            measure.slew_rate(self.time, self.vout, 0, 0.9e-6)

    def test_backwards_time_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waveform(CASES / "settle_time_backwards.txt", ["vout"])


class WakeFigures(unittest.TestCase):
    """post_wake on records with VOUT rising at 4.5 us, READY at a chosen instant, code 200."""

    TARGET = 0.3 + 200 * LSB

    def run_post(self, rows, header=("time", "v(vout)", "irefh", "irefl", "v(ready)", "v(dvdd)")):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        lines = [" ".join(header)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
        (folder / "wake.txt").write_text("\n".join(lines) + "\n")
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            measure.post_wake(folder, 2e-6, 6.5e-6, 200, 0.3, 1.3)
        figures = {}
        for line in output.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return figures

    def record(self, final, ready_at, lag_lsb=0.0):
        """VOUT settles on final with a 50 ns time constant from 4.5 us, plus a step of lag_lsb
        that holds until 5.5 us; READY rises at ready_at."""
        rows = []
        for step in range(651):
            time = step * 10e-9
            vout = 0.0 if time < 4.5e-6 else final * (1 - math.exp(-(time - 4.5e-6) / 50e-9))
            if 4.5e-6 <= time < 5.5e-6:
                vout += lag_lsb * LSB
            rows.append((time, vout, 0.0, 0.0, 1.2 * (time >= ready_at), 1.2))
        return rows

    def test_output_that_never_reaches_its_code_fails_every_limit(self):
        figures = self.run_post(self.record(self.TARGET - 20 * LSB, 5.2e-6))
        self.assertGreater(figures["wake_us"], 10)
        self.assertAlmostEqual(figures["wake_final_error_lsb"], -20, delta=0.01)
        self.assertAlmostEqual(figures["ready_settled_error_lsb"], 0.0, delta=0.01)

    def test_settled_output_gives_its_time(self):
        figures = self.run_post(self.record(self.TARGET, 5.2e-6))
        expected = 2.5 + 0.05 * math.log(self.TARGET / (0.5 * LSB))
        self.assertAlmostEqual(figures["wake_us"], expected, delta=0.02)

    def test_ready_error_against_the_settled_output(self):
        # the run ends 3 LSB off the code, which the READY figure must not count
        for lag in (0.3, -0.3, 0.6):
            figures = self.run_post(self.record(self.TARGET - 3 * LSB, 5.3e-6, lag))
            self.assertAlmostEqual(figures["ready_settled_error_lsb"], lag, delta=0.01)

    def test_ready_after_the_lag_reads_settled(self):
        figures = self.run_post(self.record(self.TARGET, 5.6e-6, 0.6))
        self.assertAlmostEqual(figures["ready_settled_error_lsb"], 0.0, delta=0.01)

    def test_ready_that_never_rises_fails(self):
        rows = [row[:4] + (0.0, 1.2) for row in self.record(self.TARGET, 5.2e-6)]
        with self.assertRaises(measure.MeasureError):
            self.run_post(rows)

    def test_record_without_ready_fails(self):
        rows = [row[:4] for row in self.record(self.TARGET, 5.2e-6)]
        with self.assertRaises(measure.MeasureError):
            self.run_post(rows, header=("time", "v(vout)", "irefh", "irefl"))


class Excursions(unittest.TestCase):
    def test_overshoot_of_a_ringing_rise(self):
        time = [step * 1e-9 for step in range(1001)]
        level = [0.3 + (1.0 + 0.02 * math.exp(-(t - 100e-9) / 50e-9) if t >= 100e-9 else 0) for t in time]
        self.assertAlmostEqual(measure.excursion(time, level, 0, 1e-6), 0.02, delta=1e-4)

    def test_undershoot_of_a_fall_has_the_same_sign(self):
        time = [step * 1e-9 for step in range(1001)]
        level = [1.3 - (1.0 + 0.03 * math.exp(-(t - 100e-9) / 50e-9) if t >= 100e-9 else 0) for t in time]
        self.assertAlmostEqual(measure.excursion(time, level, 0, 1e-6), 0.03, delta=1e-4)

    def test_clean_edge_has_none(self):
        rows = measure.read_waveform(CASES / "settle_exponential.txt", ["vout"])
        self.assertEqual(measure.excursion(rows["time"], rows["vout"], 1e-6, 5e-6), 0.0)


class PinCharge(unittest.TestCase):
    def setUp(self):
        rows = measure.read_waveform(CASES / "pin_pulses.txt", ["irefh"])
        self.time, self.current = rows["time"], rows["irefh"]

    def test_known_charge_and_peak(self):
        charge, peak = measure.step_charge(self.time, self.current, 1e-6, 2e-6, 0.5e-6)
        self.assertAlmostEqual(charge, 1e-12, delta=0.01e-12)
        self.assertAlmostEqual(peak, 0.2e-3, delta=1e-6)

    def test_negative_pulse_keeps_its_sign(self):
        charge, peak = measure.step_charge(self.time, self.current, 3e-6, 4e-6, 0.5e-6)
        self.assertAlmostEqual(charge, -1.5e-12, delta=0.015e-12)
        self.assertAlmostEqual(peak, -0.3e-3, delta=1e-6)

    def test_larger_peak_taken_in_both_orders(self):
        # the larger pulse comes second, then, with the record reversed, first
        forward = measure.step_charge(self.time, self.current, 0.9e-6, 3.9e-6, 0.5e-6)[1]
        backward = measure.step_charge(self.time, self.current[::-1], 0.9e-6, 3.9e-6, 0.5e-6)[1]
        self.assertAlmostEqual(forward, -0.3e-3, delta=1e-6)
        self.assertAlmostEqual(backward, -0.3e-3, delta=1e-6)

    def test_no_time_ahead_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_charge(self.time, self.current, 0, 1e-6, 0.5e-6)


class WhileReady(unittest.TestCase):
    def setUp(self):
        self.time = [step * 10e-9 for step in range(1001)]
        self.target = 0.3 + 255 * LSB

    def record(self, ready_at, errors):
        """VOUT off by each (from, lsb) pair from that instant on, READY high from ready_at."""
        vout, ready = [], []
        for moment in self.time:
            error = 0.0
            for start, lsb in errors:
                if moment >= start:
                    error = lsb
            vout.append(self.target + error * LSB)
            ready.append(1.2 if moment >= ready_at else 0.0)
        return vout, ready

    def test_error_before_ready_is_ignored(self):
        vout, ready = self.record(5e-6, [(0, 3.0), (4e-6, 0.2)])
        worst, duration = measure.worst_while_high(self.time, vout, ready, 0.6, self.target)
        self.assertAlmostEqual(worst / LSB, 0.2, delta=1e-6)
        self.assertAlmostEqual(duration, 5e-6, delta=20e-9)

    def test_early_ready_is_caught_in_both_orders(self):
        for errors in ([(0, -2.0), (6e-6, 0.7)], [(0, 0.7), (6e-6, -2.0)]):
            vout, ready = self.record(5e-6, errors)
            worst, _ = measure.worst_while_high(self.time, vout, ready, 0.6, self.target)
            self.assertAlmostEqual(worst / LSB, 2.0, delta=1e-6)

    def run_ready(self, rows):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "ready.txt").write_text("\n".join(rows) + "\n")
            return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "ready", "--folder", folder,
                                   "--code", "255"], capture_output=True, text=True)

    def test_supply_fall_while_ready_is_counted(self):
        vout, ready = self.record(1e-6, [(0, 0.1), (6e-6, -4.0), (7e-6, 0.2)])
        result = self.run_ready(["time vout ready dvdd"] + [f"{t:.9g} {v:.9g} {r:.9g} 1.2" for t, v, r in zip(self.time, vout, ready)])
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["ready_worst_error_lsb"]), 4.0, delta=1e-3)
        self.assertAlmostEqual(float(figures["ready_high_us"]), 9.0, delta=0.02)

    def test_ready_without_dvdd_column_fails(self):
        vout, ready = self.record(1e-6, [])
        result = self.run_ready(["time vout ready"] + [f"{t:.9g} {v:.9g} {r:.9g}" for t, v, r in zip(self.time, vout, ready)])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no column dvdd", result.stderr)

    def test_ready_never_high_fails(self):
        vout, ready = self.record(20e-6, [])
        with self.assertRaises(measure.MeasureError):
            measure.worst_while_high(self.time, vout, ready, 0.6, self.target)


class FallingTrip(unittest.TestCase):
    def sweep(self, trip):
        """AVDD from 3.6 V down in 10 mV steps, BGOOD high down to trip, the error growing as AVDD falls."""
        supply = [round(3.6 - 0.01 * step, 6) for step in range(141)]
        good = [level if level >= trip else 0.0 for level in supply]
        error = [-0.2 - (3.6 - level) for level in supply]
        return supply, good, error

    def test_trip_and_error_at_it(self):
        supply, good, error = self.sweep(2.6)
        trip, worst = measure.falling_trip(supply, good, error)
        self.assertAlmostEqual(trip, 2.6, delta=1e-9)
        self.assertAlmostEqual(worst, -1.2, delta=1e-9)

    def test_rising_sweep_fails(self):
        supply, good, error = self.sweep(2.6)
        with self.assertRaises(measure.MeasureError):
            measure.falling_trip(supply[::-1], good[::-1], error[::-1])

    def test_bgood_that_never_falls_fails(self):
        supply, good, error = self.sweep(2.0)
        with self.assertRaises(measure.MeasureError):
            measure.falling_trip(supply, good, error)

    def test_bgood_low_from_the_start_fails(self):
        supply, good, error = self.sweep(3.7)
        with self.assertRaises(measure.MeasureError):
            measure.falling_trip(supply, good, error)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "falling.txt").write_text("v-sweep v(avdd) v(bgood)\n3.6 3.6 3.6\n")
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "ready_dc", "--folder", folder],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no column error_lsb", result.stderr)


class Ramp(unittest.TestCase):
    def sweep(self, trip, headroom):
        """VOUT 20 LSB low below headroom, 0.4 LSB low above it; BGOOD rising at trip."""
        supply = [1.8 + 0.005 * step for step in range(241)]
        target = 0.3 + 255 * LSB
        good = [level if level >= trip else 0.0 for level in supply]
        value = [target - (20.4 * LSB if level < headroom else 0.4 * LSB) for level in supply]
        value[-20:] = [level + 0.1 * LSB for level in value[-20:]]
        return supply, good, value, target

    def test_trip_above_headroom(self):
        # the static 0.3 to 0.4 LSB error is no headroom loss; only the change against the top counts
        supply, good, value, target = self.sweep(2.6, 2.4)
        trip, worst, headroom = measure.ramp_figures(supply, good, value, 0.5 * LSB)
        self.assertAlmostEqual(trip, 2.6, delta=0.003)
        self.assertAlmostEqual(headroom, 2.4, delta=0.003)
        self.assertAlmostEqual(worst / LSB, 0.1, delta=1e-6)

    def test_trip_below_headroom_is_caught(self):
        supply, good, value, target = self.sweep(2.3, 2.4)
        trip, worst, headroom = measure.ramp_figures(supply, good, value, 0.5 * LSB)
        self.assertAlmostEqual(trip - headroom, -0.1, delta=0.006)
        self.assertAlmostEqual(worst / LSB, 20.1, delta=1e-6)

    def test_no_trip_fails(self):
        supply, good, value, target = self.sweep(9.0, 2.4)
        with self.assertRaises(measure.MeasureError):
            measure.ramp_figures(supply, good, value, 0.5 * LSB)

    def test_falling_supply_fails(self):
        supply, good, value, target = self.sweep(2.6, 2.4)
        with self.assertRaises(measure.MeasureError):
            measure.ramp_figures(supply[::-1], good[::-1], value[::-1], 0.5 * LSB)


class CodeErrors(unittest.TestCase):
    def test_worst_of_two_codes_in_both_orders(self):
        rows = measure.read_waveform(CASES / "function_two_codes.txt", ["vout"])
        for samples in ([(0.5e-6, 64), (1.5e-6, 192)], [(1.5e-6, 192), (0.5e-6, 64)]):
            worst = measure.worst_code_error(rows["time"], rows["vout"], samples, 0.3, 1.3)
            self.assertAlmostEqual(worst, 0.7, delta=0.001)

    def test_wrong_code_is_large(self):
        rows = measure.read_waveform(CASES / "function_two_codes.txt", ["vout"])
        worst = measure.worst_code_error(rows["time"], rows["vout"], [(0.5e-6, 65)], 0.3, 1.3)
        self.assertAlmostEqual(worst, 0.7, delta=0.001)

    def test_sample_outside_run_fails(self):
        rows = measure.read_waveform(CASES / "function_two_codes.txt", ["vout"])
        with self.assertRaises(measure.MeasureError):
            measure.worst_code_error(rows["time"], rows["vout"], [(3e-6, 64)], 0.3, 1.3)


class CommandLine(unittest.TestCase):
    def run_measure(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *arguments],
                              capture_output=True, text=True)

    def test_missing_folder_fails(self):
        done = self.run_measure("linearity", "--folder", str(CASES / "absent"))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_missing_window_fails(self):
        done = self.run_measure("settle", "--folder", str(CASES), "--rise", "1e-6")
        self.assertNotEqual(done.returncode, 0)

    def test_garbled_schedule_fails(self):
        done = self.run_measure("function", "--folder", str(CASES), "--schedule", "1e-6:sixty")
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
