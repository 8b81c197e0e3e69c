import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "pair"))

import ageing as pair_ageing  # noqa: E402

CASES = ROOT / "tests" / "cases"
MEASURED = {"ratio_fresh": 1.0001, "ratio_aged": 0.9981, "f_a_fresh_mhz": 200.0, "f_a_aged_mhz": 196.0,
            "f_b_fresh_mhz": 199.98, "f_b_aged_mhz": 199.98}


class RingPmos(unittest.TestCase):
    def test_seven_in_node_order(self):
        text = (CASES / "pair_ring_core.spice").read_text()
        self.assertEqual(pair_ageing.ring_pmos(text), ["x80", "x65", "x241", "x165", "x258", "x341", "x362"])

    def test_missing_stage_fails(self):
        text = (CASES / "pair_ring_core_missing.spice").read_text()
        with self.assertRaisesRegex(pair_ageing.BenchError, "n5"):
            pair_ageing.ring_pmos(text)

    def test_no_core_fails(self):
        text = (CASES / "pair_ring_core.spice").read_text().replace("ring_core", "ring_cell")
        with self.assertRaises(pair_ageing.BenchError):
            pair_ageing.ring_pmos(text)

    def test_unended_core_fails(self):
        text = (CASES / "pair_ring_core.spice").read_text().replace(".ends ring_core", "")
        with self.assertRaises(pair_ageing.BenchError):
            pair_ageing.ring_pmos(text)

    def test_shift_follows_every_reset(self):
        text = (CASES / "pair_ring_core.spice").read_text()
        deck = pair_ageing.deck("header.lib", "cells.spice", text, pair_ageing.ring_pmos(text))
        control = deck[deck.index(".control"):]
        alters = [line for line in control.splitlines() if line.startswith("alter ")]
        self.assertEqual(len(alters), 7)
        self.assertIn("alter @n.xdut.xcore.x80.nsg13_lv_pmos[delvto]=0.02", alters)
        self.assertLess(control.rindex("reset"), control.index(alters[0]))
        self.assertLess(control.index(alters[-1]), control.index("benches/common/ratio ratio_aged"))


class Figures(unittest.TestCase):
    def test_known_answer(self):
        results = dict(pair_ageing.figures(MEASURED))
        self.assertAlmostEqual(results["ratio_fall_pct"], 0.19998, places=4)
        self.assertAlmostEqual(results["f_a_shift_pct"], -2.0, places=9)
        self.assertAlmostEqual(results["f_b_shift_pct"], 0.0, places=9)

    def test_swapped_runs_give_a_rise(self):
        swapped = dict(MEASURED, ratio_fresh=MEASURED["ratio_aged"], ratio_aged=MEASURED["ratio_fresh"])
        self.assertLess(dict(pair_ageing.figures(swapped))["ratio_fall_pct"], -0.19)

    def test_zero_frequency_fails(self):
        with self.assertRaises(pair_ageing.BenchError):
            pair_ageing.figures(dict(MEASURED, f_a_aged_mhz=0.0))


class Printed(unittest.TestCase):
    def test_last_value_counts(self):
        text = "ratio_fresh = 1.0000001537e+00\nnoise\nratio_fresh = 9.99e-01\n"
        self.assertEqual(pair_ageing.printed(text, ["ratio_fresh"]), {"ratio_fresh": 0.999})

    def test_missing_name_fails(self):
        with self.assertRaisesRegex(pair_ageing.BenchError, "ratio_aged"):
            pair_ageing.printed("ratio_fresh = 1.0\n", ["ratio_fresh", "ratio_aged"])

    def test_garbled_value_fails(self):
        with self.assertRaises(pair_ageing.BenchError):
            pair_ageing.printed("ratio_fresh = 1.0x\n", ["ratio_fresh"])


if __name__ == "__main__":
    unittest.main()
