import os
import re
import subprocess
import sys

# Device capacitance seen at each terminal, from PSP's operating-point values:
# the intrinsic part, the overlap and, at a source or drain, the junction.
TERMINAL_PARTS = {
    "d": ["cdd", "cgdol", "cjd"],
    "g": ["cgg", "cgsol", "cgdol"],
    "s": ["css", "cgsol", "cjs"],
}
DEVICE_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
PRINTED = re.compile(r"^\s*(@\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class LoadError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnua]?)f?", text.lower())
    if not match:
        raise LoadError("not a capacitance: {}".format(text))
    return float(match[1]) * UNITS.get(match[2], 1.0)


def parse(text):
    """Returns the subcircuit's name, its capacitors (a, b, farads) and its
    devices (instance, {terminal: net}, model)."""
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(names) != 1:
        raise LoadError("{} subcircuits, exactly one needed".format(len(names)))
    capacitors = []
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) < 4:
                raise LoadError("garbled capacitor: {}".format(line))
            capacitors.append((fields[1], fields[2], farads(fields[3])))
        elif kind == "x" and len(fields) > 5 and fields[5] in DEVICE_MODELS:
            devices.append((fields[0], dict(zip("dgs", fields[1:4])), fields[5]))
    if not devices:
        raise LoadError("no MOS devices in the netlist")
    return names[0], capacitors, devices


def wiring(capacitors, node):
    return sum(value for a, b, value in capacitors if (a == node) != (b == node))


def terminals(devices, node):
    found = []
    for instance, nets, model in devices:
        for terminal, net in nets.items():
            if net == node:
                found.append((instance, model, terminal))
    return found


def probe(instance, model, part):
    return "@n.xdut.{}.{}[{}]".format(instance, DEVICE_MODELS[model], part).lower()


def device_capacitance(values, found):
    total = 0.0
    for instance, model, terminal in found:
        for part in TERMINAL_PARTS[terminal]:
            key = probe(instance, model, part)
            if key not in values:
                raise LoadError("no operating-point value {}".format(key))
            total += values[key]
    return total


def deck(netlist, name, ports, bias, probes):
    lines = ["node loads: operating point of {}".format(name),
             ".lib cornerMOSlv.lib mos_tt",
             ".include {}".format(os.path.abspath(netlist)),
             ".temp 27"]
    for index, (net, volts) in enumerate(bias.items()):
        lines.append("V{} {} 0 {}".format(index, net, volts))
    lines += ["Xdut {} {}".format(" ".join(ports), name), ".control", "op"]
    lines += ["print {}".format(key) for key in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def values_from(output):
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def main(arguments):
    if len(arguments) < 4:
        print("usage: node_loads.py NETLIST FOLDER PORT=VOLTS,... NODE ...", file=sys.stderr)
        return 2
    netlist, folder, bias_text, *nodes = arguments
    try:
        with open(netlist) as stream:
            text = stream.read()
        name, capacitors, devices = parse(text)
        header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
        ports = header.split()[2:]
        bias = dict(item.split("=") for item in bias_text.split(","))
        if not bias or not set(bias) <= set(ports):
            raise LoadError("bias {} names no port or one that is not in {}".format(sorted(bias), ports))
        found = {node: terminals(devices, node) for node in nodes}
        for node, items in found.items():
            if not items:
                raise LoadError("no device terminal on {}".format(node))
        probes = sorted({probe(instance, model, part) for items in found.values()
                         for instance, model, terminal in items for part in TERMINAL_PARTS[terminal]})
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "node_loads.sp")
        with open(path, "w") as stream:
            stream.write(deck(netlist, name, ports, bias, probes))
        run = subprocess.run(["ngspice", "-b", "node_loads.sp"], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "node_loads.log"), "w") as stream:
            stream.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise LoadError("ngspice failed, see {}".format(os.path.join(folder, "node_loads.log")))
        values = values_from(run.stdout)
        print("node wiring_fF device_fF")
        for node in nodes:
            print("{} {:.2f} {:.2f}".format(node, wiring(capacitors, node) * 1e15,
                                            device_capacitance(values, found[node]) * 1e15))
    except (OSError, ValueError, LoadError) as error:
        print("node_loads: {}".format(error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
