import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "liberty"))
from pin_charge import subcircuit_headers  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "views/liberty.py"

# LIBRARIES
# Each view takes the name of the kit's stdcell library that it is read
# beside. The typical one was measured at the project's typical 27 C and says
# so in its operating conditions, under the stdcell library's name of 25 C.
LIBRARIES = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}
SUPPLIES = {"vdd": "primary_power", "vss": "primary_ground"}
OUTPUT = "clk_div"
LEF_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT"}
PF_PER_FF = 1e-3


class LibertyError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LibertyError("cannot read {}: {}".format(path, error.strerror)) from None


# PORTS
def schematic_ports(text, name):
    """Ports of subcircuit name in a schematic."""
    headers = subcircuit_headers(text)
    found = [fields[2:] for fields in headers if len(fields) > 1 and fields[1] == name]
    if len(found) != 1:
        raise LibertyError("{} subcircuits named {}, exactly one needed".format(len(found), name))
    ports = found[0]
    for needed in list(SUPPLIES) + [OUTPUT]:
        if needed not in ports:
            raise LibertyError("{}: no port {}".format(name, needed))
    return ports


def input_pins(ports):
    return [port for port in ports if port not in SUPPLIES and port != OUTPUT]


# LEF
def lef_macro(text, name):
    """Area and pin directions of one LEF macro."""
    body = re.search(r"^\s*MACRO\s+{0}\s*$(.*?)^\s*END\s+{0}\s*$".format(re.escape(name)), text, re.M | re.S)
    if not body:
        raise LibertyError("no LEF macro {}".format(name))
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body[1], re.M)
    if not size:
        raise LibertyError("LEF macro {} has no SIZE".format(name))
    width, height = float(size[1]), float(size[2])
    if width <= 0 or height <= 0:
        raise LibertyError("LEF macro {} is {} by {} um".format(name, width, height))
    pins = {}
    for pin, block in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body[1], re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", block)
        use = re.search(r"USE\s+(\w+)\s*;", block)
        pins[pin] = (direction[1] if direction else None, use[1] if use else "SIGNAL")
    return width * height, pins


def check_lef(pins, ports):
    expected = {port: (LEF_DIRECTIONS["input"], "SIGNAL") for port in input_pins(ports)}
    expected[OUTPUT] = (LEF_DIRECTIONS["output"], "SIGNAL")
    expected["vdd"] = ("INOUT", "POWER")
    expected["vss"] = ("INOUT", "GROUND")
    if set(pins) != set(expected):
        raise LibertyError("LEF pins {} against ports {}".format(sorted(pins), sorted(expected)))
    for pin, wanted in expected.items():
        if pins[pin] != wanted:
            raise LibertyError("LEF pin {} is {}, {} expected".format(pin, pins[pin], wanted))


# RESULTS
def results(text, macro, inputs):
    """Per corner: supply, temperature, each input's rising and falling
    capacitance in fF, clk_div's load in fF and its edges in ns."""
    corners = {}
    try:
        reader = csv.DictReader(text.splitlines())
        for row in reader:
            if row["macro"] != macro:
                raise LibertyError("a row of {} in the results of {}".format(row["macro"], macro))
            corner = corners.setdefault(row["corner"], {"vdd": float(row["vdd_v"]), "temp": float(row["temp_c"]),
                                                        "pins": {}, "transition": {}, "load": None})
            if (corner["vdd"], corner["temp"]) != (float(row["vdd_v"]), float(row["temp_c"])):
                raise LibertyError("{}: two supplies or temperatures".format(row["corner"]))
            number = float(row["value"])
            if not math.isfinite(number):
                raise LibertyError("{} {} {} is not a number".format(row["corner"], row["pin"], row["quantity"]))
            key = (row["pin"], row["edge"])
            if row["quantity"] == "capacitance_ff":
                place, name = corner["pins"], key
            elif row["quantity"] == "transition_ns" and row["pin"] == OUTPUT:
                place, name = corner["transition"], row["edge"]
            elif row["quantity"] == "load_ff" and row["pin"] == OUTPUT:
                if corner["load"] is not None:
                    raise LibertyError("{}: two loads on {}".format(row["corner"], OUTPUT))
                corner["load"] = number
                continue
            else:
                continue
            if name in place:
                raise LibertyError("{}: {} {} twice".format(row["corner"], row["pin"], row["quantity"]))
            place[name] = number
    except (KeyError, TypeError, ValueError) as error:
        raise LibertyError("results are garbled ({})".format(error)) from None
    if sorted(corners) != sorted(LIBRARIES):
        raise LibertyError("results at corners {}, {} needed".format(sorted(corners), sorted(LIBRARIES)))
    wanted = {(pin, edge) for pin in inputs for edge in ("rise", "fall")}
    for name, corner in corners.items():
        if set(corner["pins"]) != wanted:
            missing = sorted(wanted - set(corner["pins"]))
            extra = sorted(set(corner["pins"]) - wanted)
            raise LibertyError("{}: capacitances missing {} and not ports {}".format(name, missing, extra))
        for key, value in corner["pins"].items():
            if value <= 0:
                raise LibertyError("{}: {} {} capacitance {} fF".format(name, key[0], key[1], value))
        if corner["load"] is None or corner["load"] <= 0 or sorted(corner["transition"]) != ["fall", "rise"]:
            raise LibertyError("{}: no load on {} or not both of its edges".format(name, OUTPUT))
    return corners


# LIBERTY
def number(value):
    return "{:.6f}".format(value)


def library(macro, corner_name, corner, ports, area, commit, target):
    name = "{}_{}".format(macro, LIBRARIES[corner_name])
    vdd, temp = corner["vdd"], corner["temp"]
    edges = corner["transition"]
    lines = [
        "/* Generated by {} from make {} at commit {} (git describe --always --dirty).".format(SCRIPT, target, commit),
        "   Do not edit. Input capacitances are charge over swing on the extracted macro at {}, {:g} V,".format(
            corner_name, vdd),
        "   {:g} C (benches/liberty/pin_charge.py): each input driven by a 100 ps ramp through".format(temp),
        "   2.5 kohm, with the others at 0 V, until it is within 1% of its level. clk_div's edges",
        "   into max_capacitance were {:.3f} ns rising and {:.3f} ns falling, 20 to 80%. */".format(
            edges["rise"], edges["fall"]),
        "library ({}) {{".format(name),
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        "  nom_temperature : {:g};".format(temp),
        "  nom_voltage : {:g};".format(vdd),
        "  voltage_map (vdd, {:g});".format(vdd),
        "  voltage_map (vss, 0);",
        "  operating_conditions ({}) {{".format(name),
        "    process : 1;",
        "    temperature : {:g};".format(temp),
        "    voltage : {:g};".format(vdd),
        "  }",
        "  default_operating_conditions : {};".format(name),
        # A hard macro is placed by hand, so synthesis may not pick it and
        # resizing may not touch it.
        "  cell ({}) {{".format(macro),
        "    area : {:.3f};".format(area),
        "    is_macro_cell : true;",
        "    dont_touch : true;",
        "    dont_use : true;",
    ]
    for supply, kind in SUPPLIES.items():
        lines += ["    pg_pin ({}) {{".format(supply),
                  "      pg_type : {};".format(kind),
                  "      voltage_name : {};".format(supply),
                  "    }"]
    # Tools that read one capacitance a pin get the larger of the two edges'.
    for pin in input_pins(ports):
        rise, fall = corner["pins"][(pin, "rise")], corner["pins"][(pin, "fall")]
        lines += ["    pin ({}) {{".format(pin),
                  "      direction : input;",
                  "      capacitance : {};".format(number(max(rise, fall) * PF_PER_FF)),
                  "      rise_capacitance : {};".format(number(rise * PF_PER_FF)),
                  "      fall_capacitance : {};".format(number(fall * PF_PER_FF)),
                  "      related_power_pin : vdd;",
                  "      related_ground_pin : vss;",
                  "    }"]
    # clk_div has no timing arc, being a free-running oscillator on which the
    # top SDC puts a primary create_clock. It gets a max_capacitance so that
    # the flow buffers its clock tree next to the pin instead of hanging it on
    # the divider's last inverter (0.6/0.2 um PMOS, 0.3/0.13 um NMOS, sized
    # for one stdcell input and a short wire). Without an arc the pin has no
    # slew, so nothing else warns of an overload. The limit is the load on
    # which the bench measured the edges.
    lines += ["    pin ({}) {{".format(OUTPUT),
              "      direction : output;",
              "      max_capacitance : {};".format(number(corner["load"] * PF_PER_FF)),
              "      related_power_pin : vdd;",
              "      related_ground_pin : vss;",
              "    }",
              "  }",
              "}",
              ""]
    return name, "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--macro", required=True)
    parser.add_argument("--schematic", required=True, help="SPICE file that holds the macro's subcircuit")
    parser.add_argument("--results", required=True, help="CSV of benches/liberty/pin_charge.py")
    parser.add_argument("--lef", required=True)
    parser.add_argument("--commit", required=True, help="file holding the run's git describe")
    parser.add_argument("--target", required=True, help="make target that ran the bench")
    parser.add_argument("--output", required=True, help="folder of the Liberty views")
    options = parser.parse_args(arguments)
    try:
        ports = schematic_ports(read_text(options.schematic), options.macro)
        area, pins = lef_macro(read_text(options.lef), options.macro)
        check_lef(pins, ports)
        corners = results(read_text(options.results), options.macro, input_pins(ports))
        commit = read_text(options.commit).strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?|[\w.-]+-\d+-g[0-9a-f]{7,40}(-dirty)?", commit):
            raise LibertyError("{} holds no commit: {!r}".format(options.commit, commit))
        views = [library(options.macro, name, corners[name], ports, area, commit, options.target)
                 for name in LIBRARIES]
    except LibertyError as error:
        print("liberty: {}".format(error), file=sys.stderr)
        return 1
    folder = Path(options.output)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in views:
        (folder / "{}.lib".format(name)).write_text(text)
        print("wrote {}".format(folder / "{}.lib".format(name)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
