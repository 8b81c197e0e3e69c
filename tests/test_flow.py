import contextlib
import io
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def run(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = figures.main(arguments)
    return status, output.getvalue(), errors.getvalue()


class RouteViolations(unittest.TestCase):
    def test_router_and_antenna_counts_add(self):
        self.assertEqual(figures.route_violations(CASES / "flow_route.json"), 5)

    def test_missing_count_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations(CASES / "flow_route_no_count.json")

    def test_missing_file_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations(CASES / "absent.json")

    def test_not_json_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations(CASES / "flow_timing.log")


class WorstSlacks(unittest.TestCase):
    def test_setup_from_max_and_hold_from_min(self):
        setup, hold = figures.worst_slacks(CASES / "flow_timing.log")
        self.assertEqual(setup, 5.3192)
        self.assertEqual(hold, 0.3728)

    def test_broken_reports_fail(self):
        for name in ("flow_timing_garbled.log", "flow_timing_no_hold.log",
                     "flow_timing_twice.log", "flow_timing_no_path.log", "absent.log"):
            with self.subTest(name=name), self.assertRaises(figures.FigureError):
                figures.worst_slacks(CASES / name)


class Printout(unittest.TestCase):
    def test_names_follow_corners(self):
        status, output, _ = run(["--route", str(CASES / "flow_route.json"),
                                 "--timing", f"slow={CASES / 'flow_timing.log'}",
                                 "--timing", f"fast={CASES / 'flow_timing.log'}"])
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(), [
            "route_violations = 5",
            "setup_slack_slow_ns = 5.3192",
            "hold_slack_slow_ns = 0.3728",
            "setup_slack_fast_ns = 5.3192",
            "hold_slack_fast_ns = 0.3728",
        ])

    def test_one_bad_report_fails_the_whole_printout(self):
        status, output, errors = run(["--route", str(CASES / "flow_route.json"),
                                      "--timing", f"slow={CASES / 'flow_timing.log'}",
                                      "--timing", f"fast={CASES / 'flow_timing_no_hold.log'}"])
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn("worst slack min", errors)


if __name__ == "__main__":
    unittest.main()
