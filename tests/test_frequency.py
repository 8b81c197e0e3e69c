import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "pulse_cut_short.sp"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)$")


def run_deck(deck, folder):
    # The benches find their control scripts through sourcepath, as under signoff.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write("setcs sourcepath = ( $sourcepath '{}' )\n".format(ROOT))
    environment = {"PATH": os.environ.get("PATH", ""), "HOME": folder}
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result, figures


class CutShortTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="frequency_", dir=os.environ.get("TMPDIR"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.result, self.figures = run_deck(DECK, self.folder)
        self.assertEqual(self.result.returncode, 0, self.result.stderr)

    def test_first_run_only(self):
        # Rising edges 4 and 10 of a 10 ns train span six periods.
        self.assertEqual(len(self.figures.get("f_mhz", [])), 1, self.result.stdout)
        self.assertAlmostEqual(self.figures["f_mhz"][0], 100.0, delta=0.01)
        self.assertIn("f_mhz not measured", self.result.stdout)

    def test_run_lengths(self):
        # The first run stops just after its tenth rising edge at 91.05 ns, and
        # the second runs to its full 200 ns.
        first, second = self.figures["run_end_ns"]
        self.assertGreater(first, 91.05)
        self.assertLess(first, 91.5)
        self.assertAlmostEqual(second, 200.0, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
