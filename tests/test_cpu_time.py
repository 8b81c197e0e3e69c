import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cpu_time  # noqa: E402


def make_run(spec, bench, where, start, end, start_name="run.sp", log_name="run.log"):
    folder = os.path.join(spec, bench, where)
    os.makedirs(folder)
    for name, stamp in [(start_name, start), (log_name, end)]:
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


class CpuTime(unittest.TestCase):
    def test_runs_add_up_by_corner(self):
        with tempfile.TemporaryDirectory() as spec:
            make_run(spec, "span", "tt", 1000, 1100)
            make_run(spec, "span", "ss_temp_27_vdd_1.2", 1000, 1250)
            make_run(spec, "span", "ss", 2000, 2030)
            make_run(spec, "model", "ff", 500, 560, start_name="command.log.cmd", log_name="command.log")
            times = cpu_time.bench_runs(spec)
            self.assertEqual(times["span"]["ss_temp_27_vdd_1.2"], 250)
            text = cpu_time.table(times, ["tt", "ss", "ff"])
            self.assertIn("   * - span\n     - 100\n     - 280\n     - \n     - 3\n     - 380", text)
            self.assertIn("   * - model\n     - \n     - \n     - 60\n     - 1\n     - 60", text)
            self.assertIn("Total 440 s", text)
            text = cpu_time.longest(times, ["tt", "ss", "ff"])
            self.assertIn("   * - ss\n     - span\n     - ss_temp_27_vdd_1.2\n     - 250", text)
            self.assertIn("   * - ff\n     - model\n     - ff\n     - 60", text)

    def test_missing_log_or_runs_fail(self):
        with tempfile.TemporaryDirectory() as spec:
            with self.assertRaises(cpu_time.TimeError):
                cpu_time.bench_runs(spec)
            os.makedirs(os.path.join(spec, "span", "tt"))
            open(os.path.join(spec, "span", "tt", "run.sp"), "w").close()
            with self.assertRaises(cpu_time.TimeError):
                cpu_time.bench_runs(spec)


if __name__ == "__main__":
    unittest.main()
