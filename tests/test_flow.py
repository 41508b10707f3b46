"""Tests of the flow figures"""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_report  # noqa: E402
from flow_report import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run_report(timing, route_log="flow_route_clean.txt", drc_report="flow_drc_empty.txt"):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_report.py"),
                           "--timing", *(str(CASES / name) for name in timing),
                           "--route-log", str(CASES / route_log), "--drc-report", str(CASES / drc_report)],
                          capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


class Slacks(unittest.TestCase):
    def test_each_corner_is_read(self):
        slacks = flow_report.corner_slacks(case("flow_known.txt"))
        self.assertEqual(slacks, {"slow": (-0.3, 0.42), "fast": (12.5, 0.115)})

    def test_worst_of_slow_then_fast(self):
        self.assertEqual(flow_report.worst_slacks(case("flow_known.txt")), (-0.3, 0.115))

    def test_worst_of_fast_then_slow(self):
        self.assertEqual(flow_report.worst_slacks(case("flow_reversed.txt")), (-0.3, 0.115))

    def test_picoseconds_become_nanoseconds(self):
        setup, hold = flow_report.worst_slacks(case("flow_ps.txt"))
        self.assertAlmostEqual(setup, -0.3, places=9)
        self.assertAlmostEqual(hold, 0.115, places=9)

    def test_missing_corner_fails(self):
        with self.assertRaises(FlowError):
            flow_report.worst_slacks(case("flow_missing_corner.txt"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(FlowError):
            flow_report.worst_slacks(case("flow_garbled.txt"))

    def test_unconstrained_corner_fails(self):
        with self.assertRaises(FlowError):
            flow_report.worst_slacks(case("flow_unconstrained.txt"))

    def test_corner_given_twice_fails(self):
        with self.assertRaises(FlowError):
            flow_report.worst_slacks(case("flow_known.txt") + case("flow_known.txt"))

    def test_empty_output_fails(self):
        with self.assertRaises(FlowError):
            flow_report.worst_slacks("")


class Violations(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(flow_report.router_violations(case("flow_route_clean.txt")), 0)
        self.assertEqual(flow_report.router_violations(case("flow_route_left.txt")), 2)

    def test_missing_count_fails(self):
        with self.assertRaises(FlowError):
            flow_report.router_violations(case("flow_route_missing.txt"))

    def test_garbled_count_fails(self):
        with self.assertRaises(FlowError):
            flow_report.router_violations(case("flow_route_garbled.txt"))

    def test_report_entries_count(self):
        self.assertEqual(flow_report.report_violations(case("flow_drc_two.txt")), 2)
        self.assertEqual(flow_report.report_violations(case("flow_drc_empty.txt")), 0)

    def test_garbled_report_fails(self):
        with self.assertRaises(FlowError):
            flow_report.report_violations(case("flow_drc_garbled.txt"))

    def test_larger_of_router_and_report(self):
        self.assertEqual(flow_report.route_violations(case("flow_route_clean.txt"), case("flow_drc_two.txt")), 2)
        self.assertEqual(flow_report.route_violations(case("flow_route_left.txt"), case("flow_drc_empty.txt")), 2)


class Command(unittest.TestCase):
    def test_three_figures(self):
        done = run_report(["flow_known.txt"], "flow_route_left.txt", "flow_drc_empty.txt")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures(done), {"setup_slack_ns": -0.3, "hold_slack_ns": 0.115, "route_violations": 2})

    def test_corners_in_two_files(self):
        with tempfile.TemporaryDirectory() as folder:
            text = case("flow_reversed.txt")
            split = text.index("corner slow")
            Path(folder, "fast.log").write_text(text[:split])
            Path(folder, "slow.log").write_text(text[split:])
            done = run_report([str(Path(folder, "slow.log")), str(Path(folder, "fast.log"))])
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures(done), {"setup_slack_ns": -0.3, "hold_slack_ns": 0.115, "route_violations": 0})

    def test_failures_print_no_figure(self):
        for timing, route_log, drc_report in [
                (["flow_missing_corner.txt"], "flow_route_clean.txt", "flow_drc_empty.txt"),
                (["flow_garbled.txt"], "flow_route_clean.txt", "flow_drc_empty.txt"),
                (["flow_known.txt"], "flow_route_missing.txt", "flow_drc_empty.txt"),
                (["flow_known.txt"], "flow_route_clean.txt", "flow_drc_garbled.txt"),
                (["flow_known.txt"], "flow_route_clean.txt", "absent.txt"),
                (["absent.txt"], "flow_route_clean.txt", "flow_drc_empty.txt")]:
            with self.subTest(timing=timing, route_log=route_log, drc_report=drc_report):
                done = run_report(timing, route_log, drc_report)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")


class Script(unittest.TestCase):
    """flow.sh against a stand-in flow Makefile."""

    def run_flow(self, makefile, work_name="work"):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "orfs").mkdir()
            Path(folder, "orfs", "Makefile").write_text(makefile)
            environment = dict(os.environ, FLOW_HOME=str(Path(folder, "orfs")))
            return subprocess.run(["bash", str(ROOT / "scripts" / "flow.sh"), str(Path(folder, work_name))],
                                  capture_output=True, text=True, env=environment)

    def test_failed_flow_fails(self):
        done = self.run_flow("all:\n\t@echo place failed; exit 1\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("flow failed", done.stderr)

    def test_missing_database_fails(self):
        done = self.run_flow("all:\n\t@echo done\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("6_final.odb is missing", done.stderr)

    def test_source_tree_is_refused(self):
        done = subprocess.run(["bash", str(ROOT / "scripts" / "flow.sh"), str(ROOT / "flow")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
