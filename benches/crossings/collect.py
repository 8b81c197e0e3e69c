import argparse
import csv
import math
import os
import re
import sys
import tomllib

import sigma_interval

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUSES = {"met", "missed", "measured", "not measured"}
SAMPLES = re.compile(r"sigma/mean of (\d+) samples")


class CollectError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise CollectError("cannot read {}: {}".format(path, error.strerror)) from None


# CONFIGURATION
def spec_rows(path, seen=()):
    if os.path.abspath(path) in seen:
        return []
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise CollectError("{}: {}".format(path, error)) from None
    included = config.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += spec_rows(other, (*seen, os.path.abspath(path)))
    return rows + config.get("spec", [])


def rows_by_text(rows):
    found = {}
    for row in rows:
        text = row.get("about") or row["name"]
        if text in found and found[text]["name"] != row["name"]:
            raise CollectError("rows {} and {} share the text {!r}".format(found[text]["name"], row["name"], text))
        found[text] = row
    return found


# SIGN-OFF TABLES
def split_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] or cells[-1]:
        raise CollectError("not a table line: {!r}".format(line))
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_line(lines[0]) != HEADER:
        raise CollectError("{} does not start with the sign-off table header".format(path))
    entries = []
    for line in lines[2:]:
        cells = split_line(line)
        if len(cells) != len(HEADER):
            raise CollectError("{}: {} columns in {!r}".format(path, len(cells), line))
        entry = dict(zip(HEADER, cells))
        entry["stretch"] = entry["Status"].endswith(" (stretch)")
        entry["verdict"] = entry["Status"].removesuffix(" (stretch)").removesuffix(" on the schematic")
        if entry["verdict"] not in STATUSES:
            raise CollectError("{}: unknown status {!r}".format(path, entry["Status"]))
        entries.append(entry)
    if not entries:
        raise CollectError("{} holds no rows".format(path))
    return entries


def read_values(path):
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise CollectError("{} does not have the sign-off columns".format(path))
            values = list(reader)
    except OSError as error:
        raise CollectError("cannot read {}: {}".format(path, error.strerror)) from None
    for value in values:
        try:
            number = float(value["value"])
        except ValueError:
            raise CollectError("{}: {!r} is not a number".format(path, value["value"])) from None
        if not math.isfinite(number):
            raise CollectError("{}: {} is not finite".format(path, value["value"]))
        value["number"] = number
    return values


def read_cpu(path):
    # GNU time writes a line about the exit status first when the command fails.
    lines = read_text(path).strip().splitlines()
    fields = lines[-1].split() if lines else []
    try:
        user, system = (float(field) for field in fields)
    except ValueError:
        raise CollectError("{} does not hold user and system seconds".format(path)) from None
    return user + system


def read_status(path):
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise CollectError("{} does not hold an exit status".format(path))
    return int(text)


# ONE CROSSING
def collect(folder, name, rows):
    prefix = os.path.join(folder, name)
    crossing = {
        "name": name,
        "command": read_text(prefix + ".command").strip(),
        "status": read_status(prefix + ".status"),
        "cpu_seconds": read_cpu(prefix + ".cpu"),
    }
    entries = read_table(os.path.join(prefix, "spec", "table.md"))
    values = read_values(os.path.join(prefix, "spec", "values.csv"))
    for entry in entries:
        if entry["Row"] not in rows:
            raise CollectError("{}: no configured row reads {!r}".format(name, entry["Row"]))
        row = rows[entry["Row"]]
        entry["name"] = row["name"]
        entry["figure"] = row["figure"] + (", " + row["statistic"] if "statistic" in row else "")
        if entry["verdict"] == "not measured":
            entry["number"] = None
            continue
        matches = [value for value in values if value["row"] == row["name"] and value["where"] == entry["Where"]]
        if not matches:
            raise CollectError("{}: row {} at {} is in the table but not in values.csv".format(
                name, row["name"], entry["Where"]))
        entry["number"] = matches[0]["number"]
        samples = SAMPLES.search(entry["Where"])
        if samples:
            entry["interval"] = sigma_interval.sigma_interval(entry["number"], int(samples[1]))
            entry["samples"] = int(samples[1])
    crossing["entries"] = entries
    return crossing


def failures(crossing):
    if "error" in crossing:
        return 1
    bad = [entry for entry in crossing["entries"]
           if entry["verdict"] == "not measured" or entry["verdict"] == "missed" and not entry["stretch"]]
    if bad:
        return len(bad)

    # A run that failed without a failing row still fails the crossing.
    return 1 if crossing["status"] else 0


# REPORT
def rst_table(entries):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    columns = ["Row", "Figure", "Limit", "Value", "Conditions", "Status"]
    for cells in [columns] + [[
        "``{}``".format(entry["name"]),
        "``{}``".format(entry["figure"]),
        "{} {}".format(entry["Limit"], entry["Unit"]).strip(),
        "{} {}".format(entry["Worst"], entry["Unit"]).strip() if entry["Worst"] else "none",
        entry["Where"] or "none",
        entry["verdict"] + " (stretch)" * entry["stretch"],
    ] for entry in entries]:
        lines.append("   * - " + cells[0])
        lines += ["     - " + cell for cell in cells[1:]]
    return lines


def report(crossings, commit):
    lines = []
    for crossing in crossings:
        lines += [crossing["name"], "-" * len(crossing["name"]), ""]
        if "error" in crossing:
            lines += ["Not collected: {}".format(crossing["error"]), ""]
            continue
        lines += ["``{}`` at commit {}, {:.1f} CPU-minutes, exit status {}.".format(
            crossing["command"], commit, crossing["cpu_seconds"] / 60, crossing["status"]), ""]
        lines += rst_table(crossing["entries"]) + [""]
        shown = set()
        for entry in crossing["entries"]:
            if "interval" in entry and entry["Where"] not in shown:
                shown.add(entry["Where"])
                lines += ["95% interval of sigma/mean from {} samples (chi-square): {:.4g} to {:.4g}.".format(
                    entry["samples"], *entry["interval"]), ""]
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="collect.py")
    parser.add_argument("--config", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("names", nargs="+")
    options = parser.parse_args(arguments)
    try:
        rows = rows_by_text(spec_rows(options.config))
        commit = read_text(os.path.join(options.folder, "commit")).strip()
    except CollectError as error:
        print("collect: {}".format(error), file=sys.stderr)
        return 1
    if not commit:
        print("collect: no commit recorded", file=sys.stderr)
        return 1

    crossings = []
    for name in options.names:
        try:
            crossings.append(collect(options.folder, name, rows))
        except (CollectError, sigma_interval.IntervalError) as error:
            crossings.append({"name": name, "error": str(error)})
    with open(options.output, "w") as stream:
        stream.write(report(crossings, commit))

    total = 0
    for crossing in crossings:
        count = failures(crossing)
        total += count
        state = crossing.get("error") or "{} failing of {} rows, exit status {}".format(
            count, len(crossing["entries"]), crossing["status"])
        print("{}: {}".format(crossing["name"], state))
    print("crossings: {} failing, tables in {}".format(total, options.output))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
