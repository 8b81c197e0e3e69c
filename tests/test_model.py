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
KNOWN = {"base_period_s": 3.7e-9, "span_period_s": 127 * 2.6e-11, "alpha": 1.6, "alpha_slope_per_k": -1.5e-3,
         "vt_v": 0.3, "vt_slope_v_per_k": -6e-4}
# Code 64 of tests/cases/ring_load.csv is 347 fF on a span from 200 to 492.7 fF.
LOAD_64 = 147 / 292.7
INTERIOR_HZ = 189918238.9237142


def known_loads():
    return ring_law.load_fractions(ring_law.read_loads(CASES / "ring_load.csv"))


class FitTest(unittest.TestCase):
    def test_known_numbers_come_back(self):
        params, quality = ring_law.fit(ring_law.read_points(CASES / "ring_law_points.csv"))
        for name, value in KNOWN.items():
            self.assertAlmostEqual(params[name] / value, 1.0, places=6, msg=name)
        self.assertLess(quality["worst_period_error"], 1e-9)
        self.assertEqual(quality["periods"], 12)

    def test_interior_point_follows_the_law(self):
        params, _ = ring_law.fit(ring_law.read_points(CASES / "ring_law_points.csv"))
        loads = known_loads()
        self.assertAlmostEqual(ring_law.frequency(params, loads, 64, 1.14, 85.0) / INTERIOR_HZ, 1.0, places=9)

    def test_law_has_the_right_direction(self):
        loads = known_loads()
        self.assertGreater(ring_law.frequency(KNOWN, loads, 0, 1.2, 27.0),
                           ring_law.frequency(KNOWN, loads, 1, 1.2, 27.0))
        self.assertGreater(ring_law.frequency(KNOWN, loads, 64, 1.32, 27.0),
                           ring_law.frequency(KNOWN, loads, 64, 1.08, 27.0))
        self.assertAlmostEqual(ring_law.frequency(KNOWN, loads, 0, 1.2, 27.0), 1 / 3.7e-9)
        self.assertAlmostEqual(ring_law.frequency(KNOWN, loads, 127, 1.2, 27.0), 1 / (3.7e-9 + 127 * 2.6e-11))

    def test_law_by_hand(self):
        threshold = 0.3 - 6e-4 * 98
        exponent = 1.6 - 1.5e-3 * 98
        scale = 1.08 / 1.2 * 0.9 ** 1.6 / (1.08 - threshold) ** exponent
        period = scale * (3.7e-9 + 127 * 2.6e-11 * LOAD_64)
        self.assertAlmostEqual(ring_law.frequency(KNOWN, known_loads(), 64, 1.08, 125.0) * period, 1.0, places=12)
        with self.assertRaisesRegex(ring_law.FitError, "below the threshold"):
            ring_law.frequency(KNOWN, known_loads(), 0, 0.25, 27.0)


class LoadTest(unittest.TestCase):
    def test_known_fractions(self):
        loads = known_loads()
        self.assertEqual((loads[0], loads[127]), (0.0, 1.0))
        self.assertAlmostEqual(loads[64], LOAD_64, places=12)
        self.assertAlmostEqual(loads[8] - loads[7], 1.7 / 292.7, places=12)
        self.assertAlmostEqual(loads[7] - loads[6], 2.3 / 292.7, places=12)

    def test_reversal_is_kept(self):
        loads = ring_law.load_fractions(ring_law.read_loads(CASES / "ring_load_reversal.csv"))
        self.assertLess(loads[32], loads[31])

    def test_no_span_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "no more than code 0"):
            ring_law.load_fractions([300.0] + [250.0] * 127)
        with self.assertRaisesRegex(ring_law.FitError, "no more than code 0"):
            ring_law.load_fractions([200.0] * 128)

    def test_short_table_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "127 loads, 128 expected"):
            ring_law.load_fractions(ring_law.read_loads(CASES / "ring_load.csv")[:127])

    def test_negative_load_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "positive finite"):
            ring_law.load_fractions([-1.0] + [200.0 + code for code in range(1, 128)])

    def test_garbled_table_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "not a code and a number"):
            ring_law.read_loads(CASES / "ring_load_garbled.csv")

    def test_skipped_code_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "code 51 where 50 is due"):
            ring_law.read_loads(CASES / "ring_load_skipped_code.csv")

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "cannot read"):
            ring_law.read_loads(CASES / "no_such_load.csv")
        with self.assertRaisesRegex(ring_law.FitError, "first line"):
            ring_law.read_loads(CASES / "ring_law_points.csv")

    def test_law_passes_through_the_reference(self):
        points = ring_law.read_points(CASES / "ring_law_offset_reference.csv")
        params, quality = ring_law.fit(points)
        measured = {code: value for vdd, temp, code, value in points if (vdd, temp) == (1.2, 27.0)}
        loads = known_loads()
        for code in (0, 127):
            self.assertAlmostEqual(ring_law.frequency(params, loads, code, 1.2, 27.0) / measured[code], 1.0, places=12)
        self.assertAlmostEqual(params["base_period_s"], 3.7e-9 / 1.005, delta=1e-21)
        self.assertGreater(quality["fitted_period_error"], 1e-3)

    def test_missing_reference_fails(self):
        with self.assertRaisesRegex(ring_law.FitError, "no periods at the reference"):
            ring_law.fit(ring_law.read_points(CASES / "ring_law_no_reference.csv"))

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

    def test_load_cell_comes_from_the_netlist(self):
        model.check_load_cell(CASES / "model_netlist.spice")
        with self.assertRaisesRegex(model.BenchError, "no sg13g2_buf_4"):
            model.check_load_cell(CASES / "model_netlist_no_load.spice")

    def test_probed_core(self):
        text = model.probed_core(CASES / "model_netlist.spice")
        lines = text.splitlines()
        self.assertEqual(lines[0].split()[:3], [".subckt", "ring_core_probed", "en"])
        self.assertEqual(lines[0].split()[-1], "f14")
        self.assertEqual(lines[1].split()[-8:], ["vss", "n0", "n1", "n2", "n3", "n4", "n5", "n6"])
        self.assertEqual(lines[2].split()[0], "X0")
        self.assertTrue(text.rstrip().endswith(".ends ring_core"))
        self.assertNotIn("divider", text)
        with self.assertRaisesRegex(model.BenchError, "no ring node n3, n5"):
            model.probed_core(CASES / "model_netlist_no_load.spice")
        with self.assertRaisesRegex(model.BenchError, "no whole subcircuit"):
            model.probed_core(CASES / "model_core_cut_short.spice")

    def test_load_deck_probes_every_node(self):
        text = model.load_deck("header.spice", "probed.spice")
        self.assertEqual(len([line for line in text.splitlines() if line.startswith("Vnode")]), 7)
        self.assertEqual(text.count("alterparam code = "), 128)
        self.assertIn("alterparam code = 127\n", text)
        self.assertNotIn(".option klu", text.lower())
        self.assertIn("benches/common/conditioning.inc", text)

    def test_transient_deck_is_conditioned(self):
        text = model.deck((1.08, -40.0), [0, 127], "header.spice", "cells.spice", "")
        self.assertNotIn("klu", text.lower())
        self.assertIn("benches/common/conditioning.inc", text)
        self.assertIn("alterparam code = 127", text)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "needs Icarus Verilog")
class SystemVerilogTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = pathlib.Path(tempfile.mkdtemp())
        cls.loads = known_loads()
        cls.load_file = model.write_loads(cls.folder, [0.0] * 128, cls.loads)
        cls.program = model.compile_model(cls.folder, KNOWN, cls.load_file)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_sweep_matches_the_law(self):
        frequencies = model.sweep(self.folder, self.program, (1.14, 85.0), KNOWN, self.loads, lambda text: None)
        self.assertAlmostEqual(frequencies[64] / INTERIOR_HZ, 1.0, places=9)
        self.assertEqual(model.steps(frequencies)[1], 0)

    def test_lost_load_fails(self):
        shifted = list(self.loads)
        shifted[100] += 1e-6
        with self.assertRaisesRegex(model.BenchError, "at code 100"):
            model.sweep(self.folder, self.program, (1.2, 27.0), KNOWN, shifted, lambda text: None)

    def test_array_reversal_shows(self):
        folder = pathlib.Path(tempfile.mkdtemp(dir=self.folder))
        loads = ring_law.load_fractions(ring_law.read_loads(CASES / "ring_load_reversal.csv"))
        program = model.compile_model(folder, KNOWN, model.write_loads(folder, [0.0] * 128, loads))
        frequencies = model.sweep(folder, program, (1.2, 27.0), KNOWN, loads, lambda text: None)
        self.assertEqual(model.steps(frequencies)[1], 1)
        self.assertGreater(frequencies[32], frequencies[31])

    def test_missing_or_short_load_file_fails(self):
        for name, text in (("none", None), ("short", "0 0.0\n1 0.5\n"), ("garbled", "0 0.0\n1 x\n")):
            folder = pathlib.Path(tempfile.mkdtemp(dir=self.folder))
            path = folder / "ring_load.txt"
            if text is not None:
                path.write_text(text)
            program = model.compile_model(folder, KNOWN, path)
            with self.assertRaises(model.BenchError, msg=name):
                model.sweep(folder, program, (1.2, 27.0), KNOWN, self.loads, lambda text: None)

    def test_long_window_within_one_count(self):
        code, error = model.long_window(self.folder, self.program, (1.2, 27.0), 64, lambda text: None)
        expected = ring_law.frequency(KNOWN, self.loads, 64, 1.2, 27.0) / 4 * 8192 * 50e-9
        self.assertLess(abs(code - expected), 1.0)
        self.assertAlmostEqual(code - expected, error, places=6)

    def test_ratio_window_within_one_count(self):
        offsets = (-0.01, 0.004)
        program = model.compile_model(self.folder, KNOWN, self.load_file, offsets, "ratio")
        code, error = model.ratio_window(self.folder, program, (1.2, 27.0), 64, offsets, lambda text: None)
        expected = 8192 * 0.99 / 1.004
        self.assertLess(abs(code - expected), 1.0)
        self.assertAlmostEqual(code - expected, error, places=6)

    def test_ratio_window_catches_wrong_offsets(self):
        program = model.compile_model(self.folder, KNOWN, self.load_file, (-0.01, 0.0), "ratio_wrong")
        with self.assertRaisesRegex(model.BenchError, "the offsets give"):
            model.ratio_window(self.folder, program, (1.2, 27.0), 64, (0.0, -0.01), lambda text: None)

    def test_supply_below_threshold_fails(self):
        with self.assertRaises(model.BenchError):
            model.sweep(self.folder, self.program, (0.3, 27.0), KNOWN, self.loads, lambda text: None)


if __name__ == "__main__":
    unittest.main()
