import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "pair"))

import drift_summary  # noqa: E402


def log_text(base, ends, back):
    names = ["ratio_1v08_m40c", "ratio_1v08_125c", "ratio_1v32_m40c", "ratio_1v32_125c"]
    lines = ["ratio_base = {!r}".format(base), "supply_ratio_base = 1.2"]
    lines += ["{} = {!r}".format(name, value) for name, value in zip(names, ends)]
    lines.append("ratio_return = {!r}".format(back))
    return "\n".join(lines) + "\n"


def write_runs(folder, texts):
    for index, text in enumerate(texts):
        run = pathlib.Path(folder) / "spec" / "pair_drift" / "tt_sample_{}".format(index)
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


class Summary(unittest.TestCase):
    def summarise(self, texts):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, texts)
            return drift_summary.summary(drift_summary.read_runs(folder), len(texts))

    def test_known_answer(self):
        result = self.summarise([log_text(1.0, [1.001, 0.999, 1.0, 1.0], 1.0),
                                 log_text(1.0, [1.004, 0.999, 1.0, 1.0], 1.0)])
        point, mean, sigma = result["ends"][0]
        self.assertEqual(point, "1.08 V, -40 C")
        self.assertAlmostEqual(mean, 0.25, places=9)
        self.assertAlmostEqual(sigma, 0.045 ** 0.5, places=9)
        self.assertEqual(result["worst"][:2], ("tt_sample_1", "1.08 V, -40 C"))
        self.assertAlmostEqual(result["worst"][2], 0.4, places=9)
        self.assertEqual(result["over"], ["tt_sample_1"])

    def test_worst_in_either_order(self):
        first = log_text(1.0, [1.0, 0.9975, 1.0, 1.0], 1.0)
        second = log_text(1.0, [1.0, 1.0, 1.0, 1.001], 1.0)
        for texts, label in (([first, second], "tt_sample_0"), ([second, first], "tt_sample_1")):
            worst = self.summarise(texts)["worst"]
            self.assertEqual(worst[:2], (label, "1.08 V, 125 C"))
            self.assertAlmostEqual(worst[2], -0.25, places=9)

    def test_base_is_the_reference(self):
        result = self.summarise([log_text(0.996, [0.996, 0.996, 0.996, 0.998], 0.996)])
        self.assertAlmostEqual(result["worst"][2], (0.998 / 0.996 - 1) * 100, places=9)

    def test_missing_ratio_is_a_miss(self):
        text = log_text(1.0, [1.0, 1.0, 1.0, 1.0], 1.0).replace("ratio_1v32_125c", "other")
        result = self.summarise([text, log_text(1.0, [1.0, 1.0, 1.0, 1.0], 1.0)])
        self.assertEqual(result["unmeasured"], ["tt_sample_0"])

    def test_garbled_value_fails(self):
        text = log_text(1.0, [1.0, 1.0, 1.0, 1.0], 1.0).replace("ratio_base = 1.0", "ratio_base = 1.0x")
        with self.assertRaises(drift_summary.SummaryError):
            self.summarise([text])

    def test_missing_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, [log_text(1.0, [1.0, 1.0, 1.0, 1.0], 1.0)])
            with self.assertRaises(drift_summary.SummaryError):
                drift_summary.summary(drift_summary.read_runs(folder), 30)
            with self.assertRaises(drift_summary.SummaryError):
                drift_summary.read_runs(pathlib.Path(folder) / "none")


if __name__ == "__main__":
    unittest.main()
