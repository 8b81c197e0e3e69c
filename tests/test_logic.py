import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic  # noqa: E402

RUNNING = "top.dut.ref_clk"

# A hand-written dump with known changes, kept here and written to a temporary
# folder by each test, so that no dump file is committed.
QUIET_DUMP = """$date
	Quiet dump with known changes
$end
$version
	hand written
$end
$timescale
	1ps
$end
$scope module top $end
$scope module dut $end
$var wire 1 ! ref_clk $end
$var wire 1 # a $end
$var wire 4 $ bus [3:0] $end
$var wire 1 % b $end
$var wire 1 & c $end
$var parameter 32 ' WIDTH $end
$scope module sub $end
$var wire 1 # a $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b100 '
$end
#100
$dumpvars
0!
0#
b0 $
1%
x&
$end
#125
1!
1#
#150
0!
0#
1%
#175
1!
b101 $
#200
0!
0&
#225
1!
1#
#250
0!
"""


class QuietDumpTest(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        self.toggles = self.folder / "toggles.vcd"
        self.toggles.write_text(QUIET_DUMP)

    def test_known_changes(self):
        toggles, names, running = logic.count_toggles(self.toggles, RUNNING)
        by_name = {names[code][0]: count for code, count in toggles.items()}
        self.assertEqual(running, 6)
        self.assertEqual(by_name, {"top.dut.a": 3, "top.dut.bus": 2, "top.dut.b": 0,
                                   "top.dut.c": 1, "top.dut.WIDTH": 0})

    def test_alias_counts_once(self):
        toggles, names, _ = logic.count_toggles(self.toggles, RUNNING)
        self.assertIn(["top.dut.a", "top.dut.sub.a"], names.values())
        self.assertEqual(sum(toggles.values()), 6)

    def test_judged_nets(self):
        misses, checks, detail = logic.judge_quiet(self.toggles, 3, RUNNING)
        self.assertEqual((misses, checks), (3, 5))
        self.assertIn("6 bit changes over 3 reference cycles", detail)
        self.assertIn("toggled top.dut.a top.dut.bus top.dut.c", detail)

    def test_dump_shorter_than_quiet_window(self):
        with self.assertRaises(logic.BenchError):
            logic.judge_quiet(self.toggles, 4, RUNNING)

    def test_garbled_dump(self):
        with self.assertRaises(logic.BenchError):
            garbled = self.folder / "garbled.vcd"
            garbled.write_text(QUIET_DUMP.replace("b101 $", "b1O1 $"))
            logic.count_toggles(garbled, RUNNING)

    def test_missing_dump(self):
        with self.assertRaises(logic.BenchError):
            logic.count_toggles(self.folder / "no_such_dump.vcd", RUNNING)

    def test_running_signal_absent(self):
        with self.assertRaises(logic.BenchError):
            logic.count_toggles(self.toggles, "top.dut.ref_clk_gated")

    def test_cut_dump(self):
        cut = self.folder / "cut.vcd"
        cut.write_text(QUIET_DUMP[:QUIET_DUMP.index("$dumpvars") + len("$dumpvars\n0!\n")])
        with self.assertRaises(logic.BenchError):
            logic.count_toggles(cut, RUNNING)


class BenchLogTest(unittest.TestCase):

    def setUp(self):
        self.text = (CASES / "logic_bench.log").read_text()

    def test_known_failures(self):
        cases, quiet_cycles = logic.read_cases(self.text)
        self.assertEqual(quiet_cycles, 3)
        self.assertEqual(cases["short_codes_125mhz"][:2], (2, 6))
        lines, failures = logic.summarise(cases, (5, 43, "quiet"))
        self.assertEqual(failures, 0 + 1 + 0 + 2 + 0 + 3 + 0 + 1 + 4 + 0 + 0 + 2 + 0 + 1 + 0 + 3 + 0 + 1 + 2 + 5)
        self.assertEqual(len(lines), len(logic.CASES) + 1)

    def test_missing_case(self):
        text = "\n".join(line for line in self.text.splitlines()
                         if not line.startswith("case win_long_switch"))
        with self.assertRaises(logic.BenchError):
            logic.read_cases(text)

    def test_garbled_case(self):
        text = self.text.replace("case random_start: 0 misses", "case random_start: no misses")
        with self.assertRaises(logic.BenchError):
            logic.read_cases(text)

    def test_case_twice(self):
        text = self.text + "case trim_decode: 0 misses of 24 checks, again\n"
        with self.assertRaises(logic.BenchError):
            logic.read_cases(text)

    def test_unfinished(self):
        text = self.text.replace("logic bench finished", "logic bench stopped")
        with self.assertRaises(logic.BenchError):
            logic.read_cases(text)

    def test_no_quiet_dump(self):
        text = self.text.replace("quiet dump of 3", "quiet dump of 0")
        with self.assertRaises(logic.BenchError):
            logic.read_cases(text)


class ResetFigureTest(unittest.TestCase):

    def test_one_figure(self):
        self.assertEqual(logic.read_figure("samples 9\nunknown_outputs = 12\n", "unknown_outputs"), 12)

    def test_no_figure(self):
        with self.assertRaises(logic.BenchError):
            logic.read_figure("samples 9\n", "unknown_outputs")

    def test_two_figures(self):
        with self.assertRaises(logic.BenchError):
            logic.read_figure("unknown_outputs = 0\nunknown_outputs = 3\n", "unknown_outputs")


class ResetBenchTest(unittest.TestCase):

    def test_two_unreset_bits(self):
        with tempfile.TemporaryDirectory() as folder:
            unknown, summary = logic.simulate_reset(pathlib.Path(folder), CASES / "logic_reset_unreset.v")
        self.assertEqual(unknown, 2)
        self.assertIn("done 1", summary)

    def test_done_never_rises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(logic.BenchError, "done never rose"):
                logic.simulate_reset(pathlib.Path(folder), CASES / "logic_reset_never_done.v")

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.BenchError):
                logic.simulate_reset(pathlib.Path(folder), CASES / "no_such_netlist.v")


if __name__ == "__main__":
    unittest.main()
