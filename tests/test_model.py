import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import ring_law  # noqa: E402

# The numbers that made tests/cases/ring_law_points.csv
KNOWN = {"base_period_s": 3.7e-9, "code_period_s": 2.6e-11, "alpha": 1.6, "alpha_slope_per_k": -1.5e-3,
         "vt_v": 0.3, "vt_slope_v_per_k": -6e-4}
INTERIOR_HZ = 189717584.2824989


class FitTest(unittest.TestCase):
    def test_known_numbers_come_back(self):
        params, quality = ring_law.fit(ring_law.read_points(CASES / "ring_law_points.csv"))
        for name, value in KNOWN.items():
            self.assertAlmostEqual(params[name] / value, 1.0, places=6, msg=name)
        self.assertLess(quality["worst_period_error"], 1e-9)
        self.assertEqual(quality["periods"], 12)

    def test_interior_point_follows_the_law(self):
        params, _ = ring_law.fit(ring_law.read_points(CASES / "ring_law_points.csv"))
        self.assertAlmostEqual(ring_law.frequency(params, 64, 1.14, 85.0) / INTERIOR_HZ, 1.0, places=9)

    def test_law_has_the_right_direction(self):
        self.assertGreater(ring_law.frequency(KNOWN, 0, 1.2, 27.0), ring_law.frequency(KNOWN, 1, 1.2, 27.0))
        self.assertGreater(ring_law.frequency(KNOWN, 64, 1.32, 27.0), ring_law.frequency(KNOWN, 64, 1.08, 27.0))
        self.assertAlmostEqual(ring_law.frequency(KNOWN, 0, 1.2, 27.0), 1 / 3.7e-9)

    def test_law_by_hand(self):
        threshold = 0.3 - 6e-4 * 98
        exponent = 1.6 - 1.5e-3 * 98
        scale = 1.08 / 1.2 * 0.9 ** 1.6 / (1.08 - threshold) ** exponent
        period = scale * (3.7e-9 + 100 * 2.6e-11)
        self.assertAlmostEqual(ring_law.frequency(KNOWN, 100, 1.08, 125.0) * period, 1.0, places=12)
        with self.assertRaisesRegex(ring_law.FitError, "below the threshold"):
            ring_law.frequency(KNOWN, 0, 0.25, 27.0)

    def test_swapped_codes_fail(self):
        with self.assertRaisesRegex(ring_law.FitError, "not slower"):
            ring_law.fit(ring_law.read_points(CASES / "ring_law_swapped_codes.csv"))

    def test_mid_code_is_no_fitting_point(self):
        with self.assertRaisesRegex(ring_law.FitError, "no fitting code"):
            ring_law.fit(ring_law.read_points(CASES / "ring_law_mid_code.csv"))

    def test_three_points_fail(self):
        with self.assertRaisesRegex(ring_law.FitError, "6 periods from 3 supply and temperature points"):
            ring_law.fit(ring_law.read_points(CASES / "ring_law_three_points.csv"))

    def test_garbled_input_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "not a number"):
            ring_law.read_points(CASES / "ring_law_garbled.csv")

    def test_missing_input_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "cannot read"):
            ring_law.read_points(CASES / "no_such_points.csv")

    def test_wrong_header_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "first line"):
            ring_law.read_points(CASES / "pulse_cut_short.sp")


class FigureTest(unittest.TestCase):
    def test_steps(self):
        self.assertEqual(model.steps([200.0, 198.0, 197.0]), (1.0, 0))
        largest, reversals = model.steps([200.0, 199.0, 199.5, 197.0])
        self.assertAlmostEqual(largest, 100 * 2.5 / 199.5)
        self.assertEqual(reversals, 1)
        self.assertEqual(model.steps([200.0, 200.0])[1], 1)

    def test_error_is_a_magnitude(self):
        self.assertAlmostEqual(model.error_pct(102.0, 100.0), 2.0)
        self.assertAlmostEqual(model.error_pct(98.0, 100.0), 2.0)
        self.assertAlmostEqual(model.error_pct(100.0, 98.0), 100 * 2 / 98)

    def test_printed_values(self):
        text = "edge_first = 1e-9\nf_code0_mhz = 2.696941e+02\nsupply_code0 = 1.2\n"
        values = model.printed(text, {"f_code0_mhz", "supply_code0"})
        self.assertEqual(values, {"f_code0_mhz": 269.6941, "supply_code0": 1.2})
        with self.assertRaisesRegex(model.BenchError, "twice"):
            model.printed(text + "f_code0_mhz = 2.7e+02\n", {"f_code0_mhz"})

    def test_schematic_core_is_dropped(self):
        lines = model.dut_lines(CASES / "model_netlist.spice")
        self.assertNotIn("analog/ring_core.sp", lines)
        self.assertIn(str(ROOT / "analog/ring_monitor_analog.sp"), lines)
        self.assertIn("ring_monitor_analog", lines)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "needs Icarus Verilog")
class SystemVerilogTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = pathlib.Path(tempfile.mkdtemp())
        cls.program = model.compile_model(cls.folder, KNOWN)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_sweep_matches_the_law(self):
        frequencies = model.sweep(self.folder, self.program, (1.14, 85.0), KNOWN, lambda text: None)
        self.assertAlmostEqual(frequencies[64] / INTERIOR_HZ, 1.0, places=9)
        self.assertEqual(model.steps(frequencies)[1], 0)

    def test_long_window_within_one_count(self):
        code, error = model.long_window(self.folder, self.program, (1.2, 27.0), 64, lambda text: None)
        expected = ring_law.frequency(KNOWN, 64, 1.2, 27.0) / 4 * 8192 * 50e-9
        self.assertLess(abs(code - expected), 1.0)
        self.assertAlmostEqual(code - expected, error, places=6)

    def test_supply_below_threshold_fails(self):
        with self.assertRaises(model.BenchError):
            model.sweep(self.folder, self.program, (0.3, 27.0), KNOWN, lambda text: None)


if __name__ == "__main__":
    unittest.main()
