"""Tests of the logic bench, the reset test and the real-number model"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

LSB = 1.0 / 256
IVERILOG = shutil.which("iverilog")
VVP = shutil.which("vvp")
PARTS = ["model", "rtl", "benches", "tests/faults"]


def figures(done):
    return {name: int(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def run_logic(root, environment=None):
    return subprocess.run([sys.executable, str(Path(root) / "benches" / "logic.py")], capture_output=True, text=True,
                          env=environment)


def copy_project(folder):
    """The parts of the project that the Icarus benches read, copied into a folder."""
    for part in PARTS:
        shutil.copytree(ROOT / part, Path(folder) / part)
    return Path(folder)


class Count(unittest.TestCase):
    def count(self, case, name="failures"):
        return logic.count((CASES / case).read_text(), name)

    def test_known_counts(self):
        self.assertEqual(self.count("logic_pass.log"), 0)
        self.assertEqual(self.count("logic_failures.log"), 3)
        self.assertEqual(self.count("logic_reset.log", "unknown_outputs"), 5)

    def test_missing_line_fails(self):
        with self.assertRaises(logic.LogicError):
            self.count("logic_no_count.log")
        with self.assertRaises(logic.LogicError):
            self.count("logic_pass.log", "unknown_outputs")

    def test_garbled_count_fails(self):
        for case in ("logic_garbled.log", "logic_negative.log"):
            with self.subTest(case=case), self.assertRaises(logic.LogicError):
                self.count(case)

    def test_two_lines_fail(self):
        with self.assertRaises(logic.LogicError):
            self.count("logic_twice.log")


@unittest.skipIf(IVERILOG is None or VVP is None, "Icarus is not on PATH")
class Benches(unittest.TestCase):
    def test_clean_design(self):
        done = run_logic(ROOT)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures(done), {"failures": 0, "unknown_outputs": 0})

    def test_count_of_seven_is_caught(self):
        # SWEN comes one edge early in each of the bench's thirteen wake-ups
        with tempfile.TemporaryDirectory() as folder:
            root = copy_project(folder)
            with open(root / "tests" / "faults" / "sequencer_count_seven.patch") as patch:
                subprocess.run(["patch", "-p1"], cwd=root, stdin=patch, capture_output=True, check=True)
            done = run_logic(root)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures(done), {"failures": 13, "unknown_outputs": 0})

    def test_missing_reset_is_caught(self):
        # READY of both pulvid_seq instances and of the three models stays unknown
        with tempfile.TemporaryDirectory() as folder:
            root = copy_project(folder)
            rtl = root / "rtl" / "pulvid_seq.sv"
            text = rtl.read_text()
            self.assertIn("settled   <= 1'b0;\n", text)
            rtl.write_text(text.replace("settled   <= 1'b0;\n", "", 1))
            done = run_logic(root)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures(done)["unknown_outputs"], 5)
        self.assertGreater(figures(done)["failures"], 0)

    def test_missing_model_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = copy_project(folder)
            (root / "model" / "pulvid.sv").unlink()
            done = run_logic(root)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = copy_project(folder)
            bench = root / "benches" / "logic_tb.sv"
            bench.write_text(bench.read_text().replace("endmodule", "", 1))
            done = run_logic(root)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_missing_tool_fails(self):
        environment = dict(os.environ, PATH="/nonexistent")
        done = run_logic(ROOT, environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("iverilog is not on PATH", done.stderr)

    def test_sorry_with_exit_zero_fails(self):
        # vvp prints SORRY for an unsupported construct, runs nothing and still exits 0
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "vvp"
            fake.write_text("#!/bin/sh\necho 'SORRY: currently only simple signals may be passed to $monitor.'\n"
                            "echo 'failures = 0'\necho 'unknown_outputs = 0'\n")
            fake.chmod(0o755)
            environment = dict(os.environ, PATH=f"{folder}:{Path(IVERILOG).parent}")
            done = run_logic(ROOT, environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


@unittest.skipIf(IVERILOG is None or VVP is None, "Icarus is not on PATH")
class Model(unittest.TestCase):
    def run_codes(self, *overrides):
        with tempfile.TemporaryDirectory() as folder:
            image = Path(folder) / "codes.vvp"
            arguments = [argument for override in overrides for argument in ("-P", f"pulvid_model_codes.{override}")]
            subprocess.run([IVERILOG, "-g2012", *arguments, "-o", str(image), "model/pulvid.sv", "rtl/pulvid_seq.sv",
                            "benches/model_codes.sv"], cwd=ROOT, capture_output=True, text=True, check=True)
            done = subprocess.run([VVP, "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
        volts = {}
        for line in done.stdout.splitlines():
            if line.startswith("code = "):
                words = line.split()
                volts[int(words[2])] = float(words[5])
        return done, volts

    def test_ideal_transfer(self):
        done, volts = self.run_codes()
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertEqual(sorted(volts), [0, 1, 15, 16, 17, 63, 64, 127, 128, 129, 191, 200, 239, 240, 254, 255])
        for code, vout in volts.items():
            self.assertAlmostEqual(vout, 0.3 + code * LSB, delta=1e-7, msg=f"code {code}")

    def test_offset_gains_and_deviations(self):
        done, volts = self.run_codes('INL_FILE="tests/cases/inl_known.txt"', "OFFSET_V=0.002", "BUFFER_GAIN=0.99",
                                     "STRING_GAIN=1.01")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        for code, deviation in ((0, 0.125), (1, 0.0), (128, 0.5), (255, -0.25)):
            tap = 0.3 + 1.01 * code * LSB + deviation * LSB
            self.assertAlmostEqual(volts[code], 0.002 + 0.99 * tap, delta=1e-7, msg=f"code {code}")

    def test_bad_deviation_files_stop(self):
        for case in ("inl_short.txt", "inl_long.txt", "inl_garbled.txt", "inl_missing.txt"):
            with self.subTest(case=case):
                done, volts = self.run_codes(f'INL_FILE="tests/cases/{case}"')
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("FATAL", done.stdout + done.stderr)
                self.assertEqual(volts, {})


if __name__ == "__main__":
    unittest.main()
