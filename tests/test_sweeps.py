"""Tests of the sweep summaries and the noise breakdown"""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_datasheet_cases  # noqa: E402
import measure  # noqa: E402
import noise_sum  # noqa: E402
import sweeps  # noqa: E402

PDTEMP = """power_pd typical temp=-40.0 vdd=3.6: ipd_na=-0.0014, idvdd_pd_na=1.5078, vout_pd_mv=1e-07
power_pd typical temp=125.0 vdd=3.6: ipd_na=17.551, idvdd_pd_na=152.46, vout_pd_mv=0.0002
power_pd fast_hot temp=-40.0 vdd=3.6: ngspice: Error: no convergence; see build/sweeps/x/run.log
power_pd fast_hot temp=125.0 vdd=3.6: ipd_na=39.741, idvdd_pd_na=829.05, vout_pd_mv=0.0004
power_pd_low_shunt typical temp=27.0 vdd=3.6: ipd_na=1.1, idvdd_pd_na=4.7, vout_pd_mv=1e-07
Not a sign-off. Schematic of pulvid_lshift; runs in build/sweeps/x/spec
"""

NOISE = ("noise typical: vout_noise_uv=105.87, rppd_density_nv=4.3767, rppd_ohm=1155.8, rppd_4ktr_nv=4.3771, "
         "rppd_ratio=0.99991, vout_v=0.79958, generators=13246, negative_generators=0, generator_sum_ratio=1, "
         "buffer_uv=93.338, core_uv=43.39, bias_uv=24.749, other_uv=1.0879, switch_uv=11.013, "
         "density_1k_nv=108.79, density_100k_nv=46.093\n")


class Midcode(unittest.TestCase):
    def test_spread_known_answer(self):
        figures = sweeps.spread({1: 1.0, 2: 3.0})
        self.assertAlmostEqual(figures["mean"], 2.0)
        # the sample standard deviation, as signoff's 3sigma statistic takes it, not the population one (1.0)
        self.assertAlmostEqual(figures["sigma"], math.sqrt(2))
        self.assertAlmostEqual(figures["low"], 2 - 3 * math.sqrt(2))
        self.assertAlmostEqual(figures["high"], 2 + 3 * math.sqrt(2))

    def test_worst_taken_in_both_orders(self):
        for values in ({1: -6.2, 2: 6.5, 3: 0.1}, {1: 6.5, 2: -6.2, 3: 0.1}):
            worst = sweeps.spread(values)["worst"][0]
            self.assertEqual(worst, 6.5)
        for values in ({1: -6.7, 2: 6.5}, {1: 6.5, 2: -6.7}):
            self.assertEqual(sweeps.spread(values)["worst"][0], -6.7)

    def test_samples_from_run_folders(self):
        samples, failed = sweeps.read_samples(CASES / "midcode_known", 6)
        self.assertEqual(failed, [])
        figures = sweeps.spread({number: printed["error_mv"] for number, printed in samples.items()})
        self.assertEqual(figures["count"], 6)
        self.assertAlmostEqual(figures["mean"], 1 / 6)
        self.assertAlmostEqual(figures["sigma"], 4.176442, delta=1e-5)
        self.assertEqual(figures["worst"], (6.5, 4))
        self.assertEqual(figures["beyond"], 2)
        self.assertAlmostEqual(samples[2]["tap_error_mv"], -0.5)
        self.assertAlmostEqual(samples[2]["buffer_offset_mv"], -1.5)

    def test_failed_and_absent_samples_are_counted(self):
        samples, failed = sweeps.read_samples(CASES / "midcode_failed", 5)
        self.assertEqual(sorted(samples), [1, 3, 4])
        self.assertEqual(failed, [2, 5])
        text, _ = sweeps.midcode_summary(["signoff", "sim"], samples, failed, 5)
        self.assertIn("3 of 5", text)
        self.assertIn("sample 2, sample 5", text)

    def test_garbled_or_missing_run_fails(self):
        with self.assertRaises(sweeps.SweepError):
            sweeps.read_samples(CASES / "midcode_garbled", 3)
        with self.assertRaises(sweeps.SweepError):
            sweeps.read_samples(CASES / "no_such_run", 3)

    def test_signoff_figures_must_agree(self):
        error = sweeps.spread({1: 1.0, 2: 3.0})
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "spec").mkdir()
            path = Path(folder) / "spec" / "values.csv"
            rows = "row,where,value,unit,netlist\n"
            path.write_text(rows + f"midcode_error,x,{error['high']!r},mV,schematic\nmidcode_error,x,{error['low']!r},mV,schematic\n")
            sweeps.check_against_signoff(folder, error)
            path.write_text(rows + f"midcode_error,x,{error['high']!r},mV,schematic\nmidcode_error,x,-1.0,mV,schematic\n")
            with self.assertRaises(sweeps.SweepError):
                sweeps.check_against_signoff(folder, error)
            path.write_text(rows + "midcode_error,x,one,mV,schematic\n")
            with self.assertRaises(sweeps.SweepError):
                sweeps.check_against_signoff(folder, error)

    def test_existing_folder_is_refused(self):
        with self.assertRaises(sweeps.SweepError):
            sweeps.simulate(["signoff", "sim"], CASES / "midcode_known")


class Printed(unittest.TestCase):
    def test_pdtemp_points_and_failures(self):
        records, missing, failures = sweeps.pdtemp_records(PDTEMP, ["typical", "fast_hot"], [-40.0, 125.0])
        self.assertEqual(records, [("typical", -40.0, 3.6, -0.0014, 1.5078), ("typical", 125.0, 3.6, 17.551, 152.46),
                                   ("fast_hot", 125.0, 3.6, 39.741, 829.05)])
        self.assertEqual(missing, ["fast_hot at -40 C"])
        self.assertEqual(list(failures), ["power_pd fast_hot temp=-40.0 vdd=3.6"])

    def test_other_benches_are_not_read(self):
        # another bench's line at a point of the sweep neither fills nor spoils it
        records, missing, _ = sweeps.pdtemp_records(PDTEMP, ["typical"], [27.0])
        self.assertEqual((records, missing), ([], ["typical at 27 C"]))

    def test_pdtemp_summary(self):
        records, missing, failures = sweeps.pdtemp_records(PDTEMP, ["typical", "fast_hot"], [-40.0, 125.0])
        text = sweeps.pdtemp_summary(["signoff", "sim"], records, missing, failures)
        self.assertIn("     - 39.74\n     - 829\n", text)
        self.assertIn("Points with no figure: fast_hot at -40 C.", text)
        self.assertIn("Run power_pd fast_hot temp=-40.0 vdd=3.6 failed", text)

    def test_pdtemp_csv_reads_back(self):
        records, _, _ = sweeps.pdtemp_records(PDTEMP, ["typical"], [-40.0, 125.0])
        import datasheet_plots
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pdtemp.csv"
            sweeps.write_pdtemp_csv(path, records)
            self.assertEqual(path.read_text().splitlines()[0], ",".join(sweeps.PD_COLUMNS))
            sweep, supply = datasheet_plots.read_pdtemp(path)
        self.assertEqual(sweep["typical"], [(-40.0, -0.0014, 1.5078), (125.0, 17.551, 152.46)])
        self.assertEqual(supply, 3.6)

    def test_garbled_figure_fails(self):
        with self.assertRaises(sweeps.SweepError):
            sweeps.parse_output("power_pd", "power_pd typical temp=27.0 vdd=3.6: ipd_na=9.8x\n")
        with self.assertRaises(sweeps.SweepError):
            sweeps.pdtemp_records("power_pd typical temp=27.0 vdd=3.6: idvdd_pd_na=4.9\n", ["typical"], [27.0])

    def test_noise_figures(self):
        values = sweeps.noise_figures(NOISE, "typical")
        self.assertEqual(values["vout_noise_uv"], 105.87)
        self.assertEqual(sweeps.noise_problems(values), [])
        text, problems = sweeps.noise_summary(["signoff", "sim"], values, "typical")
        self.assertIn("105.9 uV rms", text)
        self.assertEqual(problems, [])

    def test_noise_problems(self):
        values = sweeps.noise_figures(NOISE, "typical")
        self.assertEqual(len(sweeps.noise_problems(dict(values, rppd_ratio=0.5))), 1)
        self.assertEqual(len(sweeps.noise_problems(dict(values, negative_generators=2))), 1)
        self.assertEqual(len(sweeps.noise_problems(dict(values, generator_sum_ratio=1.4))), 1)

    def test_noise_without_figures_fails(self):
        with self.assertRaises(sweeps.SweepError):
            sweeps.noise_figures(NOISE.replace(", density_100k_nv=46.093", ""), "typical")
        with self.assertRaises(sweeps.SweepError):
            sweeps.noise_figures("noise typical: ngspice: Error: singular matrix; see build/x/run.log\n", "typical")


class Noise(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.raw = Path(cls.folder.name)
        make_datasheet_cases.write_noise_cases(cls.raw)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_generators_and_shares(self):
        found, total = noise_sum.generators(noise_sum.read_raw(self.raw / "noise_known.raw"))
        self.assertEqual(total, 13e-6)
        # the device sums of xm9 and of the load are left out, both flicker entries of xm9 kept
        self.assertEqual(len(found), 5)
        shares = noise_sum.shares(found)
        self.assertAlmostEqual(shares["buffer"], 5e-6)
        self.assertAlmostEqual(shares["core"], 12e-6)
        self.assertAlmostEqual(shares["switch"], 4e-6)
        self.assertAlmostEqual(shares["other"], 0.0)
        self.assertAlmostEqual(shares["all"] / total, 1.0)

    def test_nan_generator_is_found(self):
        found, _ = noise_sum.generators(noise_sum.read_raw(self.raw / "noise_negative.raw"))
        bad = [name for name, value in found if not value >= 0]
        self.assertEqual(bad, ["n.xdut.xbuf.xm21.nsg13_hv_nmos_idid"])

    def test_broken_rawfiles_fail(self):
        with self.assertRaises(measure.MeasureError):
            noise_sum.generators(noise_sum.read_raw(self.raw / "noise_no_total.raw"))
        with self.assertRaises(measure.MeasureError):
            noise_sum.read_raw(CASES / "noise_spectrum_known.txt")
        with self.assertRaises(measure.MeasureError):
            noise_sum.read_raw(self.raw / "no_such.raw")

    def test_density(self):
        table = measure.read_table(CASES / "noise_spectrum_known.txt", ["frequency", "onoise_spectrum"])
        frequency, spectrum = table["frequency"], table["onoise_spectrum"]
        self.assertAlmostEqual(noise_sum.density_at(frequency, spectrum, 1e3), 100e-9, delta=1e-12)
        self.assertAlmostEqual(noise_sum.density_at(frequency, spectrum, 1e5), 10e-9, delta=1e-12)
        # a 1/sqrt(f) density is exact between points on log scales
        self.assertAlmostEqual(noise_sum.density_at(frequency, spectrum, 3e4), 100e-9 * math.sqrt(1e3 / 3e4), delta=1e-12)
        with self.assertRaises(measure.MeasureError):
            noise_sum.density_at(frequency, spectrum, 1)

    def test_script_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "noise_total.raw").write_text((self.raw / "noise_known.raw").read_text())
            Path(folder, "noise_spectrum.txt").write_text((CASES / "noise_spectrum_known.txt").read_text())
            script = ROOT / "benches" / "noise_sum.py"
            result = subprocess.run([sys.executable, script, "--folder", folder], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("buffer_uv = 5\n", result.stdout)
            self.assertIn("density_100k_nv = 10\n", result.stdout)
            Path(folder, "noise_total.raw").unlink()
            result = subprocess.run([sys.executable, script, "--folder", folder], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
