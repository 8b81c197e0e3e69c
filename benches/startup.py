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


def transitions(time, tap, vdd, trigger):
    if not time[0] <= trigger <= time[-1]:
        raise MeasureError("trigger at {:g} s lies outside the simulated time".format(trigger))
    first = (trigger, waveform.value_at(time, tap, trigger), waveform.value_at(time, vdd, trigger))
    start = bisect.bisect_right(time, trigger)
    points = [first] + list(zip(time[start:], tap[start:], vdd[start:]))

    # The state stays unknown until the tap first settles below LOW or above
    # HIGH, so a level held at the trigger is not counted as a transition.
    found = []
    state = None
    previous = None
    for point in points:
        instant, value, supply = point
        if supply <= 0:
            raise MeasureError("vdd is not positive at {:g} s".format(instant))
        if state is None:
            if value < LOW * supply:
                state = "low"
            elif value > HIGH * supply:
                state = "high"
        elif state == "low" and value > HIGH * supply:
            found.append((threshold_crossing(previous, point, HIGH), "rising"))
            state = "high"
        elif state == "high" and value < LOW * supply:
            found.append((threshold_crossing(previous, point, LOW), "falling"))
            state = "low"
        previous = point
    return found


def measure(folder):
    table = waveform.read_table(os.path.join(folder, "startup.txt"), ["tap", "vdd"])
    trigger = read_trigger(os.path.join(folder, "trigger.txt"))
    found = transitions(table["time"], table["tap"], table["vdd"], trigger)
    if len(found) < COUNTED:
        raise MeasureError("{} full-swing transitions after the trigger at {:g} s, {} needed".format(
            len(found), trigger, COUNTED))
    start = found[COUNTED - 1][0] - trigger
    return [("t_start_ns", waveform.fixed("t_start_ns", start * 1e9))]


if __name__ == "__main__":
    sys.exit(waveform.main("startup", measure))
