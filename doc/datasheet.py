import argparse
import csv
import glob
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import ring_law  # noqa: E402

CORNERS = ["tt", "ss", "ff"]

# Where each bench's figure comes from. Every analog block is simulated from
# its extracted layout in every transistor bench.
SOURCES = {
    "model": "model",
    "logic": "RTL",
    "logic_reset": "mapped netlist",
    "flow": "routed logic",
}
TRANSISTORS = "extracted layout"


class DatasheetError(Exception):
    pass


# INPUTS
def read_rows(path, seen=()):
    if os.path.abspath(path) in seen:
        return []
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError("{}: {}".format(path, error)) from None
    included = config.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += read_rows(other, (*seen, os.path.abspath(path)))
    return rows + config.get("spec", [])


def read_values(path):
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames[:3] != ["row", "where", "value"]:
                raise DatasheetError("{} does not have the sign-off columns".format(path))
            values = list(reader)
    except OSError as error:
        raise DatasheetError("cannot read {}: {}".format(path, error.strerror)) from None
    for value in values:
        try:
            value["number"] = float(value["value"])
        except ValueError:
            raise DatasheetError("{}: {!r} is not a number".format(path, value["value"])) from None
        if not math.isfinite(value["number"]):
            raise DatasheetError("{}: {} is not finite".format(path, value["value"]))
    return values


# TABLE
def worst(row, numbers):
    """The value nearest failing: the largest under a lone max, the smallest
    under a lone min, and the farthest from the middle of a band."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(numbers, key=lambda number: abs(number - middle))
    return max(numbers) if "max" in row else min(numbers)


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        return "{} to {}{}".format(row["min"], row["max"], unit)
    if "max" in row:
        return "<= {}{}".format(row["max"], unit)
    return ">= {}{}".format(row["min"], unit)


def number_text(number):
    return "{:.4g}".format(number)


def source(row):
    return SOURCES.get(row["figure"].split(".")[0], TRANSISTORS)


def table(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + ["     - {}".format(corner) for corner in CORNERS] + ["     - From"]
    for row in rows:
        found = [value for value in values if value["row"] == row["name"]]
        cells = []
        for corner in CORNERS:
            numbers = [value["number"] for value in found if value["where"].split(",")[0].split()[0] == corner]
            cells.append(number_text(worst(row, numbers)) if numbers else "")
        if not found:
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        name = "{} (``{}``{})".format(row.get("about", row["name"]), row["name"],
                                      ", stretch" if row.get("stretch") else "")
        lines += ["   * - " + name, "     - " + limit_text(row)]
        lines += ["     - " + cell for cell in cells] + ["     - " + source(row)]
    return "\n".join(lines) + "\n"


# CURVES
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
CODE_STYLES = {0: "-", 127: "--"}


def fits(folder):
    """The model of each corner, refitted from the transistor points that the
    model bench of the run fitted, with the array load that it measured."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "fit_points.csv"))):
        corner = os.path.basename(os.path.dirname(path)).split("_")[0]
        try:
            points = ring_law.read_points(path)
            loads = ring_law.load_fractions(ring_law.read_loads(os.path.join(os.path.dirname(path), "ring_load.csv")))
            found[corner] = (ring_law.fit(points)[0], loads, points)
        except ring_law.FitError as error:
            raise DatasheetError(str(error)) from None
    if sorted(found) != sorted(CORNERS):
        raise DatasheetError("model fit points for {} in {}, {} needed".format(sorted(found), folder, CORNERS))
    return {corner: found[corner] for corner in CORNERS}


def printed_figure(folder, corner, name):
    path = os.path.join(folder, "spec", "model", corner, "command.log")
    try:
        text = open(path).read()
    except OSError as error:
        raise DatasheetError("cannot read {}: {}".format(path, error.strerror)) from None
    match = re.search(r"^{}\s*=\s*(\S+)".format(name), text, re.M)
    if not match:
        raise DatasheetError("{} not in {}".format(name, path))
    return float(match.group(1))


def figure(pyplot, xlabel):
    axes = pyplot.figure(figsize=(4.8, 3.4), dpi=100).add_subplot()
    axes.set_xlabel(xlabel)
    axes.set_ylabel("Ring frequency (MHz)")
    axes.grid(True, linewidth=0.3)
    return axes


def save(pyplot, axes, path, source):
    axes.legend(fontsize=7)
    pyplot.tight_layout()
    pyplot.savefig(path, metadata={"Comment": "Generated by doc/datasheet.py from " + source})
    pyplot.close()


def curves(folder, values, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    models = fits(folder)
    source = os.path.relpath(folder)
    codes = list(range(128))

    # AGAINST CODE
    axes = figure(pyplot, "Trim code")
    for corner, (params, loads, _) in models.items():
        axes.plot(codes, [ring_law.frequency(params, loads, code, 1.2, 27.0) * 1e-6 for code in codes],
                  color=COLOURS[corner], label="model, {}".format(corner))
        for row, code in [("trim_coverage_slow", 0), ("trim_coverage_fast", 127)]:
            for value in values:
                if value["row"] == row and value["where"].split()[0] == corner:
                    axes.plot(code, value["number"], "o", color=COLOURS[corner])
    axes.plot(64, printed_figure(folder, "tt", "f_code64_mhz"), "s", color=COLOURS["tt"],
              label="transistors (points)")
    axes.axhline(200, color="grey", linewidth=0.5)
    axes.set_title("1.2 V, 27 C", fontsize=9)
    save(pyplot, axes, os.path.join(output, "frequency_code.png"), source)

    # AGAINST SUPPLY AND TEMPERATURE
    for name, label, sweep, fixed, title in [
            ("frequency_supply.png", "Supply (V)", [1.08 + 0.01 * step for step in range(25)], 27.0, "27 C"),
            ("frequency_temperature.png", "Junction temperature (C)", list(range(-40, 126, 5)), 1.08, "1.08 V")]:
        axes = figure(pyplot, label)
        for corner, (params, loads, points) in models.items():
            for code, style in CODE_STYLES.items():
                if name == "frequency_supply.png":
                    line = [ring_law.frequency(params, loads, code, vdd, fixed) * 1e-6 for vdd in sweep]
                    shown = [(vdd, value * 1e-6) for vdd, temp, point_code, value in points
                             if temp == fixed and point_code == code]
                else:
                    line = [ring_law.frequency(params, loads, code, fixed, temp) * 1e-6 for temp in sweep]
                    shown = [(temp, value * 1e-6) for vdd, temp, point_code, value in points
                             if vdd == fixed and point_code == code]
                axes.plot(sweep, line, style, color=COLOURS[corner],
                          label="{}, code {}".format(corner, code))
                axes.plot([x for x, _ in shown], [y for _, y in shown], "o", color=COLOURS[corner])
        axes.set_title("{}, model lines, transistor points".format(title), fontsize=9)
        save(pyplot, axes, os.path.join(output, name), source)

    # KEY FIGURES
    for corner, (params, loads, _) in models.items():
        nominal = ring_law.frequency(params, loads, 64, 1.2, 27.0)
        low = ring_law.frequency(params, loads, 64, 1.08, 27.0)
        high = ring_law.frequency(params, loads, 64, 1.32, 27.0)
        cold = ring_law.frequency(params, loads, 64, 1.2, -40.0)
        hot = ring_law.frequency(params, loads, 64, 1.2, 125.0)
        print("{} code 64: {:.1f} MHz at 1.2 V 27 C, supply {:.1f} %/V, 1.08 V {:+.1f} %, "
              "1.32 V {:+.1f} %, -40 C {:+.1f} %, 125 C {:+.1f} %, temperature {:+.3f} %/K".format(
                  corner, nominal * 1e-6, 100 * (high - low) / (0.24 * nominal), 100 * (low / nominal - 1),
                  100 * (high / nominal - 1), 100 * (cold / nominal - 1), 100 * (hot / nominal - 1),
                  100 * (hot - cold) / (165 * nominal)))


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet table and curves from a sign-off run")
    parser.add_argument("--run", action="append", required=True,
                        help="CONFIG=FOLDER, a configuration and its sign-off run folder")
    parser.add_argument("--table", required=True, help="rst file for the table of rows")
    parser.add_argument("--figures", help="folder for the curves, from the first run's model bench")
    options = parser.parse_args(arguments)
    try:
        text = []
        for pair in options.run:
            config, _, folder = pair.partition("=")
            rows = read_rows(config)
            values = read_values(os.path.join(folder, "spec", "values.csv"))
            text.append(table(rows, values))
        with open(options.table, "w") as stream:
            stream.write(".. Generated by doc/datasheet.py from a sign-off run's spec/values.csv.\n\n")
            stream.write("\n".join(text))
        if options.figures:
            folder = options.run[0].partition("=")[2]
            curves(folder, read_values(os.path.join(folder, "spec", "values.csv")), options.figures)
    except DatasheetError as error:
        print("datasheet: {}".format(error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
