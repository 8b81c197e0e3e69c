import json
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import flop_list  # noqa: E402

ELABORATED = CASES / "flops_elaborated.json"
MERGED = CASES / "flops_merged.json"


class FlopListTest(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        self.merged = json.loads(MERGED.read_text())
        self.top = self.merged["modules"]["top"]

    def write(self, data, name="changed.json"):
        path = self.folder / name
        path.write_text(json.dumps(data))
        return path

    def roles(self):
        listed, _ = flop_list.registers(flop_list.read_top(ELABORATED))
        return flop_list.roles(flop_list.read_top(self.write(self.merged)), {path for path, _ in listed})

    # KNOWN ANSWER
    def test_registers(self):
        listed, flop_bits = flop_list.registers(flop_list.read_top(ELABORATED))
        self.assertEqual(listed, [("dut.gen.count", 18), ("dut.gen.length", 1),
                                  ("dut.gen.window", 1), ("dut.sync.stages", 2)])
        self.assertEqual(flop_bits, 22)

    def test_roles(self):
        self.assertEqual(self.roles(), {"reference_reset": "dut.sync.stages[0]",
                                        "window": "dut.gen.window",
                                        "long_window": "dut.gen.length"})

    def test_descending_range(self):
        del self.top["netnames"]["sync.stages"]["upto"]
        self.assertEqual(self.roles()["reference_reset"], "dut.sync.stages[1]")

    def test_include(self):
        output = self.folder / "flops.svh"
        flop_list.write_include(ELABORATED, MERGED, output)
        text = output.read_text()
        self.assertIn("localparam int RANDOM_FLOP_BITS = 22;", text)
        self.assertIn("    dut.gen.count = {random_bits(), random_bits()};\n", text)
        self.assertIn("    dut.sync.stages = random_bits();\n", text)
        self.assertIn("function automatic logic state_reference_reset;\n"
                      "    return dut.sync.stages[0];\n", text)

    def test_selection_keeps_every_flop(self):
        selection = flop_list.flop_selection()
        for cell in flop_list.read_top(ELABORATED)["cells"].values():
            kept = any(item == "t:" + cell["type"] or
                       (item.endswith("*") and cell["type"].startswith(item[2:-1])) for item in selection)
            self.assertEqual(kept, flop_list.is_flop(cell["type"]), cell["type"])

    # BROKEN WAYS IN
    def test_register_names_merged(self):
        with self.assertRaisesRegex(flop_list.FlopListError, "expected one register"):
            flop_list.registers(flop_list.read_top(MERGED))

    def test_role_missing(self):
        del self.top["netnames"]["gen.length"]["attributes"]["bench_role"]
        with self.assertRaisesRegex(flop_list.FlopListError, "no net carries the role long_window"):
            self.roles()

    def test_role_unknown(self):
        self.top["netnames"]["win"]["attributes"]["bench_role"] = "windows"
        with self.assertRaises(flop_list.FlopListError):
            self.roles()

    def test_role_twice(self):
        self.top["netnames"]["clk"]["attributes"]["bench_role"] = "window"
        with self.assertRaises(flop_list.FlopListError):
            self.roles()

    def test_role_on_logic(self):
        self.top["netnames"]["win"]["bits"] = [50]
        with self.assertRaisesRegex(flop_list.FlopListError, "held by 0 registers"):
            self.roles()

    def test_register_lost_in_merge(self):
        del self.top["netnames"]["gen.count"]
        with self.assertRaises(flop_list.FlopListError):
            self.roles()

    def test_memory(self):
        self.top["cells"]["$mem$1"] = {"type": "$mem_v2", "connections": {}}
        with self.assertRaises(flop_list.FlopListError):
            flop_list.registers(flop_list.read_top(self.write(self.merged)))

    def test_no_flops(self):
        self.top["cells"] = {}
        with self.assertRaises(flop_list.FlopListError):
            flop_list.registers(flop_list.read_top(self.write(self.merged)))

    def test_no_top(self):
        self.top["attributes"] = {}
        with self.assertRaises(flop_list.FlopListError):
            flop_list.read_top(self.write(self.merged))

    def test_garbled(self):
        garbled = self.folder / "garbled.json"
        garbled.write_text(MERGED.read_text()[:200])
        with self.assertRaises(flop_list.FlopListError):
            flop_list.read_top(garbled)

    def test_missing(self):
        with self.assertRaises(flop_list.FlopListError):
            flop_list.read_top(self.folder / "no_such_netlist.json")


if __name__ == "__main__":
    unittest.main()
