import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

# Ring A's seven ring-stage PMOS, found in the netlist by their nets because an
# extracted core renumbers its devices. The shift is made by the bench alone.
CORE = "ring_core"
CORE_PATH = "xdut.xcore"
PMOS = "sg13_lv_pmos"
RING_SUPPLY = "vdd_ring"
RING_NODES = ["n{}".format(index) for index in range(7)]
SHIFT_V = 0.02

FIRST_RISE = 3
LAST_RISE = 11
MAX_STEP = "10p"
STOP = "200n"

INCLUDES = ["dut.inc", "reference.inc", "conditioning.inc", "trim_lines_ratio.inc", "pair_sources.inc"]
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
MEASURED = ("ratio_fresh", "ratio_aged", "f_a_fresh_mhz", "f_a_aged_mhz", "f_b_fresh_mhz", "f_b_aged_mhz")

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class BenchError(Exception):
    pass


# NETLIST
def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_body(text, name):
    body = None
    for line in joined_lines(text):
        match = SUBCKT.match(line)
        if body is None:
            if match and match.group(1).lower() == name:
                body = []
            continue
        if line.strip().lower().startswith(".ends"):
            return body
        body.append(line)
    raise BenchError("the netlist holds no whole subcircuit {}".format(name))


def ring_pmos(text):
    """Instances of the ring-stage PMOS: drain on a ring node, gate on a ring
    node, source on the ring's supply."""
    found = {}
    for line in subckt_body(text, CORE):
        fields = line.partition("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        models = [field for field in fields[1:] if "=" not in field]
        if len(models) != 5 or models[4].lower() != PMOS:
            continue
        drain, gate, source, _ = (net.lower() for net in models[:4])
        if source != RING_SUPPLY:
            drain, source = source, drain
        if source == RING_SUPPLY and drain in RING_NODES and gate in RING_NODES:
            if drain in found:
                raise BenchError("two ring-stage PMOS drive {}: {} and {}".format(drain, found[drain], fields[0]))
            found[drain] = fields[0].lower()
    missing = [node for node in RING_NODES if node not in found]
    if missing:
        raise BenchError("{} has no ring-stage PMOS driving {}".format(CORE, ", ".join(missing)))
    return [found[node] for node in RING_NODES]


def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def include_text(path, provided):
    """A bench include with absolute paths, less the files whose cells the
    netlist brings."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = ROOT / match.group(1)
            if not included.is_file():
                raise BenchError("{} includes a missing file: {}".format(path.name, included))
            names = subckt_names(included.read_text())
            if names and names <= provided:
                continue
            line = ".include {}".format(included)
        lines.append(line)
    return "\n".join(lines)


# DECK
def deck(header, netlist_path, netlist, devices):
    provided = subckt_names(netlist)
    lines = [
        "pair_ageing: ratio with ring A's ring-stage PMOS thresholds shifted",
        ".include {}".format(header),
        ".include {}".format(netlist_path),
        ".param code=64",
    ]
    lines += [include_text(ROOT / "benches/common" / name, provided) for name in INCLUDES]
    ratio = "benches/common/ratio {{}} {} {} {} {}".format(FIRST_RISE, LAST_RISE, MAX_STEP, STOP)
    lines += [
        "",
        ".control",
        "* Figures kept across runs live in the constant plot, current until the",
        "* first analysis.",
    ]
    lines += ["let {} = 0".format(name) for name in MEASURED]
    lines += [
        ratio.format("ratio_fresh"),
        "let const.ratio_fresh = ratio_fresh",
        "let const.f_a_fresh_mhz = f_a_mhz",
        "let const.f_b_fresh_mhz = f_b_mhz",
        "",
        "* A reset drops every alter, so the shift follows it.",
        "reset",
    ]
    lines += ["alter @n.{}.{}.n{}[delvto]={:g}".format(CORE_PATH, device, PMOS, SHIFT_V) for device in devices]
    lines += [
        ratio.format("ratio_aged"),
        "let const.ratio_aged = ratio_aged",
        "let const.f_a_aged_mhz = f_a_mhz",
        "let const.f_b_aged_mhz = f_b_mhz",
        "setplot const",
        "print {}".format(" ".join(MEASURED)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed(text, names):
    """The last value printed under each name; every name must appear."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("not measured: {}".format(", ".join(missing)))
    return values


def figures(values):
    for name in MEASURED:
        if not values[name] > 0:
            raise BenchError("{} is not positive: {}".format(name, values[name]))
    return [
        ("ratio_fresh", values["ratio_fresh"]),
        ("ratio_aged", values["ratio_aged"]),
        ("f_a_shift_pct", (values["f_a_aged_mhz"] / values["f_a_fresh_mhz"] - 1) * 100),
        ("f_b_shift_pct", (values["f_b_aged_mhz"] / values["f_b_fresh_mhz"] - 1) * 100),
        ("ratio_fall_pct", (1 - values["ratio_aged"] / values["ratio_fresh"]) * 100),
    ]


# RUN
def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name, "")
        if not value:
            raise BenchError("{} is not set".format(name))
        values[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise BenchError("{} names no file: {}".format(name, values[name]))
    return values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"]


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += ["osdi {}".format(osdi / (name + ".osdi")) for name in OSDI]
    lines.append("setcs sourcepath = ( $sourcepath '{}' )".format(ROOT))
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    try:
        folder, header, netlist_path = environment()
        netlist = netlist_path.read_text()
        devices = ring_pmos(netlist)
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)
        deck_path = folder / "pair_ageing.sp"
        deck_path.write_text(deck(header, netlist_path, netlist, devices))
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, universal_newlines=True)
        (folder / "pair_ageing.log").write_text(result.stdout)
        if result.returncode != 0:
            raise BenchError("ngspice ended with {}".format(result.returncode))
        errors = [line for line in result.stdout.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
        if errors:
            raise BenchError(errors[0].strip())
        results = figures(printed(result.stdout, MEASURED))
    except (OSError, BenchError) as error:
        print("pair_ageing: {}".format(error), file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("shifted: {}".format(" ".join(devices)))
    print("ngspice CPU time {:.1f} s".format(usage.ru_utime + usage.ru_stime))
    for name, value in results:
        print("{} = {:.6g}".format(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
