import os
import pathlib
import shutil
import tempfile
import unittest

from tests.test_frequency import run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trimmed.sp"
STAND_IN = ROOT / "tests" / "cases" / "trimmed_stand_in.sp"
TARGET_MHZ = 200.0


def control_block():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")] + "\n"


def deck_text(period_code0, period_step, dead_code):
    lines = []
    for line in STAND_IN.read_text().splitlines():
        if line.startswith(".param"):
            line = ".param vdd=1.2 code=64 period_code0={!r} period_step={!r} dead_code={}".format(
                period_code0, period_step, dead_code)
        if line == ".end":
            lines.append(control_block())
        lines.append(line)
    return "\n".join(lines) + "\n"


def nearest_code(period_code0, period_step):
    frequencies = [1e-6 / (period_code0 + period_step * code) for code in range(128)]
    if frequencies[0] <= TARGET_MHZ:
        return 0
    if frequencies[127] > TARGET_MHZ:
        return 127
    high = next(code for code in range(128) if frequencies[code] <= TARGET_MHZ)
    low = high - 1
    if abs(frequencies[low] - TARGET_MHZ) <= abs(frequencies[high] - TARGET_MHZ):
        return low
    return high


class SearchTest(unittest.TestCase):
    def search(self, period_code0, period_step, dead_code=128):
        folder = tempfile.mkdtemp(prefix="trimmed_", dir=os.environ.get("TMPDIR"))
        self.addCleanup(shutil.rmtree, folder)
        deck = os.path.join(folder, "trimmed.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(period_code0, period_step, dead_code))
        result, figures = run_deck(deck, folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result, figures

    def check(self, period_code0, period_step, expected, most_runs):
        self.assertEqual(nearest_code(period_code0, period_step), expected)
        result, figures = self.search(period_code0, period_step)
        self.assertEqual(figures.get("trim_code"), [expected], result.stdout)
        self.assertAlmostEqual(figures["f_trimmed_mhz"][0],
                               1e-6 / (period_code0 + period_step * expected), delta=1e-3)
        # 1.2 V across 12 kOhm
        self.assertAlmostEqual(figures["i_enabled_ua"][0], 100.0, delta=1e-3)
        self.assertLessEqual(len(figures["f_search_mhz"]), most_runs, result.stdout)

    def test_typical_slope(self):
        # Code 49 is 200.06 MHz and code 50 is 199.01 MHz.
        self.check(3.7e-9, 26.5e-12, 49, 3)

    def test_steep_slope(self):
        # Code 21 is 201.13 MHz and code 22 is 199.84 MHz.
        self.check(4.3e-9, 32.0e-12, 22, 5)

    def test_shallow_slope(self):
        # Code 88 is 200.19 MHz and code 89 is 199.38 MHz.
        self.check(3.2e-9, 20.4e-12, 88, 5)

    def test_slow_at_code_0(self):
        self.check(5.1e-9, 20.0e-12, 0, 1)

    def test_fast_at_code_127(self):
        self.check(2.0e-9, 20.0e-12, 127, 5)

    def test_run_without_frequency(self):
        # The tap stops toggling from code 30, short of 200 MHz near code 49.
        result, figures = self.search(3.7e-9, 26.5e-12, dead_code=30)
        self.assertNotIn("trim_code", figures, result.stdout)
        self.assertIn("trim_code not found", result.stdout)


if __name__ == "__main__":
    unittest.main()
