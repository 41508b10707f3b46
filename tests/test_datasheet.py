"""Tests of the datasheet table and plots"""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_plots  # noqa: E402
import datasheet_table  # noqa: E402
import measure  # noqa: E402

LSB = 1.0 / 256


def by_name(run):
    return {record["name"]: record for record in datasheet_table.rows_of(CASES / run)}


class Table(unittest.TestCase):
    def test_known_answers(self):
        rows = by_name("datasheet_run")
        self.assertEqual(list(rows), ["dnl", "dnl_stretch", "pm", "error", "model", "leakage", "errors"])
        self.assertEqual((rows["dnl"]["worst"], rows["dnl"]["where"]), (0.3, "slow_cold"))
        self.assertAlmostEqual(rows["dnl"]["margin"], 0.2)
        self.assertEqual((rows["pm"]["worst"], rows["pm"]["where"]), (55.0, "slow_cold"))
        self.assertAlmostEqual(rows["pm"]["margin"], 5.0)
        self.assertEqual(rows["dnl"]["status"], "met on the schematic")

    def test_two_sided_row_takes_the_nearer_bound(self):
        row = by_name("datasheet_run")["error"]
        self.assertEqual(row["worst"], 5.5)
        self.assertAlmostEqual(row["margin"], 0.5)

    def test_missed_stretch_row_has_a_negative_margin(self):
        row = by_name("datasheet_run")["dnl_stretch"]
        self.assertAlmostEqual(row["margin"], -0.1)
        self.assertTrue(row["status"].startswith("missed"))

    def test_worst_taken_in_both_orders(self):
        for run in ("datasheet_run", "datasheet_run_reversed"):
            rows = by_name(run)
            self.assertEqual((rows["dnl"]["worst"], rows["pm"]["worst"], rows["error"]["worst"]), (0.3, 55.0, 5.5), run)
            self.assertEqual(rows["leakage"]["worst"], 80.0, run)

    def test_worst_of_unequal_values(self):
        for values in ([(0.2, "a"), (0.4, "b")], [(0.4, "b"), (0.2, "a")]):
            self.assertEqual(datasheet_table.worst_of(values, None, 0.5), (0.4, "b"))
            self.assertEqual(datasheet_table.worst_of(values, 0.1, None), (0.2, "a"))
        self.assertEqual(datasheet_table.worst_of([(-5.0, "low"), (5.5, "high")], -6, 6), (5.5, "high"))
        self.assertEqual(datasheet_table.worst_of([(5.5, "high"), (-5.8, "low")], -6, 6), (-5.8, "low"))

    def test_margin_sign(self):
        self.assertAlmostEqual(datasheet_table.margin(0.7, None, 0.5), -0.2)
        self.assertAlmostEqual(datasheet_table.margin(45, 50, None), -5)
        self.assertAlmostEqual(datasheet_table.margin(-5.8, -6, 6), 0.2)
        self.assertIsNone(datasheet_table.margin(3, None, None))

    def test_pending_row_stays_without_figure(self):
        row = by_name("datasheet_run")["model"]
        self.assertEqual((row["status"], row["worst"], row["margin"]), ("pending", None, None))

    def test_limits(self):
        self.assertEqual(datasheet_table.parse_limit("at least -6, at most 6"), (-6.0, 6.0))
        self.assertEqual(datasheet_table.parse_limit("at most 0"), (None, 0.0))
        self.assertEqual(datasheet_table.parse_limit("no limit"), (None, None))
        for text in ("below 3", "at most three", "at least 6, at most -6"):
            with self.assertRaises(datasheet_table.TableError):
                datasheet_table.parse_limit(text)

    def test_restructured_text(self):
        text = datasheet_table.restructured(datasheet_table.rows_of(CASES / "datasheet_run"))
        self.assertIn("   * - ``error``\n     - mid-code error, 3 sigma\n     - at least -6, at most 6 mV\n"
                      "     - 5.5 mV\n     - slow_cold, 3sigma of 30 samples\n     - +0.5 mV\n", text)
        self.assertIn(r"\|DNL\|", text)

    def test_row_without_figure_fails(self):
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.rows_of(CASES / "datasheet_run_no_figure")

    def test_broken_runs_fail(self):
        for run in ("datasheet_run_garbled_csv", "datasheet_run_garbled_json", "datasheet_run_swapped", "no_such_run"):
            with self.assertRaises(datasheet_table.TableError, msg=run):
                datasheet_table.rows_of(CASES / run)

    def test_script_exit(self):
        script = ROOT / "scripts" / "datasheet_table.py"
        good = subprocess.run([sys.executable, script, CASES / "datasheet_run"], capture_output=True, text=True)
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertTrue(good.stdout.startswith(".. list-table::"))
        bad = subprocess.run([sys.executable, script, CASES / "datasheet_run_garbled_csv"], capture_output=True, text=True)
        self.assertNotEqual(bad.returncode, 0)
        self.assertEqual(bad.stdout, "")


class PlotData(unittest.TestCase):
    def test_transfer_curves(self):
        codes, vout, inl, dnl = datasheet_plots.transfer(CASES / "sweep_known.txt")
        self.assertEqual(len(codes), 256)
        # tap 100 sits 0.3 LSB high, which gives DNL +0.3 on the step into it and -0.3 on the step out
        self.assertAlmostEqual(dnl[100], 0.3, delta=0.002)
        self.assertAlmostEqual(dnl[101], -0.3, delta=0.002)
        self.assertAlmostEqual(max(map(abs, dnl)), 0.3, delta=0.002)
        # the output bows upward by 0.4 LSB at mid-scale, and the ends sit on the fit
        self.assertAlmostEqual(inl[128], 0.4, delta=0.002)
        self.assertAlmostEqual(inl[0], 0.0, delta=1e-9)
        self.assertAlmostEqual(inl[255], 0.0, delta=1e-9)

    def test_transfer_with_a_missing_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            datasheet_plots.transfer(CASES / "sweep_missing_code.txt")

    def test_settle_edges(self):
        (rise_time, rise), (fall_time, fall) = datasheet_plots.settle_edges(CASES / "settle_full_scale.txt")
        self.assertAlmostEqual(rise_time[0], -0.2, delta=0.011)
        self.assertAlmostEqual(rise[-1], 0.3 + 255 * LSB * 1.0, delta=1e-6)
        self.assertLess(fall[-1], 0.301)
        self.assertGreater(rise[-1], fall[-1])

    def test_short_settle_run_fails(self):
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.settle_edges(CASES / "settle_short.txt")

    def test_wake_traces(self):
        time, vout, logic = datasheet_plots.wake_traces(CASES / "wake_known.txt")
        self.assertAlmostEqual(time[0], -2.0)

        def level(name, moment):
            return logic[name][min(range(len(time)), key=lambda index: abs(time[index] - moment))]

        # BGOOD, the inverse of the saved BGOOD_N, rises at 0.5 us, SWEN at 2.5 us and READY at 3.5 us
        self.assertEqual((level("BGOOD", 0.4), level("BGOOD", 0.6)), (0.0, 1.0))
        self.assertEqual((level("SWEN", 2.4), level("SWEN", 2.6)), (0.0, 1.0))
        self.assertEqual((level("READY", 3.4), level("READY", 3.6)), (0.0, 1.0))

    def test_wake_without_logic_columns_fails(self):
        with self.assertRaises(measure.MeasureError):
            datasheet_plots.wake_traces(CASES / "wake_no_ready.txt")

    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "wave.txt"
        path.write_text(text)
        return path

    def test_mid_steps(self):
        # VOUT at code 127 until 3.6 us, at 128 until 4.4 us, then at 127; the gate low for 250 ns after each step
        rows = []
        for index in range(5201):
            moment = index * 1e-9
            code = 128 if 3.6e-6 <= moment < 4.4e-6 else 127
            gate = 0.0 if any(0 <= moment - start < 250e-9 for start in (3.6e-6, 4.4e-6)) else 3.3
            rows.append(f"{moment:.9e} {0.3 + code * LSB:.9e} {gate:.3f}")
        path = self.write("time v(vout) v(xdut.tg_h)\n" + "\n".join(rows) + "\n")
        (up_time, up, up_gate), (down_time, down, down_gate) = datasheet_plots.mid_steps(path)
        self.assertAlmostEqual(up_time[0], -50, delta=1.01)
        self.assertAlmostEqual(up[0], 0.0, delta=1e-6)
        def at(times, values, moment):
            return values[min(range(len(times)), key=lambda index: abs(times[index] - moment))]

        self.assertAlmostEqual(at(up_time, up, 790), 1.0, delta=1e-6)
        self.assertAlmostEqual(at(down_time, down, 790), 0.0, delta=1e-6)
        self.assertEqual((at(up_time, up_gate, 100), at(up_time, up_gate, 300)), (0.0, 1.0))
        self.assertEqual((at(down_time, down_gate, 100), at(down_time, down_gate, 300)), (0.0, 1.0))

    def test_short_mid_run_fails(self):
        path = self.write("time v(vout) v(xdut.tg_h)\n0 0.8 3.3\n4e-06 0.8 3.3\n")
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.mid_steps(path)

    def test_ramp_traces(self):
        rows = [f"{index * 1e-8:.9e} {0.3 + (120 + min(16, index // 25)) * LSB:.9e} 3.3" for index in range(1711)]
        time, vout, gate = datasheet_plots.ramp_traces(self.write("time v(vout) v(xdut.tg_h)\n" + "\n".join(rows) + "\n"))
        self.assertAlmostEqual(time[0], 3.2, delta=0.011)
        self.assertAlmostEqual(vout[-1], 16.0, delta=1e-6)
        self.assertEqual(set(gate), {1.0})
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.ramp_traces(self.write("time v(vout) v(xdut.tg_h)\n0 0.8 3.3\n1e-05 0.8 3.3\n"))

    def test_pdtemp(self):
        sweep, supply = datasheet_plots.read_pdtemp(CASES / "pdtemp_known.csv")
        self.assertEqual(supply, 3.6)
        # sorted by temperature, the cold point kept with its sign
        self.assertEqual(sweep["typical"], [(-40.0, -0.0014, 1.51), (125.0, 17.6, 152.0)])
        self.assertEqual(sweep["fast_hot"], [(27.0, 2.2, 37.8), (125.0, 39.7, 829.0)])

    def test_broken_pdtemp_fails(self):
        for name in ("pdtemp_garbled.csv", "pdtemp_two_supplies.csv", "pdtemp_shunt_columns.csv", "no_such.csv"):
            with self.assertRaises(datasheet_plots.PlotError, msg=name):
                datasheet_plots.read_pdtemp(CASES / name)

    def test_pdtemp_nan_or_repeated_point_fails(self):
        header = "corner,temp_c,vdd_v,ipd_na,idvdd_pd_na\n"
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pdtemp.csv"
            for rows in ("typical,27,3.6,1.1,4.7\ntypical,125,3.6,nan,152\n",
                         "typical,125,3.6,17.6,152\ntypical,125,3.6,17.6,152\n"):
                path.write_text(header + rows)
                with self.assertRaises(datasheet_plots.PlotError, msg=rows):
                    datasheet_plots.read_pdtemp(path)

    def test_folder_and_figure_of_a_run(self):
        folder, where = datasheet_plots.point_folder(CASES / "midcode_known", "midcode", "typical")
        self.assertEqual((folder.name, where), ("typical_sample_1", "typical sample 1"))
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.point_folder(CASES / "midcode_known", "midcode", "slow_cold")
        self.assertEqual(datasheet_plots.run_figure(CASES / "datasheet_run", "pm", "fast_hot"), 70.0)
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.run_figure(CASES / "datasheet_run", "error", "typical, 3sigma of 30 samples")
        with self.assertRaises(datasheet_plots.PlotError):
            datasheet_plots.run_figure(CASES / "datasheet_run_garbled_csv", "pm", "typical")

    def test_pdtemp_plot_is_small(self):
        # The plots run on the Python that make plots uses, whose matplotlib comes from Debian.
        python = os.environ.get("PLOT_PYTHON", "/usr/bin/python3")
        draw = ("import sys; sys.path.insert(0, sys.argv[1]); import datasheet_plots; "
                "from pathlib import Path; datasheet_plots.draw_pdtemp(Path(sys.argv[2]), Path(sys.argv[3]))")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([python, "-c", draw, ROOT / "scripts", CASES / "pdtemp_known.csv", folder],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            size = (Path(folder) / "pd_current.png").stat().st_size
            self.assertTrue(1000 < size < 60000, size)

    def test_missing_run_exits_non_zero(self):
        script = ROOT / "scripts" / "datasheet_plots.py"
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, script, CASES / "no_such_run", folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no spec folder", result.stderr)


class Sources(unittest.TestCase):
    def test_each_row_gets_its_bench_source(self):
        sources = datasheet_table.sources_of(CASES / "datasheet_config" / "signoff" / "macro.toml")
        self.assertEqual(sources, {"gap": "schematic blocks with the extracted core",
                                   "model": "model against the transistors with the extracted core",
                                   "flow_hold": "routed sequencer"})

    def test_analog_configuration_is_the_block_alone(self):
        sources = datasheet_table.sources_of(CASES / "datasheet_config" / "signoff" / "block.toml")
        self.assertEqual(sources, {"core_dnl": "extracted block alone"})

    def test_missing_or_figureless_configuration_fails(self):
        for name in ("no_such.toml", "no_figure.toml"):
            with self.subTest(name=name), self.assertRaises(datasheet_table.TableError):
                datasheet_table.sources_of(CASES / "datasheet_config" / "signoff" / name)

    def test_row_missing_from_the_configuration_fails(self):
        records = [{"name": "other", "about": "x", "limit": "at most 1", "unit": "", "worst": 0.5,
                    "where": "typical", "margin": 0.5, "status": "met"}]
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.restructured(records, {"gap": "routed sequencer"})


if __name__ == "__main__":
    unittest.main()
