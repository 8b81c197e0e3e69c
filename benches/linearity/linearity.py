import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ring_law  # noqa: E402

POINT = (ring_law.REFERENCE_VDD, ring_law.REFERENCE_C)
BOUNDARIES = [16 * segment for segment in range(1, 8)]
FREQUENCY_AIM_PCT = 0.3
STEP_AIM_PP = 0.1
PRINTED = re.compile(r"^f_mhz\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
RUN_FOLDER = re.compile(r"_code_(\d+)(?:\.0+)?$")


class LinearityError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LinearityError("cannot read {}: {}".format(path, error.strerror)) from None


# TRANSISTORS
def run_frequency(path):
    values = [float(match.group(1)) for match in map(PRINTED.match, read_text(path).splitlines()) if match]
    if len(values) != 1 or not (math.isfinite(values[0]) and values[0] > 0):
        raise LinearityError("{}: {} frequencies printed, one expected".format(path, len(values)))
    return values[0] * 1e6


def transistor_frequencies(folder):
    """Frequency of every code from the run folders of signoff sim --at code=..."""
    found = {}
    for run in sorted(Path(folder).glob("spec/linearity/*")):
        match = RUN_FOLDER.search(run.name)
        if not match:
            raise LinearityError("{}: no code in the folder's name".format(run))
        code = int(match.group(1))
        if code in found:
            raise LinearityError("code {} ran twice".format(code))
        found[code] = run_frequency(run / "run.log")
    missing = [code for code in range(ring_law.CODE_COUNT) if code not in found]
    if missing or len(found) != ring_law.CODE_COUNT:
        raise LinearityError("no run of codes {}".format(", ".join(map(str, missing)) or "beyond 0 to 127"))
    return [found[code] for code in range(ring_law.CODE_COUNT)]


# MODEL
def model_frequencies(path):
    try:
        law = json.loads(read_text(path))
        params = {name: float(law["params"][name]) for name in ring_law.NAMES}
        capacitances = [float(value) for value in law["capacitance_ff"]]
    except (ValueError, KeyError, TypeError) as error:
        raise LinearityError("{}: not the model bench's law ({})".format(path, error)) from None
    try:
        loads = ring_law.load_fractions(capacitances)
        return [ring_law.frequency(params, loads, code, *POINT) for code in range(ring_law.CODE_COUNT)]
    except ring_law.FitError as error:
        raise LinearityError("{}: {}".format(path, error)) from None


# FIGURES
def steps(frequencies):
    """Step from code - 1 to code in percent of the frequency at code - 1, first entry empty."""
    return [None] + [100 * (before - after) / before for before, after in zip(frequencies, frequencies[1:])]


def compare(transistors, model):
    rows = []
    transistor_steps, model_steps = steps(transistors), steps(model)
    for code in range(len(transistors)):
        error = 100 * (model[code] - transistors[code]) / transistors[code]
        difference = None if code == 0 else model_steps[code] - transistor_steps[code]
        rows.append({"code": code, "transistors": transistors[code], "model": model[code], "error": error,
                     "step": transistor_steps[code], "model_step": model_steps[code], "difference": difference})
    return rows


def summary(rows):
    stepped = rows[1:]
    largest = max(stepped, key=lambda row: row["step"])
    smallest = min(stepped, key=lambda row: row["step"])
    worst_error = max(rows, key=lambda row: abs(row["error"]))
    worst_difference = max(stepped, key=lambda row: abs(row["difference"]))
    return {
        "largest": largest, "smallest": smallest, "worst_error": worst_error, "worst_difference": worst_difference,
        "reversals": [row["code"] for row in stepped if row["step"] <= 0],
        "model_reversals": [row["code"] for row in stepped if row["model_step"] <= 0],
        "error_misses": [row["code"] for row in rows if abs(row["error"]) > FREQUENCY_AIM_PCT],
        "step_misses": [row["code"] for row in stepped if abs(row["difference"]) > STEP_AIM_PP],
    }


def cpu_seconds(path):
    fields = read_text(path).split()
    try:
        user, system = float(fields[0]), float(fields[1])
    except (IndexError, ValueError):
        raise LinearityError("{}: no user and system time".format(path)) from None
    return user + system


# RECORD
def table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text += ["   * - " + line[0]] + ["     - " + cell for cell in line[1:]]
    return text + [""]


def codes_text(codes):
    return ", ".join(map(str, codes)) if codes else "none"


def record(rows, commit, codes_cpu, model_cpu, jobs):
    found = summary(rows)
    largest, smallest = found["largest"], found["smallest"]
    error, difference = found["worst_error"], found["worst_difference"]
    lines = [
        ".. Written by benches/linearity/linearity.py (make linearity). Do not edit.",
        "",
        "Trim linearity",
        "==============",
        "",
        "Every one of the 128 codes was run on the extracted core at tt, 1.2 V and 27 C, "
        "one ngspice run a code, and measured from tap rise 4 to 10 as in trim_steps. The model "
        "is the one that the model bench fits at tt, evaluated at the same point.",
        "",
        "- Commit: {}".format(commit),
        "- Transistors: ``signoff sim benches/linearity/linearity.toml linearity --corner tt "
        "--at code=0,...,127 -j {}``, {:.0f} s CPU time".format(jobs, codes_cpu),
        "- Model: ``signoff sim signoff/ring_monitor.toml model --corner tt``, {:.0f} s CPU time".format(model_cpu),
        "",
        "A step is the drop in frequency from one code to the next, in percent of the lower code's frequency.",
        "",
        "Summary",
        "-------",
        "",
    ]
    lines += table(["Figure", "Transistors", "Model"], [
        ["Largest step", "{:.3f}% (code {} to {})".format(largest["step"], largest["code"] - 1, largest["code"]),
         "{:.3f}%".format(max(row["model_step"] for row in rows[1:]))],
        ["Smallest step", "{:.3f}% (code {} to {})".format(smallest["step"], smallest["code"] - 1, smallest["code"]),
         "{:.3f}%".format(min(row["model_step"] for row in rows[1:]))],
        ["Reversals", str(len(found["reversals"])), str(len(found["model_reversals"]))],
        ["Code 0, code 127", "{:.2f}, {:.2f} MHz".format(rows[0]["transistors"] * 1e-6, rows[-1]["transistors"] * 1e-6),
         "{:.2f}, {:.2f} MHz".format(rows[0]["model"] * 1e-6, rows[-1]["model"] * 1e-6)],
    ])
    lines += table(["Aim", "Reached", "Codes that miss"], [
        ["Model within {:g}% of the transistors".format(FREQUENCY_AIM_PCT),
         "{:+.3f}% at code {}".format(error["error"], error["code"]), codes_text(found["error_misses"])],
        ["Model step within {:g} percentage point".format(STEP_AIM_PP),
         "{:+.3f} at code {} to {}".format(difference["difference"], difference["code"] - 1, difference["code"]),
         codes_text(found["step_misses"])],
    ])
    lines += ["Coarse boundaries", "-----------------", ""]
    lines += table(["Step", "Transistors", "Model"], [
        ["{} to {}".format(code - 1, code), "{:.3f}%".format(rows[code]["step"]),
         "{:.3f}%".format(rows[code]["model_step"])] for code in BOUNDARIES])
    lines += ["Every code", "----------", ""]
    lines += table(["Code", "Transistors (MHz)", "Step (%)", "Model (MHz)", "Error (%)", "Model step (%)",
                    "Step difference (pp)"], [
        [str(row["code"]), "{:.3f}".format(row["transistors"] * 1e-6),
         "" if row["step"] is None else "{:.3f}".format(row["step"]), "{:.3f}".format(row["model"] * 1e-6),
         "{:+.3f}".format(row["error"]), "" if row["model_step"] is None else "{:.3f}".format(row["model_step"]),
         "" if row["difference"] is None else "{:+.3f}".format(row["difference"])] for row in rows])
    return "\n".join(lines).rstrip("\n") + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", required=True, help="out folder of the code runs")
    parser.add_argument("--law", required=True, help="law.json of the model bench at tt")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--codes-cpu", required=True)
    parser.add_argument("--model-cpu", required=True)
    parser.add_argument("--jobs", type=int, required=True)
    parser.add_argument("--output", required=True)
    options = parser.parse_args(arguments)
    try:
        rows = compare(transistor_frequencies(options.codes), model_frequencies(options.law))
        commit = read_text(options.commit).strip()
        if not commit:
            raise LinearityError("{} is empty".format(options.commit))
        text = record(rows, commit, cpu_seconds(options.codes_cpu), cpu_seconds(options.model_cpu), options.jobs)
    except LinearityError as error:
        print("linearity: {}".format(error), file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    found = summary(rows)
    print("largest step {:.3f}% at code {}, worst model error {:+.3f}% at code {}, worst step difference {:+.3f} pp"
          " at code {}".format(found["largest"]["step"], found["largest"]["code"], found["worst_error"]["error"],
                               found["worst_error"]["code"], found["worst_difference"]["difference"],
                               found["worst_difference"]["code"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
