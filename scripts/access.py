#!/usr/bin/env python3
"""Read access: clock edge to the last Q bit crossing towards its new value."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pattern_check import BITS, accesses, clock_and_q, cycle_windows, word  # noqa: E402
from waves import DataError, crossing_times, fail, read_sequence, read_wrdata, report, rising_edges, run_folder  # noqa: E402


def last_crossing(time, signal, level, start, end, rising):
    """Last crossing of level towards the new value inside (start, end], interpolated."""
    inside = np.nonzero((time[1:] > start) & (time[:-1] <= end))[0]
    if rising:
        hits = inside[(signal[inside] < level) & (signal[inside + 1] >= level)]
    else:
        hits = inside[(signal[inside] > level) & (signal[inside + 1] <= level)]
    if hits.size == 0:
        return None
    return crossing_times(time, signal, level, hits[-1])


def measure(cycles, waves):
    time, clk, q, level = clock_and_q(waves)

    starts, ends = cycle_windows(rising_edges(time, clk), len(cycles), time[-1])
    worst = None
    timed = 0
    for line, kind in enumerate(accesses(cycles)):
        if kind != "read":
            continue
        start, end = starts[line], ends[line]
        before = word(time, q, start, level)
        after = word(time, q, end, level)
        toggled = before ^ after
        if not toggled:
            continue
        settle = start
        for bit in range(BITS):
            if toggled >> bit & 1:
                when = last_crossing(time, q[bit], level, start, end, rising=bool(after >> bit & 1))
                if when is None:
                    raise DataError(f"line {line}: Q{bit} changed with no crossing after the edge")
                settle = max(settle, when)
        access = settle - start
        worst = access if worst is None else max(worst, access)
        timed += 1

    if timed == 0:
        raise DataError("no read changed Q, so none could be timed")
    return {"read_access_ns": worst * 1e9, "reads_timed": timed}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", type=Path)
    args = parser.parse_args()
    try:
        cycles = read_sequence(args.sequence)
        waves = read_wrdata(run_folder() / "waves.dat")
        report(measure(cycles, waves))
    except DataError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
