"""Tests of the crossings record"""

import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

MET = """settle fast_cold: settle_us=0.41, slew_rise_vus=6.2
row settle, met on the schematic: 0.41 us (at most 2) at fast_cold
Not a sign-off. Schematic of pulvid_buffer; runs in build/signoff/x
"""
MISSED = """stability sf_cold: pm_deg=48.1
row stability, missed on the schematic: 48.1 deg (at least 50) at sf_cold
"""
STOPPED = """wake fast_cold: ngspice: Error: timestep too small; see build/signoff/x/run.log
"""


class Parse(unittest.TestCase):
    def test_figures_and_met_row(self):
        figures, rows, failure = crossings.parse("settle", "fast_cold", MET)
        self.assertEqual(figures, {"settle_us": "0.41", "slew_rise_vus": "6.2"})
        self.assertEqual(rows[0][:2], ("settle", "met on the schematic"))
        self.assertIsNone(failure)

    def test_missed_row_is_kept(self):
        figures, rows, failure = crossings.parse("stability", "sf_cold", MISSED)
        self.assertEqual(figures["pm_deg"], "48.1")
        self.assertTrue(rows[0][1].startswith("missed"))

    def test_stopped_run_is_a_failure(self):
        figures, rows, failure = crossings.parse("wake", "fast_cold", STOPPED)
        self.assertEqual(figures, {})
        self.assertIn("timestep too small", failure)

    def test_other_corner_is_not_taken(self):
        figures, rows, failure = crossings.parse("settle", "sf_hot", MET)
        self.assertEqual(figures, {})
        self.assertEqual(failure, "no figures printed")

    def test_empty_output_is_a_failure(self):
        self.assertEqual(crossings.parse("settle", "fast_cold", "")[2], "no figures printed")

    def test_garbled_figure_fails(self):
        with self.assertRaises(crossings.RecordError):
            crossings.parse("settle", "fast_cold", "settle fast_cold: settle_us 0.41\n")


    def test_values_of_a_parameter_are_kept_apart(self):
        output = ("wake slow_cold clk_phase=0: wake_us=3.1\n"
                  "wake slow_cold clk_phase=1.25e-07: ngspice: Error: timestep too small; see build/x\n")
        figures, rows, failure = crossings.parse("wake", "slow_cold", output)
        self.assertEqual(figures, {"clk_phase=0: wake_us": "3.1"})
        self.assertTrue(failure.startswith("clk_phase=1.25e-07: ngspice"))

    def test_mismatch_ranges_are_kept(self):
        output = ("lshift_failsafe_slow fast_hot mismatch: out_max_v=0.051..0.13(sigma 0.032), outb_min_v=3.6\n"
                  "row failsafe_slow_out, met on the schematic: 0.13 V (at most 0.3) at fast_hot sample 5\n")
        figures, rows, failure = crossings.parse("lshift_failsafe_slow", "fast_hot", output)
        self.assertEqual(figures, {"out_max_v": "0.051..0.13(sigma 0.032)", "outb_min_v": "3.6"})
        self.assertEqual(rows[0][:2], ("failsafe_slow_out", "met on the schematic"))
        self.assertIsNone(failure)


class Arguments(unittest.TestCase):
    def test_one_sample_is_refused(self):
        argv = ["crossings.py", "config.toml", "out.rst", "--title", "x", "--runs", "lshift:typical", "--samples", "1"]
        with mock.patch.object(sys, "argv", argv), mock.patch.object(crossings.subprocess, "run") as run:
            with self.assertRaises(SystemExit):
                crossings.main()
        run.assert_not_called()

    def test_missed_row_keeps_the_figures(self):
        output = MISSED
        with mock.patch.object(crossings.subprocess, "run") as run:
            run.return_value = mock.Mock(stdout=output, stderr="", returncode=1)
            bench, corner, figures, rows, failure = crossings.run("config.toml", "stability", "sf_cold")
        self.assertEqual(figures, {"pm_deg": "48.1"})
        self.assertTrue(rows[0][1].startswith("missed"))
        self.assertIsNone(failure)

    def test_exit_without_output_fails(self):
        with mock.patch.object(crossings.subprocess, "run") as run:
            run.return_value = mock.Mock(stdout="", stderr="SIGNOFF ERROR: no such bench", returncode=2)
            bench, corner, figures, rows, failure = crossings.run("config.toml", "stability", "sf_cold")
        self.assertIsNotNone(failure)

    def test_samples_reach_signoff(self):
        with mock.patch.object(crossings.subprocess, "run") as run:
            run.return_value = mock.Mock(stdout="lshift typical mismatch: tpd_rise_ns=12..13(sigma 0.4)\n", stderr="", returncode=0)
            bench, corner, figures, rows, failure = crossings.run("config.toml", "lshift", "typical", samples=5)
        command = run.call_args[0][0]
        self.assertEqual(command[command.index("--samples") + 1], "5")
        self.assertEqual(figures, {"tpd_rise_ns": "12..13(sigma 0.4)"})
        self.assertIsNone(failure)

    def test_values_of_a_parameter_run_in_folders_of_their_own(self):
        folders = []
        with mock.patch.object(crossings.subprocess, "run") as run:
            run.return_value = mock.Mock(stdout="glitch typical part=1: glitch_lsb=0.05\n", stderr="", returncode=0)
            for at in (None, "part=1", "part=2"):
                crossings.run("config.toml", "glitch", "typical", at)
                command = run.call_args[0][0]
                folders.append(command[command.index("--out") + 1])
        self.assertEqual(len(set(folders)), 3)
        self.assertTrue(folders[0].endswith("glitch.typical"))
        self.assertTrue(folders[1].endswith("glitch.typical.part_1"))

    def test_reported_rows_are_not_missed(self):
        rows = [("glitch", "met on the schematic", ""), ("glitch_impulse", "measured on the schematic", ""),
                ("glitch_droop", "not measured", ""), ("glitch_midscale", "missed on the schematic", "")]
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "out.rst"
            argv = ["crossings.py", "config.toml", str(out), "--title", "x", "--runs", "glitch:typical"]
            with mock.patch.object(sys, "argv", argv), \
                    mock.patch.object(crossings, "run", return_value=("glitch", "typical", {"glitch_lsb": "0.05"}, rows, None)):
                crossings.main()
            text = out.read_text()
        self.assertIn("Rows missed: glitch at typical: glitch_droop; glitch at typical: glitch_midscale.", text)


class Table(unittest.TestCase):
    def test_failure_and_figures_both_shown(self):
        text = crossings.table([("settle", "fast_cold", {"settle_us": "0.41"}, [], None),
                                ("wake", "fast_cold", {}, [], "timestep too small")])
        self.assertIn("settle_us = 0.41", text)
        self.assertIn("timestep too small", text)


if __name__ == "__main__":
    unittest.main()
