import json
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "linearity"))

import linearity  # noqa: E402
import ring_law  # noqa: E402

KNOWN = {"base_period_s": 3.7e-9, "span_period_s": 127 * 2.6e-11, "alpha": 1.6, "alpha_slope_per_k": -1.5e-3,
         "vt_v": 0.3, "vt_slope_v_per_k": -6e-4}


def write_runs(folder, frequencies_mhz, skip=None, text=None):
    for code, value in enumerate(frequencies_mhz):
        if code == skip:
            continue
        run = pathlib.Path(folder) / "spec" / "linearity" / "tt_code_{}.0".format(code)
        run.mkdir(parents=True)
        (run / "run.log").write_text(text if text is not None and code == 5 else
                                     "edge_first = 1e-9\nf_mhz = {:.10e}\n".format(value))


class StepTest(unittest.TestCase):
    def test_steps_by_hand(self):
        values = linearity.steps([200.0, 198.0, 199.0])
        self.assertIsNone(values[0])
        self.assertAlmostEqual(values[1], 1.0)
        self.assertAlmostEqual(values[2], -100 / 198)

    def test_summary_picks_both_ends_in_either_order(self):
        for transistors in ([200.0, 198.0, 197.0, 195.0], [200.0, 199.0, 197.0, 196.0]):
            rows = linearity.compare(transistors, transistors)
            found = linearity.summary(rows)
            steps = [row["step"] for row in rows[1:]]
            self.assertEqual(found["largest"]["step"], max(steps))
            self.assertEqual(found["smallest"]["step"], min(steps))
            self.assertEqual(found["error_misses"], [])

    def test_misses_and_reversals(self):
        transistors = [200.0, 198.0, 196.0, 194.0]
        model = [200.0, 198.0, 198.5, 194.0]
        found = linearity.summary(linearity.compare(transistors, model))
        self.assertEqual(found["model_reversals"], [2])
        self.assertEqual(found["reversals"], [])
        self.assertEqual(found["error_misses"], [2])
        self.assertEqual(found["step_misses"], [2, 3])
        self.assertAlmostEqual(found["worst_error"]["error"], 100 * 2.5 / 196)


class InputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_runs_are_read_in_code_order(self):
        write_runs(self.path, [270.0 - code for code in range(128)])
        frequencies = linearity.transistor_frequencies(self.path)
        self.assertEqual(len(frequencies), 128)
        self.assertAlmostEqual(frequencies[100], 170e6)

    def test_missing_code_fails(self):
        write_runs(self.path, [270.0 - code for code in range(128)], skip=17)
        with self.assertRaisesRegex(linearity.LinearityError, "no run of codes 17"):
            linearity.transistor_frequencies(self.path)

    def test_garbled_run_fails(self):
        write_runs(self.path, [270.0 - code for code in range(128)], text="f_mhz = 2.6e+02\nf_mhz = 2.6e+02\n")
        with self.assertRaisesRegex(linearity.LinearityError, "2 frequencies printed"):
            linearity.transistor_frequencies(self.path)

    def test_model_follows_the_law(self):
        capacitances = ring_law.read_loads(CASES / "ring_load.csv")
        law = self.path / "law.json"
        law.write_text(json.dumps({"params": KNOWN, "capacitance_ff": capacitances}))
        frequencies = linearity.model_frequencies(law)
        self.assertAlmostEqual(frequencies[0], 1 / 3.7e-9)
        self.assertAlmostEqual(frequencies[64], 1 / (3.7e-9 + 127 * 2.6e-11 * 147 / 292.7))

    def test_garbled_law_fails(self):
        law = self.path / "law.json"
        law.write_text(json.dumps({"params": KNOWN}))
        with self.assertRaisesRegex(linearity.LinearityError, "not the model bench's law"):
            linearity.model_frequencies(law)
        with self.assertRaisesRegex(linearity.LinearityError, "cannot read"):
            linearity.model_frequencies(self.path / "none.json")

    def test_record_names_the_commit(self):
        transistors = [270e6 - code * 1e6 for code in range(128)]
        text = linearity.record(linearity.compare(transistors, transistors), "abc123", 100.0, 10.0, 3)
        self.assertTrue(text.startswith(".. Written by benches/linearity/linearity.py"))
        self.assertIn("- Commit: abc123", text)
        self.assertIn("   * - 127\n     - 143.000", text)


if __name__ == "__main__":
    unittest.main()
