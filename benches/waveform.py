import bisect
import math
import os
import re
import sys

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasureError(Exception):
    pass


def column_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1].strip()
    return key


def parse_number(text, path, line):
    if not NUMBER.fullmatch(text):
        raise MeasureError("{} line {}: '{}' is not a number".format(path, line, text))
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError("{} line {}: '{}' is out of range".format(path, line, text))
    return value


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise MeasureError("{} is missing".format(path))
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError("cannot read {}: {}".format(path, error))


def read_table(path, names):
    lines = read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError("{} is empty".format(path))

    # HEADER
    header = [column_key(field) for field in lines[0].split()]
    wanted = ["time"] + [column_key(name) for name in names]
    missing = [key for key in wanted if key not in header]
    if missing:
        raise MeasureError("{} has no column {}".format(path, ", ".join(missing)))
    for key in wanted:
        if header.count(key) > 1:
            raise MeasureError("{} has column {} more than once".format(path, key))
    positions = {key: header.index(key) for key in wanted}

    # ROWS
    columns = {key: [] for key in wanted}
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(header):
            raise MeasureError("{} line {}: {} fields where the header has {}".format(
                path, line, len(fields), len(header)))
        values = [parse_number(field, path, line) for field in fields]
        for key, position in positions.items():
            columns[key].append(values[position])

    time = columns["time"]
    if len(time) < 2:
        raise MeasureError("{} holds fewer than two time points".format(path))
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise MeasureError("{} line {}: time goes backwards".format(path, index + 2))
    return columns


def zero_crossing(time0, level0, time1, level1):
    if level0 == level1:
        return time1
    return time0 + (time1 - time0) * level0 / (level0 - level1)


def crossings(time, values, vdd, fraction, rising):
    found = []
    previous = None
    for index in range(len(time)):
        level = values[index] - fraction * vdd[index]
        if previous is not None:
            if rising and previous <= 0 < level or not rising and previous > 0 >= level:
                found.append(zero_crossing(time[index - 1], previous, time[index], level))
        previous = level
    return found


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError("{:g} s lies outside the simulated time".format(instant))
    index = bisect.bisect_left(time, instant)
    if time[index] == instant:
        return values[index]
    start = index - 1
    share = (instant - time[start]) / (time[index] - time[start])
    return values[start] + (values[index] - values[start]) * share


def is_high(table, name, instant):
    time = table["time"]
    return value_at(time, table[name], instant) > 0.5 * value_at(time, table["vdd"], instant)


def fixed(name, value, digits=4):
    if not math.isfinite(value):
        raise MeasureError("{} is not finite".format(name))
    return "{:.{}f}".format(round(value, digits) + 0.0, digits)


def run_folder(arguments):
    if len(arguments) > 1:
        raise MeasureError("expected at most one argument, the run folder")
    if arguments:
        return arguments[0]
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no run folder was given")
    return folder


def main(title, measure):
    try:
        figures = measure(run_folder(sys.argv[1:]))
    except MeasureError as error:
        print("{}: {}".format(title, error), file=sys.stderr)
        return 1
    for name, text in figures:
        print("{} = {}".format(name, text))
    return 0
