import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

# DRIVE
# Every input is driven as the logic drives it in the benches: an ideal 100 ps
# ramp behind a stdcell's output resistance. The charge is the current of the
# ramp's source from the start of the ramp until the pin first comes within 1%
# of its final level, and the swing is the pin's own change over that time.
# Charge that the macro moves into the pin later, through gate overlap as the
# ring starts or stops, no longer loads the edge and is left out. On en it
# reaches 3% of the edge's charge at ff, as the divider's clock gate fires
# 0.6 ns after en rises.
# A current-controlled source copies the ramp's current into a 1 pF capacitor,
# and the charge is read from its voltage. The simulator steps this capacitor
# with the same formula as the macro's own charges, so the charge does not
# depend on the time step. The saved current, integrated afterwards, read the
# trim lines 1 to 1.7% lower at a 50 ps step than at 10 ps; the capacitor at
# 50 ps is within 0.03% of the latter.
DRIVE_OHMS = 2500
CHARGE_FARADS = 1e-12
RAMP_S = 100e-12
START_S = 2e-9
LEVEL_FRACTION = 0.01
SWING_FRACTION = 0.9
SUPPLIES = ("vdd", "vss")
OUTPUT = "clk_div"
ENABLE = "en"
SWITCH = "off"

# WINDOWS
# Pin: (rising limit, falling limit, hold). A pin that has not come within 1%
# of its level by its limit after the ramp starts fails the run, and the hold
# is the time from one edge to the next. A trim line carries 35 to 60 fF of
# wiring across the array, a time constant of 150 ps behind the drive. off is
# the gate of the supply switch's 86 um header, some 0.3 pF. en stays high
# until the first rising and falling clk_div edges have passed at ss.
SHORT = (2e-9, 2e-9, 2.5e-9)
WINDOWS = {SWITCH: (10e-9, 10e-9, 15e-9), ENABLE: (1e-9, 1e-9, 40e-9)}

# CLK_DIV
# The load on which clk_div's edges are measured, and which the Liberty view
# gives as its max_capacitance.
LOAD_F = 20e-15
TRANSITION_LOW = 0.2
TRANSITION_HIGH = 0.8

PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(\s|$)", re.IGNORECASE)
FIELDS = ["macro", "corner", "vdd_v", "temp_c", "pin", "edge", "quantity", "value"]


class ChargeError(Exception):
    pass


# CORNERS
def read_corners(path):
    """The [[corner]] entries of a limits file: process, supply, temperature
    and the passives' corners, which are typical where a key is left out."""
    try:
        with open(path, "rb") as stream:
            entries = tomllib.load(stream).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise ChargeError("{}: {}".format(path, error)) from None
    corners = {}
    for entry in entries:
        try:
            corners[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                                      "temp": float(entry["temp"]), "res": entry.get("res", "typ"),
                                      "cap": entry.get("cap", "typ")}
        except (KeyError, TypeError, ValueError):
            raise ChargeError("{}: a corner without a name, process, vdd or temp".format(path)) from None
    if not corners:
        raise ChargeError("{}: no corner".format(path))
    return corners


# NETLIST
def subcircuit_headers(text):
    """Fields of every .subckt line, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line.lower().startswith(".subckt")]


def subcircuit(text):
    """Name and ports of the one .subckt in a netlist."""
    headers = subcircuit_headers(text)
    if len(headers) != 1:
        raise ChargeError("{} subcircuits, exactly one needed".format(len(headers)))
    name, *ports = headers[0][1:]
    ports = [port for port in ports if "=" not in port]
    if len(set(ports)) != len(ports):
        raise ChargeError("{}: a port is listed twice".format(name))
    for needed in SUPPLIES + (OUTPUT, ENABLE):
        if needed not in ports:
            raise ChargeError("{}: no port {}".format(name, needed))
    return name, ports


def inputs(ports):
    return [port for port in ports if port not in SUPPLIES + (OUTPUT,)]


# SCHEDULE
def schedule(pins):
    """Rise time, fall time and windows of every input, one at a time. Every
    other input rests at 0 V: en low, the ring stopped, code 0 and, in ring B,
    its switch on. The trim lines go first, then off, then en."""
    order = [pin for pin in pins if pin not in (SWITCH, ENABLE)]
    order += [pin for pin in (SWITCH, ENABLE) if pin in pins]
    edges = []
    time = START_S
    for pin in order:
        rising, falling, hold = WINDOWS.get(pin, SHORT)
        edges.append({"pin": pin, "rise": time, "fall": time + hold, "window": {"rise": rising, "fall": falling}})
        time += 2 * hold
    return edges


def stop_time(edges):
    return max(edge["fall"] + edge["window"]["fall"] for edge in edges) + 0.2e-9


# DECK
def spiceinit(models, osdi):
    return "\n".join(["set num_threads=1",
                      "setcs sourcepath = ( $sourcepath {} )".format(models),
                      "osdi '{}'".format(Path(osdi) / "psp103.osdi"),
                      "osdi '{}'".format(Path(osdi) / "r3_cmc.osdi"), ""])


def level(kind, vdd):
    return (1 - LEVEL_FRACTION) * vdd if kind == "rise" else LEVEL_FRACTION * vdd


def measure_lines(edge, vdd):
    lines = []
    pin = edge["pin"]
    for kind in ("rise", "fall"):
        name = "{}_{}".format(pin, kind)
        start = edge[kind]
        when = "when v({})={:.6g} {}=1 td={:.6e}".format(pin, level(kind, vdd), kind, start)
        lines += [".meas tran q_{}_start find v(charge_{}) at={:.6e}".format(name, pin, start),
                  ".meas tran v_{}_start find v({}) at={:.6e}".format(name, pin, start),
                  ".meas tran t_{}_level {}".format(name, when),
                  ".meas tran q_{}_level find v(charge_{}) {}".format(name, pin, when)]
    return lines


def deck(netlist, name, ports, corner, values, models):
    vdd = values["vdd"]
    edges = schedule(inputs(ports))
    enable = next(edge for edge in edges if edge["pin"] == ENABLE)
    lines = ["pin charge: {} at {}, {:g} V, {:g} C".format(name, corner, vdd, values["temp"]),
             ".lib {} mos_{}".format(Path(models) / "cornerMOSlv.lib", values["process"]),
             ".lib {} res_{}".format(Path(models) / "cornerRES.lib", values["res"]),
             ".lib {} cap_{}".format(Path(models) / "cornerCAP.lib", values["cap"]),
             ".include {}".format(ROOT / "benches" / "common" / "conditioning.inc"),
             ".include {}".format(ROOT / "benches" / "common" / "solver.inc"),
             ".option method=gear reltol=1e-4",
             ".temp {:g}".format(values["temp"]),
             ".include {}".format(Path(netlist).resolve()),
             "",
             "Xdut {} {}".format(" ".join("0" if port == "vss" else port for port in ports), name),
             "Vdd vdd 0 {:g}".format(vdd),
             "Cload {} 0 {:.6e}".format(OUTPUT, LOAD_F)]
    for edge in edges:
        rise, fall = edge["rise"], edge["fall"]
        lines += ["V{0} {0}_drive 0 pwl(0 0 {1:.6e} 0 {2:.6e} {5} {3:.6e} {5} {4:.6e} 0)".format(
                      edge["pin"], rise, rise + RAMP_S, fall, fall + RAMP_S, vdd),
                  "R{0} {0}_drive {0} {1}".format(edge["pin"], DRIVE_OHMS),
                  "Fcharge_{0} 0 charge_{0} V{0} -1".format(edge["pin"]),
                  "Ccharge_{0} charge_{0} 0 {1:g}".format(edge["pin"], CHARGE_FARADS)]
    saved = ["v({})".format(OUTPUT)] + ["v({0}) v(charge_{0})".format(edge["pin"]) for edge in edges]
    lines += ["", ".save " + " ".join(saved), ".tran 50p {:.6e}".format(stop_time(edges)), ""]
    for edge in edges:
        lines += measure_lines(edge, vdd)
    low, high = TRANSITION_LOW * vdd, TRANSITION_HIGH * vdd
    lines += [".meas tran {0}_rise trig v({0}) val={1:.6g} rise=1 td={3:.6e} targ v({0}) val={2:.6g} rise=1 "
              "td={3:.6e}".format(OUTPUT, low, high, enable["rise"]),
              ".meas tran {0}_fall trig v({0}) val={2:.6g} fall=1 td={3:.6e} targ v({0}) val={1:.6g} fall=1 "
              "td={3:.6e}".format(OUTPUT, low, high, enable["rise"]),
              ".end", ""]
    return "\n".join(lines)


# MEASUREMENT
def printed(output):
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def value(values, name):
    if name not in values:
        raise ChargeError("ngspice printed no {}".format(name))
    if not math.isfinite(values[name]):
        raise ChargeError("{} is not a number".format(name))
    return values[name]


def capacitances(values, edges, vdd):
    """Charge into each pin over its swing, for the rising and the falling edge."""
    found = []
    for edge in edges:
        for kind in ("rise", "fall"):
            name = "{}_{}".format(edge["pin"], kind)
            stored = value(values, "q_{}_level".format(name)) - value(values, "q_{}_start".format(name))
            charge = CHARGE_FARADS * stored
            swing = level(kind, vdd) - value(values, "v_{}_start".format(name))
            settle = value(values, "t_{}_level".format(name)) - edge[kind]
            if abs(swing) < SWING_FRACTION * vdd or (swing > 0) != (kind == "rise"):
                raise ChargeError("{} swung {:.4g} V of {:g} V".format(name, swing, vdd))
            if not 0 < settle <= edge["window"][kind]:
                raise ChargeError("{} came within {:g}% of its level {:.4g} s after its ramp, limit {:g} s".format(
                    name, 100 * LEVEL_FRACTION, settle, edge["window"][kind]))
            capacitance = charge / swing
            if capacitance <= 0:
                raise ChargeError("{}: charge {:.4g} C over {:.4g} V is not a capacitance".format(name, charge, swing))
            found.append({"pin": edge["pin"], "edge": kind, "charge": charge, "swing": swing, "settle": settle,
                          "capacitance": capacitance})
    return found


def transitions(values):
    found = {}
    for kind in ("rise", "fall"):
        time = value(values, "{}_{}".format(OUTPUT, kind))
        if time <= 0:
            raise ChargeError("{} {} transition {:.4g} s".format(OUTPUT, kind, time))
        found[kind] = time
    return found


def rows(macro, corner, values, pins, edges_found):
    common = [macro, corner, "{:g}".format(values["vdd"]), "{:g}".format(values["temp"])]
    lines = []
    for item in pins:
        for quantity, number in (("charge_fc", item["charge"] * 1e15), ("swing_v", item["swing"]),
                                 ("settle_ns", item["settle"] * 1e9), ("capacitance_ff", item["capacitance"] * 1e15)):
            lines.append(common + [item["pin"], item["edge"], quantity, "{:.6f}".format(number)])
    for kind, time in edges_found.items():
        lines.append(common + [OUTPUT, kind, "transition_ns", "{:.6f}".format(time * 1e9)])
    lines.append(common + [OUTPUT, "", "load_ff", "{:.6f}".format(LOAD_F * 1e15)])
    return lines


# RUN
def kit_folders():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise ChargeError("PDK_ROOT is not set. Set it to the folder that holds ihp-sg13g2")
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (ngspice / "models" / "cornerMOSlv.lib").is_file():
        raise ChargeError("no kit models under {}".format(ngspice))
    return ngspice / "models", ngspice / "osdi"


def run(netlist, corner, values, folder):
    text = Path(netlist).read_text()
    name, ports = subcircuit(text)
    models, osdi = kit_folders()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(models, osdi))
    (folder / "pin_charge.sp").write_text(deck(netlist, name, ports, corner, values, models))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "pin_charge.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "pin_charge.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ChargeError("ngspice failed at {}, see {}".format(corner, folder / "pin_charge.log"))
    edges = schedule(inputs(ports))
    measured = printed(result.stdout)
    pins = capacitances(measured, edges, values["vdd"])
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    lines = rows(name, corner, values, pins, transitions(measured))
    lines.append([name, corner, "{:g}".format(values["vdd"]), "{:g}".format(values["temp"]),
                  "", "", "cpu_s", "{:.1f}".format(cpu)])
    return name, lines


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True, help="extracted netlist of the macro")
    parser.add_argument("--limits", required=True, help="limits file whose corners the runs take")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--folder", required=True, help="parent of the run folders, one a corner")
    parser.add_argument("--output", required=True, help="CSV of the results")
    options = parser.parse_args(arguments)
    try:
        known = read_corners(options.limits)
        corners = options.corners.split(",")
        unknown = [corner for corner in corners if corner not in known]
        if unknown or not corners:
            raise ChargeError("unknown corners {}".format(", ".join(unknown)))
        table = []
        for corner in corners:
            name, lines = run(options.netlist, corner, known[corner], Path(options.folder) / corner)
            table += lines
            farads = [float(line[7]) for line in lines if line[6] == "capacitance_ff"]
            cpu = next(line[7] for line in lines if line[6] == "cpu_s")
            print("{} {}: {} pin edges, {:.2f} to {:.2f} fF, ngspice {} s CPU".format(
                name, corner, len(farads), min(farads), max(farads), cpu))
    except (OSError, ChargeError) as error:
        print("pin_charge: {}".format(error), file=sys.stderr)
        return 1
    with open(options.output, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(FIELDS)
        writer.writerows(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
