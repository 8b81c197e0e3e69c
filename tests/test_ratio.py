import os
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ratio  # noqa: E402
import waveform  # noqa: E402
from tests.test_counting import BITS, NS, counting_case  # noqa: E402

# Ring B at 160 MHz gives clk_div_b at 40 MHz, so 16 cycles are 400 ns.
WINDOW = ((110 * NS, 510 * NS),)
RING_B = ((0.0, 160e6),)


class RatioTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="ratio_", dir=os.environ.get("TMPDIR"))
        self.addCleanup(shutil.rmtree, self.folder)

    def case(self, **settings):
        options = {"windows": WINDOW, "done": 560 * NS, "codes": ((540 * NS, 20),), "stop": 700 * NS,
                   "segments": ((0.0, 200e6),), "taps_b": RING_B, "file_name": "ratio.txt"}
        options.update(settings)
        counting_case(self.folder, **options)

    def figures(self):
        figures = dict(ratio.measure(self.folder))
        self.assertEqual(list(figures), ["first_code", "window_cycles_b", "f_a_mhz", "f_b_mhz",
                                         "predicted_count", "count_error", "early_changes"])
        return {name: float(value) for name, value in figures.items()}

    def test_known_ratio(self):
        # fA/fB = 200/160, so 16 cycles of clk_div_b hold 20 of clk_div.
        self.case()
        figures = self.figures()
        self.assertEqual(figures["first_code"], 20)
        self.assertAlmostEqual(figures["window_cycles_b"], 16.0, delta=0.01)
        self.assertAlmostEqual(figures["f_a_mhz"], 200.0, delta=0.01)
        self.assertAlmostEqual(figures["f_b_mhz"], 160.0, delta=0.01)
        self.assertAlmostEqual(figures["predicted_count"], 20.0, delta=0.01)
        self.assertAlmostEqual(figures["count_error"], 0.0, delta=0.01)
        self.assertEqual(figures["early_changes"], 0)

    def test_rings_swapped(self):
        # Ring A at 160 MHz over a 16-cycle window of ring B at 200 MHz.
        self.case(windows=((110 * NS, 430 * NS),), segments=((0.0, 160e6),), taps_b=((0.0, 200e6),),
                  codes=((460 * NS, 13),))
        figures = self.figures()
        self.assertAlmostEqual(figures["predicted_count"], 12.8, delta=0.01)
        self.assertAlmostEqual(figures["count_error"], 0.2, delta=0.01)

    def test_count_off_by_two(self):
        self.case(codes=((540 * NS, 22),))
        self.assertAlmostEqual(self.figures()["count_error"], 2.0, delta=0.01)

    def test_window_on_reference_clock(self):
        # A 16-cycle window of the 20 MHz reference is 800 ns, 32 clk_div_b cycles.
        self.case(windows=((110 * NS, 910 * NS),), done=960 * NS, codes=((930 * NS, 40),), stop=1100 * NS)
        with self.assertRaises(waveform.MeasureError):
            ratio.measure(self.folder)

    def test_ring_b_stopped(self):
        self.case(taps_b=((0.0, 0.0),))
        with self.assertRaises(waveform.MeasureError):
            ratio.measure(self.folder)

    def test_missing_column(self):
        names = ["time"] + ["v({})".format(name) for name in ["tap", "ref_clk", "window", "done"] + BITS + ["vdd"]]
        self.case(names=names)
        with self.assertRaises(waveform.MeasureError):
            ratio.measure(self.folder)

    def test_missing_file(self):
        with self.assertRaises(waveform.MeasureError):
            ratio.measure(self.folder)


if __name__ == "__main__":
    unittest.main()
