import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "design"))

import node_loads  # noqa: E402
from node_loads import LoadError  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell in out vdd vss
X0 vdd in out vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.13u pre_layout=0
X1 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X2 vss out nxt vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
Cw0 out vss 2e-15
Cw1 in out 0.5f
Cw2 in vss 7e-15
.ends
"""


def operating_point(devices):
    """Distinct values for every part, so that a part taken for another moves the sum."""
    values = {}
    for index, (instance, nets, model) in enumerate(devices):
        for position, part in enumerate(["cdd", "cgg", "css", "cgsol", "cgdol", "cjd", "cjs"]):
            values[node_loads.probe(instance, model, part)] = (index + 1) * 10 ** position * 1e-18
    return values


class NodeLoads(unittest.TestCase):
    def test_wiring_counts_each_capacitor_on_the_node_once(self):
        name, capacitors, devices = node_loads.parse(NETLIST)
        self.assertEqual(name, "cell")
        self.assertAlmostEqual(node_loads.wiring(capacitors, "out") * 1e15, 2.5)
        self.assertAlmostEqual(node_loads.wiring(capacitors, "in") * 1e15, 7.5)
        self.assertEqual(node_loads.wiring(capacitors, "nxt"), 0.0)

    def test_terminals_by_role(self):
        name, capacitors, devices = node_loads.parse(NETLIST)
        self.assertEqual(node_loads.terminals(devices, "out"),
                         [("X0", "sg13_lv_pmos", "s"), ("X1", "sg13_lv_nmos", "d"), ("X2", "sg13_lv_nmos", "g")])

    def test_device_capacitance_takes_each_terminal_its_own_parts(self):
        name, capacitors, devices = node_loads.parse(NETLIST)
        values = operating_point(devices)
        found = node_loads.terminals(devices, "out")
        # X0 source: css, cgsol, cjs; X1 drain: cdd, cgdol, cjd; X2 gate: cgg, cgsol, cgdol
        expected = (1 * (100 + 1000 + 1000000) + 2 * (1 + 10000 + 100000) + 3 * (10 + 1000 + 10000)) * 1e-18
        self.assertAlmostEqual(node_loads.device_capacitance(values, found) / expected, 1.0, places=9)
        swapped = [(instance, model, {"d": "s", "s": "d"}.get(role, role)) for instance, model, role in found]
        self.assertNotAlmostEqual(node_loads.device_capacitance(values, swapped) / expected, 1.0, places=3)

    def test_printed_values(self):
        output = "Doing analysis\n@n.xdut.x1.nsg13_lv_nmos[cgg] = 1.175769e-17\nnoise = 3\n"
        self.assertEqual(node_loads.values_from(output), {"@n.xdut.x1.nsg13_lv_nmos[cgg]": 1.175769e-17})

    def test_bad_netlists(self):
        for text in ["", NETLIST + NETLIST, NETLIST.replace("2e-15", "two"),
                     NETLIST.replace("Cw2 in vss 7e-15", "Cw2 in"),
                     "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X"))]:
            with self.subTest(text=text[:40]):
                with self.assertRaises(LoadError):
                    node_loads.parse(text)

    def test_missing_operating_point_value(self):
        name, capacitors, devices = node_loads.parse(NETLIST)
        values = operating_point(devices)
        del values[node_loads.probe("X2", "sg13_lv_nmos", "cgg")]
        with self.assertRaises(LoadError):
            node_loads.device_capacitance(values, node_loads.terminals(devices, "out"))

    def test_bias_on_a_net_that_is_no_port_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = pathlib.Path(folder) / "cell.spice"
            netlist.write_text(NETLIST)
            for bias, node in [("in=0,vdd=1.2,gnd=0", "out"), ("in=0,vdd=1.2,vss=0", "nowhere")]:
                with self.subTest(bias=bias, node=node):
                    with contextlib.redirect_stderr(io.StringIO()):
                        self.assertEqual(node_loads.main([str(netlist), folder, bias, node]), 1)


if __name__ == "__main__":
    unittest.main()
