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
SCRIPT = ROOT / "benches" / "startup.py"
sys.path.insert(0, str(SCRIPT.parent))

import startup  # noqa: E402
import waveform  # noqa: E402

FREQUENCY = 200e6
OMEGA = 2 * math.pi * FREQUENCY
THRESHOLD_PHASE = math.asin(0.8)


def uneven_grid(stop, step, seed):
    generator = random.Random(seed)
    points = []
    instant = 0.0
    while instant < stop:
        points.append(instant)
        instant += step * generator.uniform(0.3, 1.7)
    points.append(stop)
    return points


def write_wrdata(path, columns):
    with open(path, "w") as handle:
        handle.write(" " + "".join("{:<16}".format(name) for name in columns) + "\n")
        for row in zip(*columns.values()):
            handle.write("".join(" {:.8e} ".format(value) for value in row) + "\n")


# Ring node n1 repeats the tap on the same supply unless a case gives its own.
def write_case(folder, time, tap, vdd, trigger, node=None, ring_supply=None):
    columns = {"time": time, "v(tap)": tap, "v(vdd)": vdd,
               "n1": tap if node is None else node,
               "vdd_ring": vdd if ring_supply is None else ring_supply}
    write_wrdata(os.path.join(folder, "startup.txt"), columns)
    with open(os.path.join(folder, "trigger.txt"), "w") as handle:
        handle.write("{:.6E}".format(trigger))


def sine_case(folder, shape, stop, trigger, supply=lambda instant: 1.2, seed=3):
    time = uneven_grid(stop, 20e-12, seed)
    vdd = [supply(instant) for instant in time]
    tap = [level * shape(instant) for instant, level in zip(time, vdd)]
    write_case(folder, time, tap, vdd, trigger)


def low_start(trigger, delay=0.0):
    def shape(instant):
        start = trigger + delay
        return 0.5 - 0.5 * math.cos(OMEGA * (instant - start)) if instant > start else 0.0
    return shape


def bisect_root(function, low, high):
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Ramped sine: the amplitude grows linearly over 15 ns on a supply that
# ramps from 0.5 V to 1.2 V over 25 ns, so only the instantaneous vdd
# gives the expected thresholds.
def envelope(instant):
    return min(1.0, instant / 15e-9)


def ramped_shape(instant):
    return 0.5 + 0.5 * envelope(instant) * math.sin(OMEGA * instant)


def ramped_supply(instant):
    return 0.5 + 0.7 * min(1.0, instant / 25e-9)


def ramped_events(trigger, stop):
    events = []
    quarter = 0.25 / FREQUENCY
    for index in range(int(stop * FREQUENCY)):
        start = index / FREQUENCY
        for offset, sign in ((0.0, 1), (2 * quarter, -1)):
            low, high = start + offset, start + offset + quarter
            def excess(instant, sign=sign):
                return sign * envelope(instant) * math.sin(OMEGA * instant) - 0.8
            if excess(high) > 0 and low > trigger:
                events.append((bisect_root(excess, low, high), sign))
    return events


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="startup_", dir=os.environ.get("TMPDIR"))
        self.addCleanup(shutil.rmtree, self.folder)

    def figures(self):
        figures = dict(startup.measure(self.folder))
        self.assertEqual(list(figures), ["t_start_tap_ns", "t_start_n1_ns", "t_start_ns"])
        return {name: float(value) for name, value in figures.items()}

    def start_ns(self):
        return self.figures()["t_start_ns"]


class MeasureTest(Folder):
    def test_ramped_sine(self):
        trigger = 1e-9
        sine_case(self.folder, ramped_shape, 30e-9, trigger, ramped_supply)
        events = ramped_events(trigger, 30e-9)
        self.assertEqual([sign for _, sign in events[:4]], [-1, 1, -1, 1])
        expected = (events[3][0] - trigger) * 1e9
        self.assertAlmostEqual(self.start_ns(), expected, delta=0.01)

        table = waveform.read_table(os.path.join(self.folder, "startup.txt"), ["tap", "vdd"])
        found = startup.transitions(table["time"], table["tap"], table["vdd"], trigger)
        self.assertEqual([kind for _, kind in found[:3]], ["rising", "falling", "rising"])
        for (instant, _), (event, _) in zip(found, events[1:]):
            self.assertAlmostEqual(instant * 1e9, event * 1e9, delta=0.01)

    def test_first_transition_falling(self):
        # The tap runs before the trigger and is at mid level, rising, when
        # it arrives. Reaching 90 % only sets the state.
        trigger = 10e-9
        sine_case(self.folder, lambda instant: 0.5 + 0.5 * math.sin(OMEGA * instant), 25e-9, trigger)
        expected = (3 * math.pi + THRESHOLD_PHASE) / OMEGA * 1e9
        self.assertAlmostEqual(self.start_ns(), expected, delta=0.005)
        self.assertAlmostEqual(expected, 8.238, delta=0.001)

        table = waveform.read_table(os.path.join(self.folder, "startup.txt"), ["tap", "vdd"])
        found = startup.transitions(table["time"], table["tap"], table["vdd"], trigger)
        self.assertEqual([kind for _, kind in found[:3]], ["falling", "rising", "falling"])

    def test_low_at_trigger(self):
        # Low at the trigger sets the state at once, so the first rising
        # swing is the first transition.
        trigger = 4e-9
        sine_case(self.folder, low_start(trigger), 20e-9, trigger)
        expected = (2 * math.pi + math.acos(-0.8)) / OMEGA * 1e9
        self.assertAlmostEqual(self.start_ns(), expected, delta=0.005)
        self.assertAlmostEqual(expected, 6.988, delta=0.001)

    def test_later_of_tap_and_node(self):
        # n1 swings on a 1.0 V ring supply, which its 90% threshold must
        # follow, and starts 1.5 ns before or after the tap.
        trigger = 4e-9
        early = (2 * math.pi + math.acos(-0.8)) / OMEGA * 1e9
        time = uneven_grid(25e-9, 20e-12, 7)
        for tap_delay, node_delay in ((1.5e-9, 0.0), (0.0, 1.5e-9)):
            tap_shape, node_shape = low_start(trigger, tap_delay), low_start(trigger, node_delay)
            tap = [1.2 * tap_shape(instant) for instant in time]
            node = [1.0 * node_shape(instant) for instant in time]
            write_case(self.folder, time, tap, [1.2] * len(time), trigger, node, [1.0] * len(time))
            with self.subTest(tap_delay=tap_delay, node_delay=node_delay):
                figures = self.figures()
                self.assertAlmostEqual(figures["t_start_tap_ns"], early + tap_delay * 1e9, delta=0.005)
                self.assertAlmostEqual(figures["t_start_n1_ns"], early + node_delay * 1e9, delta=0.005)
                self.assertAlmostEqual(figures["t_start_ns"], early + 1.5, delta=0.005)

    def test_node_without_full_swing(self):
        # n1 swings to its own 0.9 V ring supply, 75% of VDD. Held to a ring
        # supply at VDD it never swings fully, and the measurement fails
        # although the tap is good.
        trigger = 4e-9
        time = uneven_grid(20e-9, 20e-12, 9)
        shape = low_start(trigger)
        tap = [1.2 * shape(instant) for instant in time]
        node = [0.9 * shape(instant) for instant in time]
        write_case(self.folder, time, tap, [1.2] * len(time), trigger, node, [0.9] * len(time))
        self.assertAlmostEqual(self.start_ns(), 6.988, delta=0.005)
        write_case(self.folder, time, tap, [1.2] * len(time), trigger, node, [1.2] * len(time))
        with self.assertRaises(waveform.MeasureError):
            startup.measure(self.folder)

    def test_uneven_periods(self):
        # Swings with unequal spacing, widening and then narrowing, tell the
        # second, third and fourth transitions apart.
        trigger = 2e-9
        time = uneven_grid(12e-9, 20e-12, 5)
        for corners, expected in (([1, 2, 4, 7], 4.09), ([1, 4, 6, 7], 6.09)):
            def shape(instant):
                elapsed = (instant - trigger) * 1e9
                passed = [corner for corner in corners if corner <= elapsed]
                if not passed:
                    return 0.0
                level = min(1.0, (elapsed - passed[-1]) / 0.1)
                return level if len(passed) % 2 else 1 - level
            tap = [1.2 * shape(instant) for instant in time]
            write_case(self.folder, time, tap, [1.2] * len(time), trigger)
            with self.subTest(corners=corners):
                self.assertAlmostEqual(self.start_ns(), expected, delta=0.003)

    def test_partial_swing_not_counted(self):
        sine_case(self.folder, lambda instant: 0.5 + 0.35 * math.sin(OMEGA * instant), 25e-9, 1e-9)
        with self.assertRaises(waveform.MeasureError):
            startup.measure(self.folder)

    def test_two_transitions(self):
        trigger = 10e-9
        sine_case(self.folder, lambda instant: 0.5 + 0.5 * math.sin(OMEGA * instant), 17e-9, trigger)
        table = waveform.read_table(os.path.join(self.folder, "startup.txt"), ["tap", "vdd"])
        self.assertEqual(len(startup.transitions(table["time"], table["tap"], table["vdd"], trigger)), 2)
        with self.assertRaises(waveform.MeasureError):
            startup.measure(self.folder)

    def test_trigger_formats(self):
        path = os.path.join(self.folder, "trigger.txt")
        for text, value in (("9E-07", 9e-7), ("1.0e-07\n", 1e-7), (" 2.5e-9 \n", 2.5e-9)):
            with open(path, "w") as handle:
                handle.write(text)
            self.assertEqual(startup.read_trigger(path), value)
        for text in ("", "abc", "1e-7 2e-7", "trigger 9E-07", "nan", "1_0"):
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(waveform.MeasureError):
                startup.read_trigger(path)

    def test_bare_names(self):
        time = uneven_grid(25e-9, 20e-12, 3)
        tap = [0.6 + 0.6 * math.sin(OMEGA * instant) for instant in time]
        path = os.path.join(self.folder, "startup.txt")
        write_wrdata(path, {"time": time, "VDD": [1.2] * len(time), "tap": tap})
        table = waveform.read_table(path, ["tap", "vdd"])
        self.assertEqual(table["vdd"][0], 1.2)
        self.assertAlmostEqual(table["tap"][100], tap[100], places=7)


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
        self.assertIn("startup:", result.stderr)
        return result

    def good_case(self):
        sine_case(self.folder, lambda instant: 0.5 + 0.5 * math.sin(OMEGA * instant), 25e-9, 10e-9)
        return (3 * math.pi + THRESHOLD_PHASE) / OMEGA * 1e9

    def test_folder_argument(self):
        expected = self.good_case()
        result = self.run_script(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [[field.strip() for field in line.split("=")] for line in result.stdout.splitlines()]
        self.assertEqual([name for name, _ in lines], ["t_start_tap_ns", "t_start_n1_ns", "t_start_ns"])
        for _, value in lines:
            self.assertAlmostEqual(float(value), expected, delta=0.005)

    def test_signoff_dir(self):
        expected = self.good_case()
        environment = {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": "1.2",
                       "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
        result = self.run_script(environment=environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["t_start_ns"]), expected, delta=0.005)

    def test_no_folder(self):
        self.assert_fails()

    def test_missing_files(self):
        self.good_case()
        os.remove(os.path.join(self.folder, "trigger.txt"))
        self.assert_fails(self.folder)
        self.good_case()
        os.remove(os.path.join(self.folder, "startup.txt"))
        self.assert_fails(self.folder)

    def test_empty_files(self):
        for name, text in (("startup.txt", ""), ("startup.txt", " time  v(tap)  v(vdd)\n"),
                           ("trigger.txt", ""), ("trigger.txt", "\n")):
            self.good_case()
            with open(os.path.join(self.folder, name), "w") as handle:
                handle.write(text)
            self.assert_fails(self.folder)

    def edit_line(self, number, change):
        path = os.path.join(self.folder, "startup.txt")
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[number] = change(lines[number])
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_garbled_lines(self):
        changes = [
            (500, lambda line: " ".join(line.split()[:1] + ["0.6V"] + line.split()[2:])),
            (500, lambda line: " ".join(line.split()[:2])),
            (500, lambda line: line + " 1.0"),
            (500, lambda line: " ".join(line.split()[:2] + ["nan"])),
            (500, lambda line: ""),
            (0, lambda line: line.replace("v(vdd)", "v(vcc)")),
            (0, lambda line: line.replace("v(tap)", "v(vdd)")),
            (0, lambda line: " ".join(line.split()[:2])),
            (0, lambda line: line.replace("n1", "n2")),
            (0, lambda line: line.replace("vdd_ring", "vdd_rng")),
            (0, lambda line: line.replace("vdd_ring", "tap")),
        ]
        for number, change in changes:
            self.good_case()
            self.edit_line(number, change)
            result = self.assert_fails(self.folder)
            self.assertIn("startup.txt", result.stderr)

    def test_garbled_trigger(self):
        for text in ("abc", "9E-07 1E-06", "trigger 9E-07"):
            self.good_case()
            with open(os.path.join(self.folder, "trigger.txt"), "w") as handle:
                handle.write(text)
            result = self.assert_fails(self.folder)
            self.assertIn("trigger.txt", result.stderr)

    def test_too_few_transitions(self):
        sine_case(self.folder, lambda instant: 0.5 + 0.5 * math.sin(OMEGA * instant), 17e-9, 10e-9)
        self.assert_fails(self.folder)
        sine_case(self.folder, lambda instant: 0.5, 25e-9, 10e-9)
        self.assert_fails(self.folder)

    def test_trigger_outside_run(self):
        sine_case(self.folder, lambda instant: 0.5 + 0.5 * math.sin(OMEGA * instant), 25e-9, 30e-9)
        self.assert_fails(self.folder)


if __name__ == "__main__":
    unittest.main()
