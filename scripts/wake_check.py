#!/usr/bin/env python3
"""Check a sleep or wake run: data read back after wake, first read time, cells kept."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_sequences import checkerboard  # noqa: E402
from pattern_check import BITS, ROWS, accesses, cell_states, clock_and_q, cycle_windows, word  # noqa: E402
from waves import DataError, column, crossing_times, fail, read_sequence, read_wrdata, report, rising_edges, run_folder  # noqa: E402


def crossings(time, signal, level):
    """Times where signal crosses level in either direction, interpolated."""
    above = signal > level
    return crossing_times(time, signal, level, np.nonzero(above[:-1] != above[1:])[0])


def check(cycles, waves, cells):
    time, clk, q, level = clock_and_q(waves)
    sleepb = column(waves, "sleepb", "waves.dat")

    kinds = accesses(cycles)
    if "write" in kinds:
        raise DataError("a preset check takes a sequence without writes")
    reads = [line for line, kind in enumerate(kinds) if kind == "read"]
    if not reads:
        raise DataError("no read after wake")
    starts, ends = cycle_windows(rising_edges(time, clk), len(cycles), time[-1])

    errors = []
    for line in reads:
        got = word(time, q, ends[line], level)
        # the benches preset the checkerboard of the pattern's first pass
        errors.append(bin(got ^ checkerboard(cycles[line][3])).count("1"))

    # first read: from the last release of SLEEPB before it to the last Q edge before its strobe
    first = reads[0]
    releases = rising_edges(time, sleepb)
    releases = releases[releases < starts[first]]
    if len(releases) == 0:
        raise DataError("SLEEPB never rises before the first read")
    release = releases[-1]
    edges = np.concatenate([crossings(time, signal, level) for signal in q])
    edges = edges[(edges > release) & (edges <= ends[first])]
    if len(edges) == 0:
        raise DataError("Q does not change in the first read, so its time is unknown")

    cell_time, cell, cell_level = cell_states(cells)
    preset = np.array([[checkerboard(row) >> bit & 1 for bit in range(BITS)] for row in range(ROWS)], dtype=bool)
    lost = (cell[:, :, -1] > cell_level) != preset
    if cell_time[-1] < ends[reads[-1]] - 1e-12:
        raise DataError("cells.dat ends before the last read")

    return {
        "retention_errors": sum(errors),
        "read_errors": errors[0],
        "reads_checked": len(reads),
        "first_read_ns": (edges.max() - release) * 1e9,
        "cells_lost": int(lost.sum()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", type=Path)
    args = parser.parse_args()
    try:
        folder = run_folder()
        report(check(read_sequence(args.sequence),
                     read_wrdata(folder / "waves.dat"), read_wrdata(folder / "cells.dat")))
    except DataError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
