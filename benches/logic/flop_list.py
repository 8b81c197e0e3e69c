#!/usr/bin/env python3
import argparse
import json
import math
import pathlib
import re
import sys

ROLE_ATTRIBUTE = "bench_role"
ROLES = ("reference_reset", "window", "long_window")
INSTANCE = "dut"

FLOP_TYPES = {"$dff", "$dffe", "$adff", "$adffe", "$aldff", "$aldffe", "$sdff", "$sdffe",
              "$sdffce", "$dffsr", "$dffsre", "$dlatch", "$adlatch", "$dlatchsr"}
FINE_FLOP_PREFIXES = ("$_DFF", "$_SDFF", "$_ALDFF", "$_DLATCH")
MEMORY_PREFIX = "$mem"
RANDOM_BITS = 16   # width of the bench's random_bits()

IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])*$")


class FlopListError(Exception):
    pass


# NETLIST
def read_top(path):
    try:
        netlist = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlopListError("cannot read netlist {}: {}".format(path, error))
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise FlopListError("netlist {} has no modules".format(path))
    tops = [module for module in modules.values()
            if int(str(module.get("attributes", {}).get("top", "0")), 2) == 1]
    if len(tops) != 1:
        raise FlopListError("netlist {} has {} top modules, expected one".format(path, len(tops)))
    top = tops[0]
    if not isinstance(top.get("cells"), dict) or not isinstance(top.get("netnames"), dict):
        raise FlopListError("netlist {} has no cells or nets in its top module".format(path))
    return top


def is_flop(cell_type):
    return cell_type in FLOP_TYPES or cell_type.startswith(FINE_FLOP_PREFIXES)


def flop_selection():
    """Yosys selection of every flop type that is_flop accepts."""
    return ["t:{}".format(name) for name in sorted(FLOP_TYPES)] + \
        ["t:{}*".format(prefix) for prefix in FINE_FLOP_PREFIXES]


def public_nets(top):
    return {name: net for name, net in top["netnames"].items() if not net.get("hide_name")}


def hierarchy(name, net):
    parts = net.get("attributes", {}).get("hdlname", "").split() or name.split(".")
    for part in parts:
        if not IDENTIFIER.match(part):
            raise FlopListError("net {} has a name the bench cannot reach: {}".format(name, part))
    return ".".join([INSTANCE] + parts)


def bit_index(net, position):
    """Declared index of the net bit at a position of its bits list, which runs LSB first."""
    width = len(net["bits"])
    offset = int(net.get("offset", 0))
    if net.get("upto"):
        return offset + width - 1 - position
    return offset + position


# REGISTERS
def registers(elaborated):
    """Every register of the elaborated design, as (path, width), sorted by path.

    Before opt_clean each flop output drives its own register's net alone, so
    every flop bit must carry exactly one public name."""
    nets = public_nets(elaborated)
    names_of_bit = {}
    for name, net in nets.items():
        for bit in net["bits"]:
            names_of_bit.setdefault(bit, []).append(name)

    found = {}
    flop_bits = 0
    for cell_name, cell in elaborated["cells"].items():
        cell_type = cell.get("type", "")
        if cell_type.startswith(MEMORY_PREFIX):
            raise FlopListError("memory {} cannot be set at random".format(cell_name))
        if not is_flop(cell_type):
            continue
        output = cell.get("connections", {}).get("Q")
        if not output:
            raise FlopListError("flop {} has no Q connection".format(cell_name))
        for bit in output:
            names = names_of_bit.get(bit, [])
            if len(names) != 1:
                raise FlopListError("flop {} drives a bit named {}, expected one register".format(
                    cell_name, " ".join(sorted(names)) or "by no net"))
            found[names[0]] = nets[names[0]]
            flop_bits += 1
    if not found:
        raise FlopListError("the netlist holds no flop")
    listed = sorted((hierarchy(name, net), len(net["bits"])) for name, net in found.items())
    return listed, flop_bits


# ROLES
def roles(merged, register_paths):
    """Register bit of each role, found from the net that carries its attribute.

    After opt_clean a net and the register that drives it share their bits."""
    nets = public_nets(merged)
    by_path = {hierarchy(name, net): net for name, net in nets.items()}
    missing = [path for path in register_paths if path not in by_path]
    if missing:
        raise FlopListError("registers not in the merged netlist: {}".format(" ".join(missing)))

    marked = {}
    for name, net in nets.items():
        role = net.get("attributes", {}).get(ROLE_ATTRIBUTE)
        if role is None:
            continue
        if role not in ROLES:
            raise FlopListError("net {} has the unknown role {!r}".format(name, role))
        if role in marked:
            raise FlopListError("role {} is carried by {} and {}".format(role, marked[role][0], name))
        if len(net["bits"]) != 1:
            raise FlopListError("role {} is carried by {}, {} bits wide".format(
                role, name, len(net["bits"])))
        marked[role] = (name, net["bits"][0])
    absent = [role for role in ROLES if role not in marked]
    if absent:
        raise FlopListError("no net carries the role {}".format(", ".join(absent)))

    found = {}
    for role, (name, bit) in marked.items():
        drivers = [(path, net["bits"].index(bit)) for path, net in by_path.items()
                   if path in register_paths and bit in net["bits"]]
        if len(drivers) != 1:
            raise FlopListError("role {} on {} is held by {} registers, expected one".format(
                role, name, len(drivers)))
        path, position = drivers[0]
        net = by_path[path]
        found[role] = path if len(net["bits"]) == 1 else "{}[{}]".format(path, bit_index(net, position))
    return found


# INCLUDE FILE
def include_text(listed, flop_bits, found):
    lines = [
        "// Written by benches/logic/flop_list.py from Yosys's elaboration of the RTL.",
        "localparam int RANDOM_REGISTERS = {};".format(len(listed)),
        "localparam int RANDOM_FLOP_BITS = {};".format(flop_bits),
        "",
        "task automatic randomize_flops;",
    ]
    for path, width in listed:
        words = math.ceil(width / RANDOM_BITS)
        value = "random_bits()" if words == 1 else "{{{}}}".format(", ".join(["random_bits()"] * words))
        lines.append("    {} = {};".format(path, value))
    lines.append("endtask")
    for role in ROLES:
        lines += [
            "",
            "function automatic logic state_{};".format(role),
            "    return {};".format(found[role]),
            "endfunction",
        ]
    return "\n".join(lines) + "\n"


def write_include(elaborated_path, merged_path, output):
    listed, flop_bits = registers(read_top(elaborated_path))
    found = roles(read_top(merged_path), {path for path, _ in listed})
    pathlib.Path(output).write_text(include_text(listed, flop_bits, found))
    return listed, flop_bits, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random start flop list of ring_monitor_logic")
    parser.add_argument("elaborated", help="Yosys JSON written before opt_clean")
    parser.add_argument("merged", help="Yosys JSON of the same design after opt_clean")
    parser.add_argument("output", help="SystemVerilog include to write")
    arguments = parser.parse_args(argv)
    try:
        listed, flop_bits, _ = write_include(arguments.elaborated, arguments.merged, arguments.output)
    except FlopListError as error:
        print("flop list: {}".format(error), file=sys.stderr)
        return 1
    print("{} flop bits in {} registers".format(flop_bits, len(listed)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
