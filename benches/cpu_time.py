import argparse
import os
import sys
from collections import defaultdict

STARTS = ["run.sp", "run.log.cmd", "command.log.cmd"]
LOGS = ["run.log", "command.log"]


class TimeError(Exception):
    pass


def run_seconds(folder):
    # Each run is one thread, so the time from its deck or command file to the
    # last write of its log is its CPU time, as long as it had a core to itself.
    starts = [os.path.join(folder, name) for name in STARTS if os.path.exists(os.path.join(folder, name))]
    logs = [os.path.join(folder, name) for name in LOGS if os.path.exists(os.path.join(folder, name))]
    if not starts or not logs:
        raise TimeError("{} has no start file or no log".format(folder))
    log = logs[0]
    return max(0.0, os.path.getmtime(log) - min(os.path.getmtime(path) for path in starts))


def bench_runs(spec):
    times = defaultdict(dict)
    if not os.path.isdir(spec):
        raise TimeError("{} is not a folder".format(spec))
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        for where in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, where)
            if os.path.isdir(folder):
                times[bench][where] = run_seconds(folder)
    if not times:
        raise TimeError("{} holds no runs".format(spec))
    return times


def corner_of(where):
    return where.split("_")[0]


def table(times, corners):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench"] + ["     - {} (s)".format(corner) for corner in corners] + ["     - Runs", "     - Total (s)"]
    total = 0.0
    for bench in sorted(times):
        by_corner = defaultdict(float)
        for where, seconds in times[bench].items():
            by_corner[corner_of(where)] += seconds
        bench_total = sum(by_corner.values())
        total += bench_total
        lines.append("   * - {}".format(bench))
        lines += ["     - {:.0f}".format(by_corner[corner]) if corner in by_corner else "     - " for corner in corners]
        lines += ["     - {}".format(len(times[bench])), "     - {:.0f}".format(bench_total)]
    lines += ["", "Total {:.0f} s ({:.1f} CPU-minutes).".format(total, total / 60)]
    return "\n".join(lines)


def longest(times, corners):
    """The longest single run at each corner: it sets the wall time when runs go side by side."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Bench", "     - Run", "     - Time (s)"]
    for corner in corners:
        runs = [(seconds, bench, where) for bench in times for where, seconds in times[bench].items()
                if corner_of(where) == corner]
        if runs:
            seconds, bench, where = max(runs)
            lines += ["   * - {}".format(corner), "     - {}".format(bench), "     - {}".format(where),
                      "     - {:.0f}".format(seconds)]
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="Time of every run in sign-off run folders, as rst tables")
    parser.add_argument("folders", nargs="+", help="sign-off run folders, such as build/signoff/ring_monitor")
    parser.add_argument("--corners", default="tt,ss,ff")
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    try:
        for index, folder in enumerate(options.folders):
            if index:
                print()
            if len(options.folders) > 1:
                name = os.path.basename(os.path.normpath(folder))
                print(name)
                print("-" * len(name))
                print()
            print("Benches")
            print()
            times = bench_runs(os.path.join(folder, "spec"))
            print(table(times, corners))
            print()
            print("Longest single run at each corner")
            print()
            print(longest(times, corners))
            faults = os.path.join(folder, "faults")
            for fault in sorted(os.listdir(faults)) if os.path.isdir(faults) else []:
                print()
                print("Fault {}".format(fault))
                print()
                spec = os.path.join(faults, fault, "run", "spec")
                if os.path.isdir(spec):
                    print(table(bench_runs(spec), corners))
                else:
                    print("No bench runs: the fault's run folder holds no spec folder.")
    except TimeError as error:
        print("cpu_time: {}".format(error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
