import csv
import math

import numpy

REFERENCE_VDD = 1.2
REFERENCE_C = 27.0
CODES = (0, 127)
CODE_COUNT = 128
NAMES = ("base_period_s", "span_period_s", "alpha", "alpha_slope_per_k", "vt_v", "vt_slope_v_per_k")
COLUMNS = ("vdd", "temp", "code", "frequency_hz")
LOAD_COLUMNS = ("code", "capacitance_ff")


class FitError(Exception):
    pass


# LAW
# period = scale(V, T) * (base_period_s + span_period_s * load(code))
# load   = (C(code) - C(0)) / (C(127) - C(0))
# scale  = (V / 1.2) * drive(1.2, 27) / drive(V, T)
# drive  = (V - Vt(T)) ** alpha(T)
def threshold(params, temp):
    return params["vt_v"] + params["vt_slope_v_per_k"] * (temp - REFERENCE_C)


def exponent(params, temp):
    return params["alpha"] + params["alpha_slope_per_k"] * (temp - REFERENCE_C)


def drive(params, vdd, temp):
    overdrive = vdd - threshold(params, temp)
    if overdrive <= 0:
        raise FitError("supply {:g} V is below the threshold at {:g} C".format(vdd, temp))
    return overdrive ** exponent(params, temp)


def delay_scale(params, vdd, temp):
    return vdd / REFERENCE_VDD * drive(params, REFERENCE_VDD, REFERENCE_C) / drive(params, vdd, temp)


def frequency(params, loads, code, vdd, temp):
    scale = delay_scale(params, vdd, temp)
    return 1.0 / (scale * (params["base_period_s"] + params["span_period_s"] * loads[code]))


# TABLES
def read_table(path, columns):
    """The rows of a CSV file with the given header, each with its line number."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise FitError("cannot read {}: {}".format(path, error.strerror))
    if not rows or tuple(cell.strip() for cell in rows[0]) != columns:
        raise FitError("{}: the first line must be {}".format(path, ",".join(columns)))
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(columns):
            raise FitError("{} line {}: {} fields, {} expected".format(path, number, len(row), len(columns)))
        table.append((number, row))
    return table


# LOADS
def read_loads(path):
    """The array's capacitance at every code, in code order."""
    capacitances = []
    for number, row in read_table(path, LOAD_COLUMNS):
        try:
            code, value = int(row[0]), float(row[1])
        except ValueError:
            raise FitError("{} line {}: not a code and a number: {}".format(path, number, ",".join(row)))
        if code != len(capacitances):
            raise FitError("{} line {}: code {} where {} is due".format(path, number, code, len(capacitances)))
        capacitances.append(value)
    return capacitances


def load_fractions(capacitances):
    """Each code's load as a share of the span from code 0 to code 127."""
    if len(capacitances) != CODE_COUNT:
        raise FitError("{} loads, {} expected".format(len(capacitances), CODE_COUNT))
    if not all(math.isfinite(value) and value > 0 for value in capacitances):
        raise FitError("a load is not a positive finite capacitance")
    span = capacitances[-1] - capacitances[0]
    if not span > 0:
        raise FitError("code 127 loads the ring no more than code 0")
    return [(value - capacitances[0]) / span for value in capacitances]


# POINTS
def read_points(path):
    points = []
    for number, row in read_table(path, COLUMNS):
        try:
            vdd, temp, code, value = (float(cell) for cell in row)
        except ValueError:
            raise FitError("{} line {}: not a number: {}".format(path, number, ",".join(row)))
        if not all(math.isfinite(cell) for cell in (vdd, temp, code, value)) or value <= 0 or vdd <= 0:
            raise FitError("{} line {}: no positive finite frequency and supply".format(path, number))
        if code != int(code):
            raise FitError("{} line {}: code {} is not whole".format(path, number, code))
        points.append((vdd, temp, int(code), value))
    return points


def periods(points):
    """Each fitting point's periods at both codes, checked."""
    table = {}
    for vdd, temp, code, value in points:
        if code not in CODES:
            raise FitError("code {} at {:g} V, {:g} C is no fitting code".format(code, vdd, temp))
        if code in table.setdefault((vdd, temp), {}):
            raise FitError("code {} twice at {:g} V, {:g} C".format(code, vdd, temp))
        table[(vdd, temp)][code] = 1.0 / value
    observed = []
    for (vdd, temp), period in sorted(table.items()):
        if len(period) != len(CODES):
            raise FitError("{:g} V, {:g} C lacks one of codes {}".format(vdd, temp, CODES))
        if period[CODES[1]] <= period[CODES[0]]:
            raise FitError("{:g} V, {:g} C: code {} is not slower than code {}".format(vdd, temp, *CODES[::-1]))
        observed += [(vdd, temp, code, period[code]) for code in CODES]
    if len(observed) <= len(NAMES):
        raise FitError("{} periods from {} supply and temperature points, more than {} needed".format(
            len(observed), len(table), len(NAMES)))
    return observed


# FIT
# Residuals are logarithms of the period, so every point weighs by its
# relative error. The unknowns are the logarithms of the two periods at the
# reference, then alpha, its slope, the threshold and its slope. The fitting
# codes are the ends of the load, 0 and 1, so the fit needs no load table.
def residuals(unknowns, observed):
    log_base, log_span, alpha, alpha_slope, vt, vt_slope = unknowns
    base, span = math.exp(log_base), math.exp(log_span)
    reference = REFERENCE_VDD - vt
    if reference <= 0:
        return None, None
    values = []
    rows = []
    for vdd, temp, code, period in observed:
        offset = temp - REFERENCE_C
        overdrive = vdd - vt - vt_slope * offset
        if overdrive <= 0:
            return None, None
        power = alpha + alpha_slope * offset
        load = CODES.index(code)
        loaded = base + load * span
        model = (math.log(vdd / REFERENCE_VDD) + alpha * math.log(reference) - power * math.log(overdrive)
                 + math.log(loaded))
        values.append(model - math.log(period))
        rows.append([base / loaded, load * span / loaded, math.log(reference) - math.log(overdrive),
                     -offset * math.log(overdrive), power / overdrive - alpha / reference,
                     power * offset / overdrive])
    return numpy.array(values), numpy.array(rows)


def start(observed):
    """Best threshold and slope on a grid, the rest by linear least squares on the two delays."""
    delays = []
    for index in range(0, len(observed), 2):
        vdd, temp, _, base = observed[index]
        span = observed[index + 1][3] - base
        delays += [(vdd, temp, 0, math.log(base)), (vdd, temp, 1, math.log(span))]
    best = None
    lowest = min(vdd for vdd, _, _, _ in observed)
    for vt in numpy.linspace(-0.5, 0.9 * lowest, 60):
        for vt_slope in numpy.linspace(-3e-3, 3e-3, 31):
            matrix = []
            target = []
            for vdd, temp, series, measured in delays:
                offset = temp - REFERENCE_C
                overdrive = vdd - vt - vt_slope * offset
                if overdrive <= 0:
                    break
                matrix.append([series == 0, series == 1, math.log(REFERENCE_VDD - vt) - math.log(overdrive),
                               -offset * math.log(overdrive)])
                target.append(measured - math.log(vdd / REFERENCE_VDD))
            else:
                matrix = numpy.array(matrix, dtype=float)
                solution = numpy.linalg.lstsq(matrix, numpy.array(target), rcond=None)[0]
                cost = float(numpy.sum((matrix @ solution - target) ** 2))
                if best is None or cost < best[0]:
                    best = (cost, [solution[0], solution[1], solution[2], solution[3], vt, vt_slope])
    if best is None:
        raise FitError("no threshold on the grid lies below every supply")
    return numpy.array(best[1])


def fit(points, iterations=500):
    observed = periods(points)
    unknowns = start(observed)
    values, jacobian = residuals(unknowns, observed)
    if values is None:
        raise FitError("the start of the fit lies outside the law")
    cost = float(values @ values)
    damping = 1e-3

    # Levenberg-Marquardt on scaled unknowns
    for _ in range(iterations):
        scale = numpy.linalg.norm(jacobian, axis=0)
        scale[scale == 0] = 1.0
        scaled = jacobian / scale
        normal = scaled.T @ scaled
        step = -numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), scaled.T @ values) / scale
        trial_values, trial_jacobian = residuals(unknowns + step, observed)
        if trial_values is not None and float(trial_values @ trial_values) < cost:
            improvement = cost - float(trial_values @ trial_values)
            unknowns, values, jacobian = unknowns + step, trial_values, trial_jacobian
            cost = float(values @ values)
            damping = max(damping / 10, 1e-12)
            if improvement <= 1e-14 * cost:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break

    # UNIQUENESS
    # A flat direction of the cost means that the points do not fix the law.
    scale = numpy.linalg.norm(jacobian, axis=0)
    if numpy.any(scale == 0):
        raise FitError("the points leave an unknown of the law unused")
    singular = numpy.linalg.svd(jacobian / scale, compute_uv=False)
    conditioning = float(singular[-1] / singular[0])
    if conditioning < 1e-9:
        raise FitError("the points do not fix the law (smallest singular value ratio {:.3g})".format(conditioning))

    # ANCHOR
    # The fitted drive law keeps its four numbers, and the two periods at the
    # reference are taken as measured, so the law passes through both.
    _, _, alpha, alpha_slope, vt, vt_slope = (float(value) for value in unknowns)
    reference = {code: period for vdd, temp, code, period in observed if (vdd, temp) == (REFERENCE_VDD, REFERENCE_C)}
    if len(reference) != len(CODES):
        raise FitError("no periods at the reference, {:g} V and {:g} C".format(REFERENCE_VDD, REFERENCE_C))
    params = {"base_period_s": reference[CODES[0]], "span_period_s": reference[CODES[1]] - reference[CODES[0]],
              "alpha": alpha, "alpha_slope_per_k": alpha_slope, "vt_v": vt, "vt_slope_v_per_k": vt_slope}
    fitted = max(abs(math.expm1(value)) for value in values)
    ends = {CODES[0]: 0.0, CODES[1]: 1.0}
    anchored = max(abs(frequency(params, ends, code, vdd, temp) * period - 1) for vdd, temp, code, period in observed)
    return params, {"fitted_period_error": fitted, "worst_period_error": anchored, "conditioning": conditioning,
                    "periods": len(observed)}
