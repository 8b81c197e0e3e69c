import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import collect

SCRIPT = Path(__file__).with_name("collect.py")

LIMITS = """
[[spec]]
name = "ceiling"
about = "Lowest-load code at own conditions | ring domain"
figure = "span.f_code0_mhz"
max = 500
unit = "MHz"

[[spec]]
name = "startup_enable"
about = "Full-swing oscillation after enable"
figure = "startup_enable.t_start_ns"
max = 20
unit = "ns"

[[spec]]
name = "matching"
figure = "matching.f_mhz"
samples = 30
statistic = "sigma/mean"
max = 0.010
"""

CONFIG = """include = "limits.toml"

[[spec]]
name = "divide_ratio"
figure = "span.div_ratio_code0"
min = 3.98
max = 4.02
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

TABLE = HEADER + """\
| Lowest-load code at own conditions \\| ring domain | at most 500 | 512.3 | MHz | hot | 498.1 | 512.3 | missed on the schematic |
| Full-swing oscillation after enable | at most 20 | 14.4 | ns | hot | 10.4 | 14.4 | met on the schematic |
| divide_ratio | at least 3.98, at most 4.02 | 4 |  | hot | 4 | 4 | met on the schematic |
| matching | at most 0.01 | 0.004 |  | tt, sigma/mean of 30 samples | 0.004 | 0.004 | met on the schematic |
"""

VALUES = """row,where,value,unit,netlist
ceiling,cold,498.1,MHz,schematic
ceiling,hot,512.3,MHz,schematic
startup_enable,hot,14.4,ns,schematic
startup_enable,cold,10.4,ns,schematic
divide_ratio,hot,4.0,,schematic
matching,"tt, sigma/mean of 30 samples",0.004,,schematic
"""


class Collect(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "limits.toml").write_text(LIMITS)
        (self.root / "config.toml").write_text(CONFIG)
        (self.root / "runs").mkdir()
        (self.root / "runs" / "commit").write_text("abc1234\n")
        self.crossing("hot", TABLE, VALUES)

    def tearDown(self):
        self.folder.cleanup()

    def crossing(self, name, table, values, status="1", cpu="Command exited with non-zero status 1\n90.0 30.0\n"):
        spec = self.root / "runs" / name / "spec"
        spec.mkdir(parents=True, exist_ok=True)
        for file, text in [("table.md", table), ("values.csv", values)]:
            if text is not None:
                (spec / file).write_text(text)
        (self.root / "runs" / (name + ".command")).write_text("signoff sim config.toml span\n")
        (self.root / "runs" / (name + ".status")).write_text(status + "\n")
        (self.root / "runs" / (name + ".cpu")).write_text(cpu)

    def run_script(self, *names):
        return subprocess.run(
            [sys.executable, str(SCRIPT), "--config", "config.toml", "--folder", "runs",
             "--output", "runs/out.rst", *names],
            cwd=self.root, capture_output=True, text=True)

    def collected(self, name="hot"):
        previous = os.getcwd()
        os.chdir(self.root)
        try:
            rows = collect.rows_by_text(collect.spec_rows("config.toml"))
            return collect.collect("runs", name, rows)
        finally:
            os.chdir(previous)

    def test_known_answers(self):
        crossing = self.collected()
        entries = {entry["name"]: entry for entry in crossing["entries"]}
        self.assertEqual(entries["ceiling"]["number"], 512.3)
        self.assertEqual(entries["ceiling"]["verdict"], "missed")
        self.assertEqual(entries["startup_enable"]["number"], 14.4)
        self.assertEqual(entries["startup_enable"]["verdict"], "met")
        self.assertEqual(entries["divide_ratio"]["figure"], "span.div_ratio_code0")
        self.assertEqual(entries["matching"]["figure"], "matching.f_mhz, sigma/mean")
        self.assertEqual(crossing["cpu_seconds"], 120.0)
        lower, upper = entries["matching"]["interval"]
        self.assertAlmostEqual(lower, 0.003186, delta=1e-6)
        self.assertAlmostEqual(upper, 0.005377, delta=1e-6)
        self.assertEqual(collect.failures(crossing), 1)

    def test_value_follows_the_table_where_in_both_orders(self):
        lines = VALUES.splitlines()
        swapped = "\n".join([lines[0], lines[2], lines[1], lines[4], lines[3]] + lines[5:]) + "\n"
        self.crossing("hot", TABLE, swapped)
        entries = {entry["name"]: entry for entry in self.collected()["entries"]}
        self.assertEqual(entries["ceiling"]["number"], 512.3)
        self.assertEqual(entries["startup_enable"]["number"], 14.4)

    def test_report_and_exit(self):
        result = self.run_script("hot")
        self.assertEqual(result.returncode, 1)
        self.assertIn("hot: 1 failing of 4 rows", result.stdout)
        text = (self.root / "runs" / "out.rst").read_text()
        self.assertIn("     - 512.3 MHz\n     - hot\n     - missed", text)
        self.assertIn("     - 14.4 ns\n     - hot\n     - met", text)
        self.assertIn("2.0 CPU-minutes, exit status 1", text)
        self.assertIn("from 30 samples (chi-square): 0.003186 to 0.005377", text)

    def test_clean_crossing_passes(self):
        table = HEADER + "| Full-swing oscillation after enable | at most 20 | 14.4 | ns | hot | 14.4 | 14.4 | met on the schematic |\n"
        self.crossing("hot", table, VALUES, status="0", cpu="60.0 0.0\n")
        result = self.run_script("hot")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("crossings: 0 failing", result.stdout)

    def test_failed_run_without_rows_fails(self):
        table = HEADER + "| Full-swing oscillation after enable | at most 20 | 14.4 | ns | hot | 14.4 | 14.4 | met on the schematic |\n"
        self.crossing("hot", table, VALUES, status="1")
        self.assertEqual(self.run_script("hot").returncode, 1)

    def test_not_measured_fails(self):
        table = HEADER + "| Full-swing oscillation after enable | at most 20 |  | ns |  |  |  | not measured |\n"
        self.crossing("hot", table, "row,where,value,unit,netlist\n", status="1")
        crossing = self.collected()
        self.assertIsNone(crossing["entries"][0]["number"])
        self.assertEqual(collect.failures(crossing), 1)
        self.assertIn("     - none\n     - none\n     - not measured", collect.report([crossing], "abc1234"))

    def test_broken_inputs_fail(self):
        cases = {
            "no table": (None, VALUES),
            "no values": (TABLE, None),
            "garbled line": (TABLE + "| matching | at most 0.01 |\n", VALUES),
            "unknown row": (TABLE.replace("Full-swing", "Half-swing"), VALUES),
            "unknown status": (TABLE.replace("met on the schematic", "passed"), VALUES),
            "value missing": (TABLE, VALUES.replace("startup_enable,hot", "startup_enable,warm")),
            "value garbled": (TABLE, VALUES.replace("14.4", "fourteen")),
            "value not finite": (TABLE, VALUES.replace("14.4", "nan")),
            "no header": (TABLE.split("\n", 2)[2], VALUES),
        }
        for case, (table, values) in cases.items():
            with self.subTest(case=case):
                self.crossing(case.replace(" ", "_"), table, values)
                result = self.run_script(case.replace(" ", "_"))
                self.assertEqual(result.returncode, 1)
                self.assertIn("Not collected", (self.root / "runs" / "out.rst").read_text())

    def test_missing_status_fails(self):
        (self.root / "runs" / "hot.status").unlink()
        result = self.run_script("hot")
        self.assertEqual(result.returncode, 1)
        self.assertIn("hot: cannot read", result.stdout)

    def test_missing_crossing_fails(self):
        result = self.run_script("hot", "cold")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cold: cannot read", result.stdout)


if __name__ == "__main__":
    unittest.main()
