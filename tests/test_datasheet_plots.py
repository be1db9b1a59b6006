#!/usr/bin/env python3
# Datasheet curve tests
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_plots as plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


class Reading(unittest.TestCase):
    def test_curves_known_answer(self):
        table = plots.read_table(case("datasheet_ac_curves.txt"), plots.AC_COLUMNS)
        self.assertEqual(len(table["frequency"]), 5)
        self.assertAlmostEqual(table["out_ohm"][3], 1.0e6)
        self.assertAlmostEqual(table["vint_ohm"][1] / 1.5915494e8, 1.0, places=6)

    def test_curves_swapped_columns(self):
        plain = plots.read_table(case("datasheet_ac_curves.txt"), plots.AC_COLUMNS)
        swapped = plots.read_table(case("datasheet_ac_curves_swapped.txt"), plots.AC_COLUMNS)
        for name in plots.AC_COLUMNS:
            np.testing.assert_allclose(swapped[name], plain[name])

    def test_garbled_curves_fail(self):
        with self.assertRaises(plots.DataError):
            plots.read_table(case("datasheet_ac_curves_garbled.txt"), plots.AC_COLUMNS)

    def test_wrong_columns_fail(self):
        with self.assertRaises(plots.DataError):
            plots.read_table(case("datasheet_noise_spectrum.txt"), plots.AC_COLUMNS)

    def test_missing_curves_fail(self):
        with self.assertRaises(plots.DataError):
            plots.read_table(case("datasheet_no_such.txt"), plots.AC_COLUMNS)

    def test_figures_known_answer(self):
        figures = plots.read_figures(case("datasheet_ac_run.txt"),
                                     ["gain_mohm", "f_low_hz", "f_high_hz", "electrode_dc_mv"])
        self.assertAlmostEqual(figures["gain_mohm"], 0.986186)
        self.assertAlmostEqual(figures["f_low_hz"], 288.044)
        self.assertAlmostEqual(figures["f_high_hz"], 2.15613e6)
        self.assertAlmostEqual(figures["electrode_dc_mv"], -2.20316)

    def test_garbled_figure_fails(self):
        with self.assertRaises(plots.DataError):
            plots.read_figures(case("datasheet_ac_run_garbled.txt"), ["f_low_hz"])

    def test_absent_figure_fails(self):
        with self.assertRaises(plots.DataError):
            plots.read_figures(case("datasheet_ac_run.txt"), ["in_fa"])

    def test_missing_log_fails(self):
        with self.assertRaises(plots.DataError):
            plots.read_figures(case("datasheet_no_such_run.txt"), ["gain_mohm"])

    def test_run_folders(self):
        with tempfile.TemporaryDirectory() as out:
            with self.assertRaises(plots.DataError):
                plots.run_folder(out, "ac")
            os.makedirs(os.path.join(out, "spec", "ac", "tt_idc_0.0"))
            for sample in (1, 2):
                os.makedirs(os.path.join(out, "spec", "ac", f"tt_idc_0.0_sample_{sample}"))
            self.assertTrue(plots.run_folder(out, "ac").rstrip(os.sep).endswith("tt_idc_0.0"))
            self.assertEqual(len(plots.sample_folders(out, "ac", 2)), 2)
            with self.assertRaises(plots.DataError):
                plots.sample_folders(out, "ac", 20)


class Measuring(unittest.TestCase):
    def setUp(self):
        self.table = plots.read_table(case("datasheet_ac_curves.txt"), plots.AC_COLUMNS)

    def test_range_upper_rail_limits(self):
        levels = plots.read_figures(case("datasheet_ac_levels.txt"), ["vint_v", "vdd_v"])
        amplitude = plots.input_range(self.table["frequency"], self.table["vint_ohm"],
                                      levels["vint_v"], levels["vdd_v"])
        # 1.15 V of headroom on 1 pF at 1 kHz
        self.assertAlmostEqual(amplitude[1] / (1.15 * 2 * math.pi * 1e3 * 1e-12), 1.0, places=6)

    def test_range_lower_rail_limits(self):
        amplitude = plots.input_range(self.table["frequency"], self.table["vint_ohm"], 1.45, 3.3)
        self.assertAlmostEqual(amplitude[1] / (1.05 * 2 * math.pi * 1e3 * 1e-12), 1.0, places=6)

    def test_range_outside_swing_fails(self):
        with self.assertRaises(plots.DataError):
            plots.input_range(self.table["frequency"], self.table["vint_ohm"], 0.3, 3.3)
        with self.assertRaises(plots.DataError):
            plots.input_range(self.table["frequency"], self.table["vint_ohm"], 3.0, 3.3)

    def test_value_at_known_answer(self):
        value = plots.value_at(self.table["frequency"], self.table["vint_ohm"], 10 ** 3.5)
        self.assertAlmostEqual(value / (1 / (2 * math.pi * 10 ** 3.5 * 1e-12)), 1.0, places=6)
        with self.assertRaises(plots.DataError):
            plots.value_at(self.table["frequency"], self.table["vint_ohm"], 2e6)

    def test_spot_check(self):
        noise = plots.read_table(case("datasheet_noise_spectrum.txt"), plots.NOISE_COLUMNS)
        swept = plots.check_spot(noise["frequency"], noise["in_spectrum"], 76.67)
        self.assertAlmostEqual(swept, 76.67, places=3)
        with self.assertRaises(plots.DataError):
            plots.check_spot(noise["frequency"], noise["in_spectrum"], 2 * 76.67)

    def test_spread_both_orders(self):
        labels = ["sample 1", "sample 2", "sample 3"]
        forward = plots.spread([-3.0, 1.0, 2.0], labels)
        self.assertEqual(forward["min"], (-3.0, "sample 1"))
        self.assertEqual(forward["max"], (2.0, "sample 3"))
        backward = plots.spread([2.0, 1.0, -3.0], labels)
        self.assertEqual(backward["min"], (-3.0, "sample 3"))
        self.assertEqual(backward["max"], (2.0, "sample 1"))
        self.assertAlmostEqual(forward["mean"], 0.0)
        self.assertAlmostEqual(forward["std"], math.sqrt(7.0))

    def test_spread_needs_values(self):
        with self.assertRaises(plots.DataError):
            plots.spread([1.0], ["sample 1"])


# run and close with a count line
if __name__ == "__main__":
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"unit: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
