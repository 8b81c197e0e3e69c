import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "liberty"))
sys.path.insert(0, str(ROOT / "views"))

import liberty  # noqa: E402
import pin_charge  # noqa: E402
from liberty import LibertyError  # noqa: E402
from pin_charge import ChargeError  # noqa: E402

TOY = CASES / "liberty_toy.spice"
TOY_FARADS = {"en": 5e-15, "off": 200e-15, "c0": 11e-15, "f0": 3e-15}
RESULTS = CASES / "liberty_reference.csv"
LEF = CASES / "liberty_reference.lef"
REFERENCE = ROOT / "analog" / "ring_reference.sp"
LIMITS = ROOT / "signoff" / "ring_monitor_analog.limits.toml"
CORNERS = pin_charge.read_corners(LIMITS)


def ramp_into_rc(level, ramp, tau):
    """Time at which an RC low-pass, driven by a 0 to 1 ramp, reaches level."""
    def response(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - (tau / ramp) * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)
    low, high = 0.0, 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < level else (low, middle)
    return low


def measured(edges, vdd, farads):
    """ngspice's values for pins of the given capacitance, each charge
    capacitor starting from 0.1 V and each pin at its level 0.5 ns after its
    ramp started."""
    values = {}
    for edge in edges:
        for kind, start in (("rise", 0.0), ("fall", vdd)):
            name = "{}_{}".format(edge["pin"], kind)
            swing = pin_charge.level(kind, vdd) - start
            values["q_{}_start".format(name)] = 0.1
            values["q_{}_level".format(name)] = 0.1 + farads[edge["pin"]] * swing / pin_charge.CHARGE_FARADS
            values["v_{}_start".format(name)] = start
            values["t_{}_level".format(name)] = edge[kind] + 0.5e-9
    return values


class Netlist(unittest.TestCase):
    def test_ports_across_continuation_lines(self):
        name, ports = pin_charge.subcircuit(TOY.read_text())
        self.assertEqual(name, "toy_macro")
        self.assertEqual(ports, ["en", "off", "c0", "f0", "clk_div", "vdd", "vss"])
        self.assertEqual(pin_charge.inputs(ports), ["en", "off", "c0", "f0"])

    def test_ring_reference_has_off_among_its_inputs(self):
        name, ports = pin_charge.subcircuit(REFERENCE.read_text())
        self.assertEqual(name, "ring_reference")
        pins = pin_charge.inputs(ports)
        self.assertEqual(len(pins), 24)
        self.assertEqual(pins[:2], ["en", "off"])

    def test_bad_netlists(self):
        text = TOY.read_text()
        for bad in ["", text + text, text.replace(" en off", " off"), text.replace("clk_div vdd", "clk vdd"),
                    text.replace(" c0\n", " c0 c0\n")]:
            with self.subTest(text=bad[-60:]):
                with self.assertRaises(ChargeError):
                    pin_charge.subcircuit(bad)


class Schedule(unittest.TestCase):
    def test_one_pin_at_a_time_off_then_en_last(self):
        edges = pin_charge.schedule(["en", "off", "c0", "f0"])
        self.assertEqual([edge["pin"] for edge in edges], ["c0", "f0", "off", "en"])
        for before, after in zip(edges, edges[1:]):
            self.assertGreaterEqual(after["rise"], before["fall"] + before["window"]["fall"])
        for edge in edges:
            self.assertGreater(edge["fall"] - edge["rise"], edge["window"]["rise"])
        self.assertEqual(edges[2]["window"], {"rise": 10e-9, "fall": 10e-9})
        self.assertGreater(pin_charge.stop_time(edges), edges[3]["fall"] + edges[3]["window"]["fall"])


class Corners(unittest.TestCase):
    def test_sign_off_corners_with_typical_passives_where_unset(self):
        self.assertEqual(CORNERS["tt"], {"process": "tt", "vdd": 1.2, "temp": 27.0, "res": "typ", "cap": "typ"})
        self.assertEqual(CORNERS["ss"], {"process": "ss", "vdd": 1.08, "temp": 125.0, "res": "wcs", "cap": "wcs"})
        self.assertEqual(CORNERS["ff"], {"process": "ff", "vdd": 1.32, "temp": -40.0, "res": "bcs", "cap": "bcs"})

    def test_missing_or_garbled_limits_fail(self):
        cases = {"no corner": 'kind = "analog"\n',
                 "no supply": '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n',
                 "garbled": '[[corner]\nname = "tt"\n'}
        with tempfile.TemporaryDirectory() as folder:
            for case, text in cases.items():
                with self.subTest(case=case):
                    path = pathlib.Path(folder) / "limits.toml"
                    path.write_text(text)
                    with self.assertRaises(ChargeError):
                        pin_charge.read_corners(path)
            with self.assertRaises(OSError):
                pin_charge.read_corners(pathlib.Path(folder) / "none.toml")

    def test_unknown_corner_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            status = pin_charge.main(["--netlist", str(TOY), "--limits", str(LIMITS), "--corners", "hot",
                                      "--folder", folder, "--output", str(pathlib.Path(folder) / "out.csv")])
            self.assertNotEqual(status, 0)


class Deck(unittest.TestCase):
    def test_corner_libraries_and_one_charge_capacitor_a_pin(self):
        name, ports = pin_charge.subcircuit(TOY.read_text())
        text = pin_charge.deck(TOY, name, ports, "ss", CORNERS["ss"], "/kit/models")
        self.assertIn(".lib /kit/models/cornerMOSlv.lib mos_ss\n", text)
        self.assertIn(".lib /kit/models/cornerRES.lib res_wcs\n", text)
        self.assertIn(".lib /kit/models/cornerCAP.lib cap_wcs\n", text)
        self.assertIn(".temp 125\n", text)
        self.assertIn("Vdd vdd 0 1.08\n", text)
        self.assertIn("Xdut en off c0 f0 clk_div vdd 0 toy_macro\n", text)
        for pin in ("en", "off", "c0", "f0"):
            self.assertEqual(text.count("Fcharge_{0} 0 charge_{0} V{0} -1\n".format(pin)), 1)
            self.assertEqual(text.count("R{0} {0}_drive {0} 2500\n".format(pin)), 1)
        self.assertNotIn("trrandom", text)
        self.assertNotIn("trnoise", text)


class Capacitance(unittest.TestCase):
    edges = pin_charge.schedule(["en", "c0"])

    def test_known_charge(self):
        found = pin_charge.capacitances(measured(self.edges, 1.2, {"en": 20e-15, "c0": 60e-15}), self.edges, 1.2)
        by_pin = {(item["pin"], item["edge"]): item["capacitance"] for item in found}
        self.assertEqual(len(by_pin), 4)
        for edge in ("rise", "fall"):
            self.assertAlmostEqual(by_pin[("en", edge)] / 20e-15, 1.0, places=9)
            self.assertAlmostEqual(by_pin[("c0", edge)] / 60e-15, 1.0, places=9)

    def test_swapped_sign_fails(self):
        values = measured(self.edges, 1.2, {"en": 20e-15, "c0": 60e-15})
        values["q_c0_rise_level"] = 0.2 - values["q_c0_rise_level"]
        with self.assertRaises(ChargeError):
            pin_charge.capacitances(values, self.edges, 1.2)

    def test_late_short_swing_and_missing_values_fail(self):
        late = self.edges[1]["rise"] + 1.1e-9
        for name, number in [("t_en_rise_level", late), ("v_c0_rise_start", 0.2), ("v_en_fall_start", 0.6),
                             ("q_c0_fall_level", None), ("q_en_rise_start", math.nan)]:
            with self.subTest(name=name):
                values = measured(self.edges, 1.2, {"en": 20e-15, "c0": 60e-15})
                if number is None:
                    del values[name]
                else:
                    values[name] = number
                with self.assertRaises(ChargeError):
                    pin_charge.capacitances(values, self.edges, 1.2)

    def test_printed_values(self):
        output = ("q_en_rise_level     =  2.43867e-02\n"
                  "clk_div_rise        =  2.644730e-10 targ=  1.4e-08 trig=  1.3e-08\n"
                  "Warning: Model issue on line 233 :\n")
        self.assertEqual(pin_charge.printed(output), {"q_en_rise_level": 2.43867e-02, "clk_div_rise": 2.64473e-10})

    def test_transitions_need_both_edges(self):
        self.assertEqual(pin_charge.transitions({"clk_div_rise": 3e-10, "clk_div_fall": 2e-10}),
                         {"rise": 3e-10, "fall": 2e-10})
        with self.assertRaises(ChargeError):
            pin_charge.transitions({"clk_div_rise": 3e-10})


class ToyRun(unittest.TestCase):
    """The whole bench in ngspice with the kit's models, on a netlist of known capacitors."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.name, cls.rows = pin_charge.run(TOY, "ss", CORNERS["ss"], pathlib.Path(cls.folder.name) / "ss")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def values(self, quantity):
        return {(row[4], row[5]): float(row[7]) for row in self.rows if row[6] == quantity}

    def test_capacitances(self):
        found = self.values("capacitance_ff")
        self.assertEqual(len(found), 8)
        for (pin, edge), value in found.items():
            with self.subTest(pin=pin, edge=edge):
                self.assertAlmostEqual(value / (TOY_FARADS[pin] * 1e15), 1.0, delta=0.001)

    def test_time_to_level(self):
        expected = ramp_into_rc(1 - pin_charge.LEVEL_FRACTION, pin_charge.RAMP_S, pin_charge.DRIVE_OHMS * 200e-15)
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertAlmostEqual(self.values("settle_ns")[("off", edge)] * 1e-9 / expected, 1.0, delta=0.01)

    def test_clk_div_edges(self):
        tau = 10e3 * pin_charge.LOAD_F
        expected = ramp_into_rc(0.8, pin_charge.RAMP_S, tau) - ramp_into_rc(0.2, pin_charge.RAMP_S, tau)
        for edge, value in self.values("transition_ns").items():
            with self.subTest(edge=edge):
                self.assertAlmostEqual(value * 1e-9 / expected, 1.0, delta=0.03)
        self.assertEqual(self.values("load_ff"), {("clk_div", ""): pin_charge.LOAD_F * 1e15})

    def test_rows_name_the_corner(self):
        self.assertEqual(self.name, "toy_macro")
        self.assertEqual({tuple(row[1:4]) for row in self.rows}, {("ss", "1.08", "125")})


class FailedRun(unittest.TestCase):
    def test_ngspice_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = pathlib.Path(folder) / "broken.spice"
            netlist.write_text(TOY.read_text().replace("Cen en vss 5f", "Xen en vss no_such_cell"))
            with self.assertRaises(ChargeError):
                pin_charge.run(netlist, "tt", CORNERS["tt"], pathlib.Path(folder) / "tt")

    def test_missing_netlist_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            status = pin_charge.main(["--netlist", str(pathlib.Path(folder) / "none.spice"),
                                      "--limits", str(LIMITS), "--corners", "tt",
                                      "--folder", folder, "--output", str(pathlib.Path(folder) / "out.csv")])
            self.assertNotEqual(status, 0)
            self.assertFalse((pathlib.Path(folder) / "out.csv").exists())


class Generator(unittest.TestCase):
    def generate(self, folder, results=RESULTS, lef=LEF, commit="0123abc", macro="ring_reference"):
        (pathlib.Path(folder) / "commit").write_text(commit + "\n")
        return liberty.main(["--macro", macro, "--schematic", str(ROOT / "analog" / "{}.sp".format(macro)),
                             "--results", str(results), "--lef", str(lef),
                             "--commit", str(pathlib.Path(folder) / "commit"), "--target", "macro-liberty",
                             "--output", str(pathlib.Path(folder) / "views")])

    def test_ring_reference_views(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.generate(folder), 0)
            views = sorted(path.name for path in (pathlib.Path(folder) / "views").iterdir())
            self.assertEqual(views, ["ring_reference_fast_1p32V_m40C.lib", "ring_reference_slow_1p08V_125C.lib",
                                     "ring_reference_typ_1p20V_25C.lib"])
            text = (pathlib.Path(folder) / "views" / "ring_reference_slow_1p08V_125C.lib").read_text()
        self.assertTrue(text.startswith("/* Generated by views/liberty.py from make macro-liberty at commit 0123abc"))
        self.assertIn("library (ring_reference_slow_1p08V_125C) {", text)
        self.assertIn("area : 5000.000;", text)
        self.assertIn("nom_voltage : 1.08;", text)
        self.assertIn("nom_temperature : 125;", text)
        # Corner ss is the second, so off rises with 301 fF and falls with 300 fF,
        # and en, the first, with 11 and 11.25 fF.
        self.assertIn("pin (off) {\n      direction : input;\n      capacitance : 0.301000;\n"
                      "      rise_capacitance : 0.301000;\n      fall_capacitance : 0.300000;", text)
        self.assertIn("pin (en) {\n      direction : input;\n      capacitance : 0.011250;", text)
        self.assertIn("pin (clk_div) {\n      direction : output;\n      max_capacitance : 0.020000;", text)
        self.assertNotIn("timing", text)
        self.assertEqual(text.count("direction : input;"), 24)

    def test_views_read_in_opensta_and_yosys(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.generate(folder), 0)
            view = pathlib.Path(folder) / "views" / "ring_reference_typ_1p20V_25C.lib"
            environment = dict(os.environ, LIBERTY_VIEW=str(view), LIBERTY_MACRO="ring_reference")
            sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "views" / "read_view.tcl")],
                                 capture_output=True, text=True, env=environment)
            self.assertEqual(sta.returncode, 0, sta.stdout + sta.stderr)
            self.assertIn("25 pins of ring_reference", sta.stdout)
            self.assertNotIn("warning", (sta.stdout + sta.stderr).lower())
            yosys = subprocess.run(["yosys", "-p", "read_liberty -lib {}".format(view)], capture_output=True, text=True)
            self.assertEqual(yosys.returncode, 0, yosys.stdout + yosys.stderr)
            self.assertNotIn("warning", yosys.stdout.lower())
            self.assertIn("Imported 1 cell types", yosys.stdout)

    def test_garbled_inputs_fail(self):
        text = RESULTS.read_text()
        lines = text.splitlines(keepends=True)
        cases = {
            "missing off": "".join(line for line in lines if ",off," not in line or ",ff," not in line),
            "not a number": text.replace("ring_reference,tt,1.2,27,c3,rise,capacitance_ff,15.000000",
                                         "ring_reference,tt,1.2,27,c3,rise,capacitance_ff,fifteen"),
            "negative": text.replace("ring_reference,tt,1.2,27,c3,rise,capacitance_ff,15.000000",
                                     "ring_reference,tt,1.2,27,c3,rise,capacitance_ff,-15.000000"),
            "twice": text + lines[3],
            "no corner ff": "".join(line for line in lines if ",ff," not in line),
            "no load": "".join(line for line in lines if "load_ff" not in line),
            "no header": "".join(lines[1:]),
            "empty": "",
        }
        for label, garbled in cases.items():
            with self.subTest(label=label), tempfile.TemporaryDirectory() as folder:
                results = pathlib.Path(folder) / "results.csv"
                results.write_text(garbled)
                self.assertNotEqual(self.generate(folder, results=results), 0)
                self.assertFalse((pathlib.Path(folder) / "views").exists())

    def test_results_of_another_macro_fail(self):
        ports = liberty.schematic_ports((ROOT / "analog" / "ring_monitor_analog.sp").read_text(), "ring_monitor_analog")
        with self.assertRaises(LibertyError):
            liberty.results(RESULTS.read_text(), "ring_monitor_analog", liberty.input_pins(ports))
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.generate(folder, macro="ring_monitor_analog"), 0)

    def test_ring_monitor_analog_has_no_off(self):
        ports = liberty.schematic_ports((ROOT / "analog" / "ring_monitor_analog.sp").read_text(), "ring_monitor_analog")
        self.assertEqual(len(liberty.input_pins(ports)), 23)
        self.assertNotIn("off", ports)

    def test_bad_lef_and_commit_fail(self):
        text = LEF.read_text()
        output = text.replace("PIN off\n    DIRECTION INPUT", "PIN off\n    DIRECTION OUTPUT")
        renamed = text.replace("PIN vss", "PIN gnd").replace("END vss", "END gnd")
        for label, lef, commit in [("no size", text.replace("  SIZE 100.000 BY 50.000 ;\n", ""), "0123abc"),
                                   ("off an output", output, "0123abc"),
                                   ("no vss", renamed, "0123abc"),
                                   ("no commit", text, ""),
                                   ("missing lef", None, "0123abc")]:
            with self.subTest(label=label), tempfile.TemporaryDirectory() as folder:
                path = pathlib.Path(folder) / "macro.lef"
                if lef is not None:
                    path.write_text(lef)
                self.assertNotEqual(self.generate(folder, lef=path, commit=commit), 0)
                self.assertFalse((pathlib.Path(folder) / "views").exists())

    def test_area_from_size(self):
        area, pins = liberty.lef_macro(LEF.read_text(), "ring_reference")
        self.assertAlmostEqual(area, 5000.0)
        self.assertEqual(pins["off"], ("INPUT", "SIGNAL"))
        self.assertEqual(pins["vdd"], ("INOUT", "POWER"))
        with self.assertRaises(LibertyError):
            liberty.lef_macro(LEF.read_text(), "ring_monitor_analog")


if __name__ == "__main__":
    unittest.main()
