import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import ring_law

ROOT = Path(__file__).resolve().parent.parent

# The four ends of the supply and temperature range fix how the two interact,
# which a cross through 1.2 V and 27 C leaves free.
FIT_POINTS = ((1.08, -40.0), (1.08, 125.0), (1.32, -40.0), (1.32, 125.0), (1.2, 27.0), (1.08, 27.0))
INTERIOR = (1.14, 85.0)
CHECK_CODE = 64
TRIM_POINT = (1.2, 27.0)
TRIM_TARGET_HZ = 200e6
WINDOW_S = 8192 * 50e-9

# The ratio window is 8192 cycles of ring B's clk_div_b. Ring A is slowed by
# 1% against ring B, as ageing would slow it.
RATIO_CYCLES = 8192
RING_A_OFFSET = -0.01
RING_B_OFFSET = 0.0

# Each run stops at tap rise 4 and measures from rise 2, because the period
# has settled to 1e-5 by the second rise after enable. STOP only ends a ring
# that does not start.
FIRST_RISE = 2
LAST_RISE = 4
MAX_STEP = "10p"
STOP = "150n"

# The array's load is taken with the ring stopped and every ring node held at
# half the supply by a source that also carries a small signal. The
# capacitance seen by the seven sources together is the load at that code.
LOAD_POINT = (ring_law.REFERENCE_VDD, ring_law.REFERENCE_C)
LOAD_HZ = 100e6
CORE = "ring_core"
PROBED_CORE = "ring_core_probed"
RING_NODES = ["n{}".format(index) for index in range(7)]

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
SOURCES = ["benches/ring_model_bench.sv", "model/ring_model.sv", "model/ring_clock.sv"]
PARAMETERS = {"base_period_s": "BASE_PERIOD_S", "span_period_s": "SPAN_PERIOD_S", "alpha": "ALPHA",
              "alpha_slope_per_k": "ALPHA_SLOPE_PER_K", "vt_v": "VT_V", "vt_slope_v_per_k": "VT_SLOPE_V_PER_K"}
AGREEMENT = 1e-9

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class BenchError(Exception):
    pass


class Log:
    def __init__(self, path):
        self.handle = open(path, "w")

    def __call__(self, text=""):
        self.handle.write(text + "\n")
        self.handle.flush()


# ENVIRONMENT
def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        value = os.environ.get(name, "")
        if not value:
            raise BenchError("{} is not set".format(name))
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError("{} names no file: {}".format(name, values[name]))
    try:
        own = (float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_TEMP"]))
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers")
    return Path(values["SIGNOFF_DIR"]), Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), own


def subckt_names(path):
    with open(path) as handle:
        return {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}


# DECKS
def dut_lines(netlist):
    """dut.inc with absolute paths, less the files whose cells the netlist brings."""
    provided = subckt_names(netlist)
    lines = []
    with open(ROOT / "benches/common/dut.inc") as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                path = ROOT / match.group(1)
                if not path.is_file():
                    raise BenchError("dut.inc includes a missing file: {}".format(path))
                names = subckt_names(path)
                if names and names <= provided:
                    continue
                line = ".include {}\n".format(path)
            lines.append(line)
    return "".join(lines)


def load_cell_name():
    # The load is whatever stdcell dut.inc hangs on clk_div.
    with open(ROOT / "benches/common/dut.inc") as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == "xload":
                return fields[-1].lower()
    raise BenchError("dut.inc has no Xload line")


def check_load_cell(netlist):
    name = load_cell_name()
    if name not in subckt_names(netlist):
        raise BenchError("$SIGNOFF_NETLIST has no {}, the divider's load in dut.inc; list it in the bench's cell".format(
            name))


def probed_core(netlist):
    """The extracted core with its ring nodes brought out as ports."""
    lines = []
    with open(netlist) as handle:
        for line in handle:
            match = SUBCKT.match(line)
            if match and match.group(1).lower() == CORE:
                line = line.replace(match.group(1), PROBED_CORE, 1)
            if lines or match and match.group(1).lower() == CORE:
                lines.append(line)
                if line.strip().lower().startswith(".ends"):
                    break
    if not lines or not lines[-1].strip().lower().startswith(".ends"):
        raise BenchError("$SIGNOFF_NETLIST holds no whole subcircuit {}".format(CORE))
    header = 1
    while lines[header].lstrip().startswith("+"):
        header += 1
    lines[header - 1] = "{} {}\n".format(lines[header - 1].rstrip("\n"), " ".join(RING_NODES))
    words = set(" ".join(lines[header:]).split())
    missing = [node for node in RING_NODES if node not in words]
    if missing:
        raise BenchError("{} has no ring node {}".format(CORE, ", ".join(missing)))
    return "".join(lines)


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += ["osdi {}".format(osdi / (name + ".osdi")) for name in OSDI]
    lines.append("setcs sourcepath = ( $sourcepath '{}' )".format(ROOT))
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def label(point):
    vdd, temp = point
    return "{:g}v_{:g}c".format(vdd, temp).replace(".", "p").replace("-", "m")


def deck(point, codes, header, netlist, dut):
    vdd, temp = point
    lines = [
        "model: ring frequency at {:g} V, {:g} C".format(vdd, temp),
        ".include {}".format(header),
        "",
        "* The header sets the corner's own supply and temperature. These later",
        "* lines set the point's, and every run prints both back as a check.",
        ".temp {:g}".format(temp),
        ".param vdd={:g}".format(vdd),
        ".param code={} en_level={{vdd}}".format(codes[0]),
        ".include {}".format(netlist),
        dut.rstrip("\n"),
        ".include {}".format(ROOT / "benches/common/conditioning.inc"),
        ".include {}".format(ROOT / "benches/common/trim_lines.inc"),
        "",
        "Vdd vdd 0 {vdd}",
        "Ven en_drive 0 pwl(0 0 1n 0 1.1n {en_level})",
        "Ren en_drive en 2.5k",
        "Btemperature temperature 0 V=temper",
        "",
        ".control",
    ]
    for index, code in enumerate(codes):
        if index > 0:
            lines += ["alterparam code = {}".format(code), "reset"]
        lines += [
            "benches/common/run_to_rise xdut.tap $&vdd_half {} {} {} v(vdd) v(temperature)".format(
                LAST_RISE, MAX_STEP, STOP),
            "benches/common/frequency f_code{}_mhz xdut.tap $&vdd_half {} {}".format(code, FIRST_RISE, LAST_RISE),
            "let supply_code{} = v(vdd)[0]".format(code),
            "let temperature_code{} = v(temperature)[0]".format(code),
            "print supply_code{0} temperature_code{0}".format(code),
            "",
        ]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_deck(header, probed):
    vdd, temp = LOAD_POINT
    lines = [
        "model: ring load at every code, {:g} V, {:g} C".format(vdd, temp),
        ".include {}".format(header),
        ".temp {:g}".format(temp),
        ".param vdd={:g}".format(vdd),
        ".param code=0",
        ".include {}".format(probed),
        ".include {}".format(ROOT / "benches/common/conditioning.inc"),
        ".include {}".format(ROOT / "benches/common/trim_lines.inc"),
        "",
        "Xcore en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 tap vdd vdd vss",
        "+ {} {}".format(" ".join(RING_NODES), PROBED_CORE),
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Ven en 0 0",
        "Btemperature temperature 0 V=temper",
    ]
    lines += ["Vnode{0} {1} 0 dc {{vdd/2}} ac 1".format(index, node) for index, node in enumerate(RING_NODES)]
    current = "+".join("i(vnode{})".format(index) for index in range(len(RING_NODES)))
    lines += [
        "",
        ".control",
        "op",
        "let supply_load = v(vdd)",
        "let temperature_load = v(temperature)",
        "print supply_load temperature_load",
        "destroy all",
    ]
    for code in range(ring_law.CODE_COUNT):
        lines += [
            "alterparam code = {}".format(code),
            "reset",
            "ac lin 1 {0:g} {0:g}".format(LOAD_HZ),
            "let c_code{}_ff = -imag({})/(2*pi*{:g})*1e15".format(code, current, LOAD_HZ),
            "print c_code{}_ff".format(code),
            "destroy all",
        ]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# TRANSISTOR RUNS
def printed(text, names):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise BenchError("{} printed twice".format(match.group(1)))
            values[match.group(1)] = float(match.group(2))
    return values


def ngspice(folder, name, text):
    deck_path = folder / (name + ".sp")
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, universal_newlines=True)
    (folder / (name + ".log")).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError("ngspice ended with {} on {}".format(result.returncode, deck_path.name))
    errors = [line for line in result.stdout.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError("{}: {}".format(deck_path.name, errors[0].strip()))
    return result.stdout


def check_point(values, name, suffix, point):
    for quantity, expected in (("supply", point[0]), ("temperature", point[1])):
        key = "{}_{}".format(quantity, suffix)
        if key not in values:
            raise BenchError("{}: {} not printed".format(name, key))
        if abs(values[key] - expected) > 1e-6:
            raise BenchError("{}: {} is {:g}, not {:g}".format(name, key, values[key], expected))


def run_point(folder, point, codes, header, netlist, dut, log):
    name = "point_" + label(point)
    text = ngspice(folder, name, deck(point, codes, header, netlist, dut))
    names = {"{}_code{}".format(quantity, code) for quantity in ("supply", "temperature") for code in codes}
    names |= {"f_code{}_mhz".format(code) for code in codes}
    values = printed(text, names)
    frequencies = {}
    for code in codes:
        check_point(values, name, "code{}".format(code), point)
        key = "f_code{}_mhz".format(code)
        if key not in values or not values[key] > 0:
            raise BenchError("{}: no frequency at code {}".format(name, code))
        frequencies[code] = values[key] * 1e6
        log("transistors  {:5.3f} V {:6.1f} C  code {:3d}  {:.6f} MHz".format(
            point[0], point[1], code, frequencies[code] * 1e-6))
    return frequencies


def run_loads(folder, header, netlist, log):
    probed = folder / (PROBED_CORE + ".spice")
    probed.write_text(probed_core(netlist))
    name = "load_" + label(LOAD_POINT)
    text = ngspice(folder, name, load_deck(header, probed))
    names = {"supply_load", "temperature_load"} | {"c_code{}_ff".format(code) for code in range(ring_law.CODE_COUNT)}
    values = printed(text, names)
    check_point(values, name, "load", LOAD_POINT)
    capacitances = []
    for code in range(ring_law.CODE_COUNT):
        key = "c_code{}_ff".format(code)
        if key not in values or not (math.isfinite(values[key]) and values[key] > 0):
            raise BenchError("{}: no load at code {}".format(name, code))
        capacitances.append(values[key])
    log("load         {:5.3f} V {:6.1f} C  codes 0, 64, 127  {:.4f} {:.4f} {:.4f} fF".format(
        LOAD_POINT[0], LOAD_POINT[1], capacitances[0], capacitances[64], capacitances[127]))
    return capacitances


# MODEL RUNS
def write_loads(folder, capacitances, loads):
    with open(folder / "ring_load.csv", "w") as handle:
        handle.write(",".join(ring_law.LOAD_COLUMNS) + "\n")
        handle.writelines("{},{!r}\n".format(code, value) for code, value in enumerate(capacitances))
    path = folder / "ring_load.txt"
    path.write_text("".join("{} {!r}\n".format(code, value) for code, value in enumerate(loads)))
    return path


def compile_model(folder, params, load_file, offsets=(0.0, 0.0), name="ring_model_bench"):
    output = folder / (name + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "ring_model_bench", "-o", str(output)]
    for key, parameter in PARAMETERS.items():
        command += ["-P", "ring_model_bench.{}={!r}".format(parameter, float(params[key]))]
    command += ["-P", 'ring_model_bench.LOAD_FILE="{}"'.format(load_file)]
    for parameter, offset in zip(("RING_A_OFFSET", "RING_B_OFFSET"), offsets):
        command += ["-P", "ring_model_bench.{}={!r}".format(parameter, float(offset))]
    command += [str(ROOT / source) for source in SOURCES]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True)
    (folder / (name + "_iverilog.log")).write_text(" ".join(command) + "\n" + result.stdout)
    if result.returncode != 0:
        raise BenchError("iverilog failed, see {}_iverilog.log".format(name))
    return output


def simulate(folder, program, name, plusargs):
    command = ["vvp", "-n", str(program)] + ["+{}={}".format(key, value) for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True)
    (folder / (name + ".log")).write_text(" ".join(command) + "\n" + result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise BenchError("vvp failed in {}, see {}.log".format(name, name))
    return result.stdout


def sweep(folder, program, point, params, loads, log):
    name = "sweep_" + label(point)
    text = simulate(folder, program, name, {"mode": "sweep", "vdd": repr(point[0]), "temp": repr(point[1])})
    frequencies = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "sweep":
            continue
        if len(fields) != 4:
            raise BenchError("{}: garbled line: {}".format(name, line))
        code, decoded, value = int(fields[1]), int(fields[2]), float(fields[3])
        if code != len(frequencies) or decoded != code:
            raise BenchError("{}: code {} reached the model as {}".format(name, code, decoded))
        if not (math.isfinite(value) and value > 0):
            raise BenchError("{}: no frequency at code {}".format(name, code))
        law = ring_law.frequency(params, loads, code, point[0], point[1])
        if abs(value / law - 1) > AGREEMENT:
            raise BenchError("{}: the model gives {:.9g} Hz at code {}, the fitted law {:.9g} Hz".format(
                name, value, code, law))
        frequencies.append(value)
    if len(frequencies) != 128:
        raise BenchError("{}: {} codes, 128 expected".format(name, len(frequencies)))
    log("model        {:5.3f} V {:6.1f} C  codes 0, 64, 127  {:.6f} {:.6f} {:.6f} MHz".format(
        point[0], point[1], frequencies[0] * 1e-6, frequencies[64] * 1e-6, frequencies[127] * 1e-6))
    return frequencies


def long_window(folder, program, point, code, log):
    text = simulate(folder, program, "long_window",
                    {"mode": "long", "vdd": repr(point[0]), "temp": repr(point[1]), "code": code})
    lines = [line.split() for line in text.splitlines() if line.startswith("long ")]
    if len(lines) != 1 or len(lines[0]) != 7:
        raise BenchError("long_window: no single result line")
    fields = lines[0]
    trim_code, count, edges = int(fields[1]), int(fields[2]), int(fields[3])
    first_ns, last_ns, frequency = float(fields[4]), float(fields[5]), float(fields[6])
    if trim_code != code:
        raise BenchError("long_window: garbled result line")
    divided = divided_frequency(edges, first_ns, last_ns, frequency, "long_window", "clk_div")
    error = count - divided * WINDOW_S
    log("long window  code {}  count {}  clk_div {:.6f} MHz  expected {:.3f}  error {:+.3f}".format(
        code, count, divided * 1e-6, divided * WINDOW_S, error))
    return count, error


def divided_frequency(edges, first_ns, last_ns, frequency, name, ring):
    if edges < 2 or not last_ns > first_ns:
        raise BenchError("{}: garbled result line".format(name))
    divided = (edges - 1) / ((last_ns - first_ns) * 1e-9)
    if abs(divided / (frequency / 4) - 1) > AGREEMENT:
        raise BenchError("{}: {} runs at {:.9g} Hz, not a quarter of {:.9g} Hz".format(
            name, ring, divided, frequency))
    return divided


def ratio_window(folder, program, point, code, offsets, log):
    """Code after one 8192-cycle window of clk_div_b, and its error against 8192 fA/fB."""
    text = simulate(folder, program, "ratio_window",
                    {"mode": "ratio", "vdd": repr(point[0]), "temp": repr(point[1]), "code": code})
    lines = [line.split() for line in text.splitlines() if line.startswith("ratio ")]
    if len(lines) != 1 or len(lines[0]) != 11:
        raise BenchError("ratio_window: no single result line")
    fields = lines[0]
    try:
        trim_code, count = int(fields[1]), int(fields[2])
        edges_a, edges_b = int(fields[3]), int(fields[7])
        first_a, last_a, frequency_a = (float(value) for value in fields[4:7])
        first_b, last_b, frequency_b = (float(value) for value in fields[8:11])
    except ValueError:
        raise BenchError("ratio_window: garbled result line")
    if trim_code != code:
        raise BenchError("ratio_window: garbled result line")
    divided_a = divided_frequency(edges_a, first_a, last_a, frequency_a, "ratio_window", "clk_div")
    divided_b = divided_frequency(edges_b, first_b, last_b, frequency_b, "ratio_window", "clk_div_b")

    # The two rings must differ by their offsets alone.
    wanted = (1 + offsets[0]) / (1 + offsets[1])
    if abs(divided_a / divided_b / wanted - 1) > AGREEMENT:
        raise BenchError("ratio_window: fA/fB is {:.9g}, the offsets give {:.9g}".format(
            divided_a / divided_b, wanted))
    expected = RATIO_CYCLES * divided_a / divided_b
    error = count - expected
    log("ratio window code {}  count {}  clk_div {:.6f} MHz  clk_div_b {:.6f} MHz  expected {:.3f}  error {:+.3f}".format(
        code, count, divided_a * 1e-6, divided_b * 1e-6, expected, error))
    return count, error


# FIGURES
def steps(frequencies):
    values = [100 * (before - after) / before for before, after in zip(frequencies, frequencies[1:])]
    return max(values), sum(1 for value in values if value <= 0)


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def main():
    folder, header, netlist, own = environment()
    folder.mkdir(parents=True, exist_ok=True)
    log = Log(folder / "model.log")
    if INTERIOR in FIT_POINTS:
        raise BenchError("the interior point is a fitting point")
    if CHECK_CODE in ring_law.CODES:
        raise BenchError("code {} is a fitting code".format(CHECK_CODE))

    # TRANSISTORS
    runs = {}
    for point in FIT_POINTS:
        runs.setdefault(point, []).extend(ring_law.CODES)
    for point in (own, INTERIOR):
        runs.setdefault(point, []).append(CHECK_CODE)
    write_spiceinit(folder)
    check_load_cell(netlist)
    dut = dut_lines(netlist)
    measured = {}
    for point, codes in runs.items():
        for code, value in run_point(folder, point, codes, header, netlist, dut, log).items():
            measured[point + (code,)] = value

    # ARRAY LOAD
    capacitances = run_loads(folder, header, netlist, log)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log("ngspice CPU time {:.1f} s".format(usage.ru_utime + usage.ru_stime))

    # FIT
    fit_path = folder / "fit_points.csv"
    with open(fit_path, "w") as handle:
        handle.write(",".join(ring_law.COLUMNS) + "\n")
        for point in FIT_POINTS:
            for code in ring_law.CODES:
                handle.write("{!r},{!r},{},{!r}\n".format(point[0], point[1], code, measured[point + (code,)]))
    params, quality = ring_law.fit(ring_law.read_points(fit_path))
    for key in ring_law.NAMES:
        log("fit {} {!r}".format(key, params[key]))
    log("fit worst period error {:.3g} fitted, {:.3g} through the reference, conditioning {:.3g}, {} periods".format(
        quality["fitted_period_error"], quality["worst_period_error"], quality["conditioning"], quality["periods"]))
    loads = ring_law.load_fractions(capacitances)
    load_file = write_loads(folder, capacitances, loads)
    (folder / "law.json").write_text(json.dumps({"params": params, "capacitance_ff": capacitances}, indent=1) + "\n")

    # MODEL
    program = compile_model(folder, params, load_file)
    own_sweep = sweep(folder, program, own, params, loads, log)
    interior_sweep = sweep(folder, program, INTERIOR, params, loads, log)
    trim_sweep = sweep(folder, program, TRIM_POINT, params, loads, log)
    trim_code = min(range(128), key=lambda code: abs(trim_sweep[code] - TRIM_TARGET_HZ))
    long_code, long_error = long_window(folder, program, TRIM_POINT, trim_code, log)
    offsets = (RING_A_OFFSET, RING_B_OFFSET)
    ratio_program = compile_model(folder, params, load_file, offsets, "ring_model_bench_ratio")
    ratio_code, ratio_error = ratio_window(folder, ratio_program, TRIM_POINT, trim_code, offsets, log)
    max_step, reversals = steps(own_sweep)

    transistors = measured[own + (CHECK_CODE,)]
    interior = measured[INTERIOR + (CHECK_CODE,)]
    figures = [
        ("f_code64_mhz", "{:.4f}".format(transistors * 1e-6)),
        ("f_model_code64_mhz", "{:.4f}".format(own_sweep[CHECK_CODE] * 1e-6)),
        ("error_pct", "{:.4f}".format(error_pct(own_sweep[CHECK_CODE], transistors))),
        ("f_interior_code64_mhz", "{:.4f}".format(interior * 1e-6)),
        ("f_model_interior_code64_mhz", "{:.4f}".format(interior_sweep[CHECK_CODE] * 1e-6)),
        ("error_interior_pct", "{:.4f}".format(error_pct(interior_sweep[CHECK_CODE], interior))),
        ("max_step_pct", "{:.4f}".format(max_step)),
        ("reversals", str(reversals)),
        ("trim_code", str(trim_code)),
        ("long_window_code", str(long_code)),
        ("long_window_error", "{:.4f}".format(long_error)),
        ("ratio_code", str(ratio_code)),
        ("ratio_error", "{:.4f}".format(ratio_error)),
    ]
    for name, value in figures:
        log("{} = {}".format(name, value))
        print("{} = {}".format(name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ring_law.FitError, OSError) as error:
        print("model: {}".format(error), file=sys.stderr)
        sys.exit(1)
