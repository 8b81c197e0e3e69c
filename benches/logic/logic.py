#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys

import flop_list

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
BENCH = pathlib.Path("benches/logic/logic_bench.sv")
RESET_BENCH = pathlib.Path("benches/logic/reset_bench.sv")
RING_CLOCK = pathlib.Path("model/ring_clock.sv")
TOP = "ring_monitor_logic"
FLOP_INCLUDE = "random_start_flops.svh"

CASES = [
    "trim_decode",
    "short_codes_15mhz",
    "long_codes_15mhz",
    "short_codes_125mhz",
    "long_codes_125mhz",
    "code_in_gap_15mhz",
    "code_in_gap_125mhz",
    "win_long_first_window",
    "win_long_switch",
    "random_start",
    "ratio_short_15_125mhz",
    "ratio_short_125_15mhz",
    "ratio_long_15_125mhz",
    "ratio_long_124_125mhz",
    "ratio_long_15_15mhz",
    "ratio_code_in_gap_125mhz",
    "ratio_code_in_gap_15mhz",
    "ratio_round_trip",
    "precondition",
]

# The reference clock input keeps running while en is low. Every other net
# of the design is counted.
RUNNING = "logic_bench.dut.ref_clk"

CASE_LINE = re.compile(r"^case (\w+): (\d+) misses of (\d+) checks,(.*)$")
QUIET_LINE = re.compile(r"^quiet dump of (\d+) reference cycles with en low$")
FINISHED_LINE = re.compile(r"^logic bench finished after (\d+) reference cycles$")


class BenchError(Exception):
    pass


def run_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def rtl_sources(root=ROOT):
    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL under {}".format(root / "rtl"))
    return [str(path.relative_to(root)) for path in sources]


def run_tool(command, log_path, cwd=ROOT):
    with open(log_path, "w") as log:
        try:
            status = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise BenchError("cannot run {}: {}".format(command[0], error))
    if status != 0:
        tail = pathlib.Path(log_path).read_text(errors="replace").splitlines()[-15:]
        raise BenchError("{} ended with status {} ({})\n{}".format(
            command[0], status, log_path, "\n".join(tail)))


# BENCH LOG
def read_cases(text):
    cases = {}
    quiet_cycles = None
    finished = False
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise BenchError("unreadable case line: {!r}".format(line))
            name = match.group(1)
            if name in cases:
                raise BenchError("case {} reported twice".format(name))
            misses, checks = int(match.group(2)), int(match.group(3))
            if checks == 0:
                raise BenchError("case {} made no check".format(name))
            cases[name] = (misses, checks, match.group(4).strip())
        elif line.startswith("quiet dump"):
            match = QUIET_LINE.match(line)
            if not match:
                raise BenchError("unreadable quiet line: {!r}".format(line))
            quiet_cycles = int(match.group(1))
        elif FINISHED_LINE.match(line):
            finished = True
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise BenchError("cases not reported: {}".format(", ".join(missing)))
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        raise BenchError("cases not expected: {}".format(", ".join(unknown)))
    if quiet_cycles is None or quiet_cycles <= 0:
        raise BenchError("the quiet dump was not reported")
    if not finished:
        raise BenchError("the logic bench did not finish")
    return cases, quiet_cycles


# VALUE CHANGE DUMP
def _widen(value, width):
    if len(value) > width:
        raise BenchError("value {} wider than {} bits".format(value, width))
    fill = value[0] if value[0] in "xz" else "0"
    return fill * (width - len(value)) + value


def count_toggles(path, running):
    """Bit changes of every variable after the initial $dumpvars block.

    Returns (toggles by identifier, names by identifier, changes of the
    running signal)."""
    try:
        tokens = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise BenchError("cannot read dump {}: {}".format(path, error))

    widths = {}
    names = {}
    scopes = []
    position = 0

    # HEADER
    while True:
        if position >= len(tokens):
            raise BenchError("dump {} has no $enddefinitions".format(path))
        token = tokens[position]
        if token == "$enddefinitions":
            position += 2
            break
        if token == "$scope":
            scopes.append(tokens[position + 2])
            position += 4
        elif token == "$upscope":
            if not scopes:
                raise BenchError("dump {} closes a scope it never opened".format(path))
            scopes.pop()
            position += 2
        elif token == "$var":
            end = tokens.index("$end", position)
            fields = tokens[position + 1:end]
            if len(fields) < 4 or not fields[1].isdigit():
                raise BenchError("unreadable $var in {}: {}".format(path, " ".join(fields)))
            width, code, name = int(fields[1]), fields[2], fields[3]
            if code in widths and widths[code] != width:
                raise BenchError("identifier {} declared with two widths".format(code))
            widths[code] = width
            names.setdefault(code, []).append(".".join(scopes + [name]))
            position = end + 1
        elif token in ("$date", "$version", "$timescale", "$comment"):
            position = tokens.index("$end", position) + 1
        else:
            raise BenchError("unexpected {!r} in the header of {}".format(token, path))
    if not widths:
        raise BenchError("dump {} declares no variables".format(path))

    running_codes = [code for code, labels in names.items() if running in labels]
    if not running_codes:
        raise BenchError("dump {} has no {}".format(path, running))

    # CHANGES
    # A variable's first value is its initial one, and every variable must
    # have one when the $dumpvars block closes. Icarus puts the parameters in
    # a $dumpall block ahead of it.
    values = {}
    toggles = {code: 0 for code in widths}
    block = None
    dumpvars_closed = False
    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token in ("$dumpvars", "$dumpall"):
            if block or (token == "$dumpvars" and dumpvars_closed):
                raise BenchError("dump {} opens {} out of place".format(path, token))
            block = token
            continue
        if token == "$end" and block:
            if block == "$dumpvars":
                dumpvars_closed = True
                missing = [code for code in widths if code not in values]
                if missing:
                    raise BenchError("dump {} gives no initial value for {}".format(
                        path, ", ".join(names[code][0] for code in missing)))
            block = None
            continue
        if token == "$comment":
            position = tokens.index("$end", position) + 1
            continue
        if token in ("$dumpoff", "$dumpon"):
            raise BenchError("dump {} holds {}, which the count cannot judge".format(path, token))
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise BenchError("unreadable time {!r} in {}".format(token, path))
            continue
        if token[0] in "bB":
            if position >= len(tokens):
                raise BenchError("dump {} ends inside a change".format(path))
            value, code = token[1:].lower(), tokens[position]
            position += 1
        elif token[0] in "01xXzZ":
            value, code = token[0].lower(), token[1:]
        else:
            raise BenchError("unreadable change {!r} in {}".format(token, path))
        if code not in widths:
            raise BenchError("change of undeclared identifier {!r} in {}".format(code, path))
        if not value or any(digit not in "01xz" for digit in value):
            raise BenchError("unreadable value {!r} in {}".format(value, path))
        value = _widen(value, widths[code])
        if code in values:
            toggles[code] += sum(old != new for old, new in zip(values[code], value))
        elif dumpvars_closed:
            raise BenchError("identifier {!r} has no initial value".format(code))
        values[code] = value
    if block:
        raise BenchError("dump {} ends inside {}".format(path, block))
    if not dumpvars_closed:
        raise BenchError("dump {} has no $dumpvars".format(path))

    running_changes = sum(toggles.pop(code) for code in running_codes)
    for code in running_codes:
        names.pop(code)
    return toggles, names, running_changes


def judge_quiet(dump, quiet_cycles, running=RUNNING):
    toggles, names, running_changes = count_toggles(dump, running)

    # The running clock must change on both edges of every quiet cycle, or the
    # dump does not span the quiet window.
    if running_changes != 2 * quiet_cycles:
        raise BenchError("{} changed {} times in {} quiet cycles".format(
            running, running_changes, quiet_cycles))
    toggled = sorted(names[code][0] for code, count in toggles.items() if count)
    detail = "{} bit changes over {} reference cycles".format(sum(toggles.values()), quiet_cycles)
    if toggled:
        detail += ", toggled {}".format(" ".join(toggled[:5]))
    return len(toggled), len(toggles), detail


# RANDOM START FLOPS
# The netlist is elaborated here from the RTL of this run, not taken from
# build/synth, which a fault run copies from a build made before its patch.
# Synthesis merges a register's output with the ports it drives, so the names
# are read before opt_clean and the roles after it. The flops are kept through
# opt_clean, because a register that nothing reads would vanish there and take
# its role with it.
def flop_include(folder):
    elaborated = folder / "{}_elaborated.json".format(TOP)
    merged = folder / "{}_merged.json".format(TOP)
    include = folder / FLOP_INCLUDE
    for stale in (elaborated, merged, include):
        if stale.exists():
            stale.unlink()
    script = "; ".join([
        "read_slang {} --top {}".format(" ".join(rtl_sources()), TOP),
        "proc",
        "write_json {}".format(elaborated),
        "setattr -set keep 1 {}".format(" ".join(flop_list.flop_selection())),
        "opt_clean",
        "write_json {}".format(merged),
    ])
    run_tool(["yosys", "-p", script], folder / "yosys_flops.log")
    try:
        listed, flop_bits, found = flop_list.write_include(elaborated, merged, include)
    except flop_list.FlopListError as error:
        raise BenchError("random start flops: {}".format(error))
    return listed, flop_bits, found


# COMMANDS
def bench(folder):
    image = folder / "logic_bench.vvp"
    log = folder / "logic_bench.log"
    dump = folder / "quiet.vcd"
    for stale in (image, log, dump):
        if stale.exists():
            stale.unlink()

    flop_include(folder)
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder), "-o", str(image),
              str(BENCH), str(RING_CLOCK)] + rtl_sources(),
             folder / "iverilog.log")
    run_tool(["vvp", "-n", str(image), "+dump={}".format(dump)], log)

    cases, quiet_cycles = read_cases(log.read_text())
    lines, failures = summarise(cases, judge_quiet(dump, quiet_cycles))
    print("\n".join(lines))
    print("failures = {}".format(failures))


def summarise(cases, quiet):
    lines = []
    failures = 0
    for name in CASES:
        misses, checks, detail = cases[name]
        failures += misses
        lines.append("case {}: {} of {} checks missed, {}".format(name, misses, checks, detail))
    misses, checks, detail = quiet
    failures += misses
    lines.append("case quiet_disabled: {} of {} nets toggled, {}".format(misses, checks, detail))
    return lines, failures


def read_figure(text, name):
    pattern = re.compile(r"^{} = (\d+)$".format(re.escape(name)))
    found = [int(match.group(1)) for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError("expected one {} line, found {}".format(name, len(found)))
    return found[0]


def reset_sources(netlist):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = [models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    for path in cells:
        if not path.is_file():
            raise BenchError("missing cell models {}".format(path))
    return [str(RESET_BENCH), str(RING_CLOCK), str(netlist)] + [str(path) for path in cells]


def synthesise(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    liberty = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / \
        "sg13g2_stdcell_typ_1p20V_25C.lib"
    if not liberty.is_file():
        raise BenchError("missing Liberty {}".format(liberty))
    netlist = folder / "{}.v".format(TOP)
    if netlist.exists():
        netlist.unlink()
    script = "; ".join([
        "read_liberty -lib {}".format(liberty),
        "read_slang {} --top {}".format(" ".join(rtl_sources()), TOP),
        "synth -top {}".format(TOP),
        "dfflibmap -liberty {}".format(liberty),
        "abc -liberty {}".format(liberty),
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean",
        "check -assert",
        "write_verilog -noattr {}".format(netlist),
    ])
    run_tool(["yosys", "-p", script], folder / "yosys.log")
    if not netlist.is_file():
        raise BenchError("yosys wrote no netlist")
    return netlist


def simulate_reset(folder, netlist):
    image = folder / "reset_bench.vvp"
    log = folder / "reset_bench.log"
    for stale in (image, log):
        if stale.exists():
            stale.unlink()

    # The cell models clock their primitives through the delayed signals of
    # $setuphold and $recrem. Icarus 13 makes those copies of the pins, runs
    # no timing check and so never moves a notifier. Its 'sorry' for ifnone
    # on edge paths only drops zero path delays.
    run_tool(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image)] + reset_sources(netlist),
             folder / "iverilog_reset.log")
    run_tool(["vvp", "-n", str(image)], log)
    text = log.read_text()
    unknown = read_figure(text, "unknown_outputs")
    summary = [line for line in text.splitlines() if line.startswith("samples ")]
    if len(summary) != 1:
        raise BenchError("reset test printed no summary")
    return unknown, summary[0]


def reset(folder):
    netlist = synthesise(folder)
    unknown, summary = simulate_reset(folder, netlist)
    print("reset test: {}".format(summary))
    print("unknown_outputs = {}".format(unknown))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench and reset test of ring_monitor_logic")
    parser.add_argument("test", choices=["bench", "reset"])
    arguments = parser.parse_args(argv)
    folder = run_folder()
    try:
        if arguments.test == "bench":
            bench(folder)
        else:
            reset(folder)
    except BenchError as error:
        print("logic {}: {}".format(arguments.test, error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
