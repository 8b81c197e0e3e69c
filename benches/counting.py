import os
import sys

import waveform
from waveform import MeasureError

CODE_BITS = 16
DIVIDE = 4
TAP_EDGES = 10
CODE_NAMES = ["code{}".format(bit) for bit in range(CODE_BITS)]
NAMES = ["tap", "ref_clk", "window", "done"] + CODE_NAMES + ["vdd"]


def code_at(table, instant):
    code = 0
    for bit in range(CODE_BITS):
        if waveform.is_high(table, "code{}".format(bit), instant):
            code |= 1 << bit
    return code


def edges(table, name, rising):
    return waveform.crossings(table["time"], table[name], table["vdd"], 0.5, rising)


def first_code(table):
    done_rises = edges(table, "done", True)
    if not done_rises:
        raise MeasureError("done never rises")
    done_rise = done_rises[0]
    after = [instant for instant in edges(table, "ref_clk", False) if instant > done_rise]
    if not after:
        raise MeasureError("no falling edge of ref_clk after done rises at {:g} s".format(done_rise))
    return done_rise, code_at(table, after[0])


def last_window(table, done_rise):
    falls = edges(table, "window", False)
    windows = []
    for rise in edges(table, "window", True):
        later = [fall for fall in falls if fall > rise]
        if later and later[0] < done_rise:
            windows.append((rise, later[0]))
    if not windows:
        raise MeasureError("no complete window ends before done rises at {:g} s".format(done_rise))
    return windows[-1]


def tap_frequency(table, name, rise, fall):
    rises = [instant for instant in edges(table, name, True) if rise <= instant <= fall]
    if len(rises) < TAP_EDGES:
        raise MeasureError("{} rising edges of {} in the window, {} needed".format(
            len(rises), name, TAP_EDGES))
    span = rises[-1] - rises[0]
    if span <= 0:
        raise MeasureError("{} edges in the window span no time".format(name))
    return (len(rises) - 1) / span


def early_changes(table):
    early = 0
    previous = None
    for instant in edges(table, "ref_clk", False):
        code = code_at(table, instant)
        if previous is not None and code != previous and waveform.is_high(table, "window", instant):
            early += 1
        previous = code
    return early


def evaluate(table):
    done_rise, code = first_code(table)
    rise, fall = last_window(table, done_rise)
    window_time = fall - rise
    frequency = tap_frequency(table, "tap", rise, fall)
    predicted = frequency / DIVIDE * window_time

    return [
        ("first_code", str(code)),
        ("t_window_ns", waveform.fixed("t_window_ns", window_time * 1e9)),
        ("f_ring_mhz", waveform.fixed("f_ring_mhz", frequency * 1e-6)),
        ("predicted_count", waveform.fixed("predicted_count", predicted)),
        ("count_error", waveform.fixed("count_error", code - predicted)),
        ("early_changes", str(early_changes(table))),
    ]


def measure(folder):
    return evaluate(waveform.read_table(os.path.join(folder, "counting.txt"), NAMES))


if __name__ == "__main__":
    sys.exit(waveform.main("counting", measure))
