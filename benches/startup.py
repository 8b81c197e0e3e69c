import bisect
import os
import sys

import waveform
from waveform import MeasureError

LOW = 0.1
HIGH = 0.9
COUNTED = 3


def read_trigger(path):
    fields = waveform.read_text(path).split()
    if len(fields) != 1:
        raise MeasureError("{} must hold exactly one number".format(path))
    return waveform.parse_number(fields[0], path, 1)


def threshold_crossing(previous, current, fraction):
    time0, value0, supply0 = previous
    time1, value1, supply1 = current
    return waveform.zero_crossing(
        time0, value0 - fraction * supply0, time1, value1 - fraction * supply1)


def transitions(time, values, supply, trigger):
    if not time[0] <= trigger <= time[-1]:
        raise MeasureError("trigger at {:g} s lies outside the simulated time".format(trigger))
    first = (trigger, waveform.value_at(time, values, trigger), waveform.value_at(time, supply, trigger))
    start = bisect.bisect_right(time, trigger)
    points = [first] + list(zip(time[start:], values[start:], supply[start:]))

    # The state stays unknown until the signal first settles below LOW or
    # above HIGH, so a level held at the trigger is not counted as a transition.
    found = []
    state = None
    previous = None
    for point in points:
        instant, value, rail = point
        if rail <= 0:
            raise MeasureError("supply is not positive at {:g} s".format(instant))
        if state is None:
            if value < LOW * rail:
                state = "low"
            elif value > HIGH * rail:
                state = "high"
        elif state == "low" and value > HIGH * rail:
            found.append((threshold_crossing(previous, point, HIGH), "rising"))
            state = "high"
        elif state == "high" and value < LOW * rail:
            found.append((threshold_crossing(previous, point, LOW), "falling"))
            state = "low"
        previous = point
    return found


def start_time(time, values, supply, trigger, name):
    found = transitions(time, values, supply, trigger)
    if len(found) < COUNTED:
        raise MeasureError("{} has {} full-swing transitions after the trigger at {:g} s, {} needed".format(
            name, len(found), trigger, COUNTED))
    return found[COUNTED - 1][0] - trigger


def measure(folder):
    table = waveform.read_table(os.path.join(folder, "startup.txt"), ["tap", "vdd", "n1", "vdd_ring"])
    trigger = read_trigger(os.path.join(folder, "trigger.txt"))

    # The tap buffer runs on VDD and ring node n1 on VDD_RING. The later of the
    # two counts.
    time = table["time"]
    tap_start = start_time(time, table["tap"], table["vdd"], trigger, "tap")
    node_start = start_time(time, table["n1"], table["vdd_ring"], trigger, "n1")
    return [
        ("t_start_tap_ns", waveform.fixed("t_start_tap_ns", tap_start * 1e9)),
        ("t_start_n1_ns", waveform.fixed("t_start_n1_ns", node_start * 1e9)),
        ("t_start_ns", waveform.fixed("t_start_ns", max(tap_start, node_start) * 1e9)),
    ]


if __name__ == "__main__":
    sys.exit(waveform.main("startup", measure))
