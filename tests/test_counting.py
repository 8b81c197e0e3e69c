import bisect
import math
import os
import pathlib
import random
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "counting.py"
sys.path.insert(0, str(SCRIPT.parent))

import counting  # noqa: E402
import waveform  # noqa: E402

EDGE = 40e-12
NS = 1e-9
BITS = ["code{}".format(bit) for bit in range(16)]


def uneven_grid(stop, step, seed, breakpoints):
    generator = random.Random(seed)
    points = {point for point in breakpoints if 0 <= point <= stop}
    instant = 0.0
    while instant < stop:
        points.add(instant)
        instant += step * generator.uniform(0.3, 1.7)
    points.add(stop)
    return sorted(points)


def write_wrdata(path, columns):
    with open(path, "w") as handle:
        handle.write(" " + "".join("{:<16}".format(name) for name in columns) + "\n")
        for row in zip(*columns.values()):
            handle.write("".join(" {:.8e} ".format(value) for value in row) + "\n")


def logic_level(instant, toggles):
    started = bisect.bisect_left(toggles, instant + EDGE / 2)
    if started == 0:
        return 0.0
    share = min(1.0, (instant - toggles[started - 1] + EDGE / 2) / EDGE)
    before = (started - 1) % 2
    return before + (started % 2 - before) * share


def tap_level(instant, segments):
    phase = -0.7
    for index, (start, frequency) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else math.inf
        if instant > start:
            phase += 2 * math.pi * frequency * (min(instant, end) - start)
    return 0.5 + 0.5 * math.sin(phase)


def counting_case(folder, windows=((110 * NS, 910 * NS),), done=960 * NS,
                  codes=((930 * NS, 12), (970 * NS, 40), (995 * NS, 77)), segments=((0.0, 200e6),),
                  stop=1100 * NS, names=None, supply=1.2, seed=7, taps_b=None, file_name="counting.txt"):
    toggles = {"ref_clk": [], "window": [], "done": [] if done is None else [done]}
    for cycle in range(int(stop / (50 * NS)) + 1):
        toggles["ref_clk"] += [(10 + 50 * cycle) * NS, (35 + 50 * cycle) * NS]
    for rise, fall in windows:
        toggles["window"] += [rise] if fall is None else [rise, fall]
    for name in BITS:
        toggles[name] = []
    previous = 0
    for instant, code in codes:
        for bit, name in enumerate(BITS):
            if (code ^ previous) >> bit & 1:
                toggles[name].append(instant)
        previous = code

    breakpoints = [toggle + side * EDGE / 2 for times in toggles.values() for toggle in times
                   for side in (-1, 1)]
    time = uneven_grid(stop, 0.4 * NS, seed, breakpoints)
    columns = {"time": time,
               "tap": [supply * tap_level(instant, segments) for instant in time],
               "vdd": [supply] * len(time)}
    if taps_b is not None:
        columns["tap_b"] = [supply * tap_level(instant, taps_b) for instant in time]
    for name, times in toggles.items():
        columns[name] = [supply * logic_level(instant, times) for instant in time]

    if names is None:
        names = ["time"] + ["v({})".format(name) for name in ["tap", "ref_clk", "window", "done"] + BITS + ["vdd"]]
        if taps_b is not None:
            names.append("tap_b")
    labelled = {name: columns[waveform.column_key(name)] for name in names}
    write_wrdata(os.path.join(folder, file_name), labelled)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="counting_", dir=os.environ.get("TMPDIR"))
        self.addCleanup(shutil.rmtree, self.folder)

    def figures(self):
        figures = dict(counting.measure(self.folder))
        self.assertEqual(list(figures), ["first_code", "t_window_ns", "f_ring_mhz",
                                         "predicted_count", "count_error", "early_changes"])
        return {name: float(value) for name, value in figures.items()}

    def assert_figures(self, first_code, window_ns, predicted, error, early):
        figures = self.figures()
        self.assertEqual(figures["first_code"], first_code)
        self.assertAlmostEqual(figures["t_window_ns"], window_ns, delta=0.001)
        self.assertAlmostEqual(figures["f_ring_mhz"], 200.0, delta=0.01)
        self.assertAlmostEqual(figures["predicted_count"], predicted, delta=0.05)
        self.assertAlmostEqual(figures["count_error"], error, delta=0.05)
        self.assertEqual(figures["early_changes"], early)


class MeasureTest(Folder):
    def test_exact_count(self):
        # Done rises at 960 ns while the code still reads 12. The code is 40
        # at the falling edge at 985 ns and 77 at the rising edge at 1010 ns.
        counting_case(self.folder)
        self.assert_figures(40, 800.0, 40.0, 0.0, 0)

    def test_supply_corners(self):
        for supply in (1.08, 1.32):
            counting_case(self.folder, supply=supply)
            with self.subTest(supply=supply):
                self.assert_figures(40, 800.0, 40.0, 0.0, 0)

    def test_count_one_high(self):
        counting_case(self.folder, codes=((960 * NS, 41),))
        self.assert_figures(41, 800.0, 40.0, 1.0, 0)

    def test_divided_too_far(self):
        counting_case(self.folder, codes=((960 * NS, 20),))
        self.assert_figures(20, 800.0, 40.0, -20.0, 0)

    def test_long_window_last(self):
        # The ring runs at 250 MHz until the gap, and a third window opens
        # before done rises and closes after it.
        counting_case(self.folder, windows=((110 * NS, 510 * NS), (610 * NS, 1410 * NS), (1445 * NS, 1700 * NS)),
                      done=1460 * NS, codes=((530 * NS, 12), (1420 * NS, 40)),
                      segments=((0.0, 250e6), (560 * NS, 200e6)), stop=1800 * NS)
        self.assert_figures(40, 800.0, 40.0, 0.0, 0)

    def test_long_window_first(self):
        counting_case(self.folder, windows=((110 * NS, 910 * NS), (1010 * NS, 1410 * NS), (1445 * NS, 1700 * NS)),
                      done=1460 * NS, codes=((930 * NS, 50), (1420 * NS, 20)),
                      segments=((0.0, 250e6), (960 * NS, 200e6)), stop=1800 * NS)
        self.assert_figures(20, 400.0, 20.0, 0.0, 0)

    def test_change_inside_window(self):
        counting_case(self.folder, codes=((300 * NS, 40),))
        self.assert_figures(40, 800.0, 40.0, 0.0, 1)

    def test_change_in_gap(self):
        counting_case(self.folder, codes=((930 * NS, 40),))
        self.assert_figures(40, 800.0, 40.0, 0.0, 0)

    def test_names_and_order(self):
        names = ["TIME", "vdd"] + list(reversed(BITS)) + ["done", "Window", "v(REF_CLK)", "tap"]
        counting_case(self.folder, names=names)
        self.assert_figures(40, 800.0, 40.0, 0.0, 0)

    def test_done_never_rises(self):
        for done in (None, -1 * NS):
            counting_case(self.folder, done=done)
            with self.subTest(done=done), self.assertRaises(waveform.MeasureError):
                counting.measure(self.folder)

    def test_no_window_before_done(self):
        for windows in (((110 * NS, 990 * NS),), ((110 * NS, None),), ((1000 * NS, 1050 * NS),), ()):
            counting_case(self.folder, windows=windows)
            with self.subTest(windows=windows), self.assertRaises(waveform.MeasureError):
                counting.measure(self.folder)

    def test_ring_stopped(self):
        # At 13.5 MHz the window holds nine rising edges of the tap, one too
        # few, and at 15 MHz it holds ten.
        for frequency, edges in ((13.5e6, 9), (15e6, 10)):
            counting_case(self.folder, segments=((0.0, 0.0), (300 * NS, frequency), (1000 * NS, 0.0)))
            table = waveform.read_table(os.path.join(self.folder, "counting.txt"), counting.NAMES)
            found = waveform.crossings(table["time"], table["tap"], table["vdd"], 0.5, True)
            self.assertEqual(len([edge for edge in found if 110 * NS <= edge <= 910 * NS]), edges)
            if edges < counting.TAP_EDGES:
                with self.assertRaises(waveform.MeasureError):
                    counting.measure(self.folder)
            else:
                self.assertAlmostEqual(self.figures()["f_ring_mhz"], 15.0, delta=0.001)
        counting_case(self.folder, segments=((0.0, 0.0),))
        with self.assertRaises(waveform.MeasureError):
            counting.measure(self.folder)

    def test_no_sample_after_done(self):
        counting_case(self.folder, done=1090 * NS, codes=((1000 * NS, 40),))
        with self.assertRaises(waveform.MeasureError):
            counting.measure(self.folder)


class LevelTest(unittest.TestCase):
    def test_threshold_follows_vdd(self):
        table = {"time": [0.0, 1.0, 2.0], "vdd": [0.8, 1.0, 1.2], "done": [0.55, 0.55, 0.55]}
        self.assertEqual([waveform.is_high(table, "done", instant) for instant in (0.0, 0.5, 1.8, 2.0)],
                         [True, True, False, False])
        falls = waveform.crossings(table["time"], table["done"], table["vdd"], 0.5, False)
        self.assertEqual(len(falls), 1)
        self.assertAlmostEqual(falls[0], 1.5, places=12)
        self.assertEqual(waveform.crossings(table["time"], table["done"], table["vdd"], 0.5, True), [])

    def test_edges_alternate(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 0.6, 1.2, 0.6, 0.0]
        vdd = [1.2] * 5
        self.assertEqual(waveform.crossings(time, values, vdd, 0.5, True), [1.0])
        self.assertEqual(waveform.crossings(time, values, vdd, 0.5, False), [3.0])


class CommandTest(Folder):
    def run_script(self, *arguments, environment=None):
        env = {"PATH": os.environ.get("PATH", ""), "HOME": ""}
        env.update(environment or {})
        return subprocess.run([sys.executable, str(SCRIPT)] + list(arguments), cwd=ROOT,
                              env=env, capture_output=True, text=True, timeout=120)

    def assert_fails(self, *arguments, environment=None):
        result = self.run_script(*arguments, environment=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("counting:", result.stderr)
        return result

    def parse(self, stdout):
        figures = {}
        for line in stdout.splitlines():
            name, value = [field.strip() for field in line.split("=")]
            figures[name] = float(value)
        return figures

    def test_folder_argument(self):
        counting_case(self.folder, codes=((960 * NS, 41),))
        result = self.run_script(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.parse(result.stdout)
        self.assertEqual(figures["first_code"], 41)
        self.assertAlmostEqual(figures["count_error"], 1.0, delta=0.05)
        self.assertEqual(figures["early_changes"], 0)
        self.assertNotIn(".", result.stdout.split("early_changes = ")[1])

    def test_signoff_dir(self):
        counting_case(self.folder, codes=((300 * NS, 40),))
        environment = {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": "1.2",
                       "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
        result = self.run_script(environment=environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.parse(result.stdout)
        self.assertAlmostEqual(figures["count_error"], 0.0, delta=0.05)
        self.assertEqual(figures["early_changes"], 1)

    def test_no_folder(self):
        self.assert_fails()
        self.assert_fails(self.folder, self.folder)

    def test_missing_file(self):
        self.assert_fails(self.folder)

    def test_empty_file(self):
        path = os.path.join(self.folder, "counting.txt")
        header = " ".join(["time"] + counting.NAMES) + "\n"
        for text in ("", "\n\n", header, header + " 0.0" * 22 + "\n"):
            with open(path, "w") as handle:
                handle.write(text)
            self.assert_fails(self.folder)

    def test_garbled_lines(self):
        path = os.path.join(self.folder, "counting.txt")
        changes = [
            (900, lambda fields: fields[:3] + ["1.2V"] + fields[4:]),
            (900, lambda fields: fields[:-1]),
            (900, lambda fields: fields + ["0.0"]),
            (900, lambda fields: fields[:5] + ["-"] + fields[6:]),
            (900, lambda fields: []),
            (0, lambda fields: [field for field in fields if field != "v(code7)"]),
            (0, lambda fields: [field.replace("v(code7)", "v(code3)") for field in fields]),
        ]
        for number, change in changes:
            counting_case(self.folder)
            with open(path) as handle:
                lines = handle.read().splitlines()
            lines[number] = " ".join(change(lines[number].split()))
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            result = self.assert_fails(self.folder)
            self.assertIn("counting.txt", result.stderr)

    def test_missing_column(self):
        counting_case(self.folder, names=["time", "tap", "ref_clk", "window", "done"] + BITS[:15] + ["vdd"])
        self.assert_fails(self.folder)

    def test_done_never_rises(self):
        counting_case(self.folder, done=None)
        self.assert_fails(self.folder)


if __name__ == "__main__":
    unittest.main()
