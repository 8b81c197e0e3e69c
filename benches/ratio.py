import os
import sys

import counting
import waveform
from waveform import MeasureError

WINDOW_CYCLES = 16
NAMES = ["tap", "tap_b", "ref_clk", "window", "done"] + counting.CODE_NAMES + ["vdd"]

# A window timed by ref_clk instead of clk_div_b lasts 800 ns, about 37
# cycles of ring B near 185 MHz, so a tolerance of half a cycle is plenty.
CYCLE_TOLERANCE = 0.5


def evaluate(table):
    done_rise, code = counting.first_code(table)
    rise, fall = counting.last_window(table, done_rise)
    frequency = counting.tap_frequency(table, "tap", rise, fall)
    frequency_b = counting.tap_frequency(table, "tap_b", rise, fall)

    # WINDOW IN RING B CYCLES
    cycles_b = (fall - rise) * frequency_b / counting.DIVIDE
    if abs(cycles_b - WINDOW_CYCLES) > CYCLE_TOLERANCE:
        raise MeasureError("the window lasts {:.2f} clk_div_b cycles, not {}".format(cycles_b, WINDOW_CYCLES))

    predicted = WINDOW_CYCLES * frequency / frequency_b
    return [
        ("first_code", str(code)),
        ("window_cycles_b", waveform.fixed("window_cycles_b", cycles_b)),
        ("f_a_mhz", waveform.fixed("f_a_mhz", frequency * 1e-6)),
        ("f_b_mhz", waveform.fixed("f_b_mhz", frequency_b * 1e-6)),
        ("predicted_count", waveform.fixed("predicted_count", predicted)),
        ("count_error", waveform.fixed("count_error", code - predicted)),
        ("early_changes", str(counting.early_changes(table))),
    ]


def measure(folder):
    return evaluate(waveform.read_table(os.path.join(folder, "ratio.txt"), NAMES))


if __name__ == "__main__":
    sys.exit(waveform.main("ratio", measure))
