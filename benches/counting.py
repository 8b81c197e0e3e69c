import os
import sys

import waveform
from waveform import MeasureError

CODE_BITS = 16
DIVIDE = 4
TAP_EDGES = 10
NAMES = ["tap", "ref_clk", "window", "done"] + ["code{}".format(bit) for bit in range(CODE_BITS)] + ["vdd"]


def code_at(table, instant):
    code = 0
    for bit in range(CODE_BITS):
        if waveform.is_high(table, "code{}".format(bit), instant):
            code |= 1 << bit
    return code


def evaluate(table):
    time = table["time"]
    vdd = table["vdd"]

    def edges(name, rising):
        return waveform.crossings(time, table[name], vdd, 0.5, rising)

    # FIRST CODE
    done_rises = edges("done", True)
    if not done_rises:
        raise MeasureError("done never rises")
    done_rise = done_rises[0]
    samples = edges("ref_clk", False)
    after = [instant for instant in samples if instant > done_rise]
    if not after:
        raise MeasureError("no falling edge of ref_clk after done rises at {:g} s".format(done_rise))
    first_code = code_at(table, after[0])

    # WINDOW
    falls = edges("window", False)
    windows = []
    for rise in edges("window", True):
        later = [fall for fall in falls if fall > rise]
        if later and later[0] < done_rise:
            windows.append((rise, later[0]))
    if not windows:
        raise MeasureError("no complete window ends before done rises at {:g} s".format(done_rise))
    rise, fall = windows[-1]
    window_time = fall - rise

    # RING FREQUENCY
    tap_rises = [instant for instant in edges("tap", True) if rise <= instant <= fall]
    if len(tap_rises) < TAP_EDGES:
        raise MeasureError("{} rising edges of tap in the window, {} needed".format(
            len(tap_rises), TAP_EDGES))
    span = tap_rises[-1] - tap_rises[0]
    if span <= 0:
        raise MeasureError("tap edges in the window span no time")
    frequency = (len(tap_rises) - 1) / span
    predicted = frequency / DIVIDE * window_time

    # EARLY CHANGES
    early = 0
    previous = None
    for instant in samples:
        code = code_at(table, instant)
        if previous is not None and code != previous and waveform.is_high(table, "window", instant):
            early += 1
        previous = code

    return [
        ("first_code", str(first_code)),
        ("t_window_ns", waveform.fixed("t_window_ns", window_time * 1e9)),
        ("f_ring_mhz", waveform.fixed("f_ring_mhz", frequency * 1e-6)),
        ("predicted_count", waveform.fixed("predicted_count", predicted)),
        ("count_error", waveform.fixed("count_error", first_code - predicted)),
        ("early_changes", str(early)),
    ]


def measure(folder):
    return evaluate(waveform.read_table(os.path.join(folder, "counting.txt"), NAMES))


if __name__ == "__main__":
    sys.exit(waveform.main("counting", measure))
