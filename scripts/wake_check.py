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

# The player presents each sequence line this long after the rising clock edge at the
# controller's clock input (OUTPUT_PS in benches/player.sv), so a line's sleep_req changes then.
REQUEST_DELAY = 100e-12


def crossings(time, signal, level):
    """Times where signal crosses level in either direction, interpolated."""
    above = signal > level
    return crossing_times(time, signal, level, np.nonzero(above[:-1] != above[1:])[0])


def request_falls(cycles, before):
    """Lines up to before whose sleep_req is low after a line with it high."""
    return [line for line in range(1, before + 1) if cycles[line - 1][2] and not cycles[line][2]]


def check(cycles, waves, cells):
    time, clk, q, level = clock_and_q(waves)
    edges = rising_edges(time, clk)
    starts, ends = cycle_windows(edges, len(cycles), time[-1])

    kinds = accesses(cycles)
    reads = [line for line, kind in enumerate(kinds) if kind == "read"]
    if not reads:
        raise DataError("no read after wake")

    # expected words: the preset checkerboard, then every accepted write
    memory = {row: checkerboard(row) for row in range(ROWS)}
    errors = []
    for line, kind in enumerate(kinds):
        row, data = cycles[line][3], cycles[line][4]
        if kind == "write":
            memory[row] = data
        elif kind == "read":
            errors.append(bin(word(time, q, ends[line], level) ^ memory[row]).count("1"))

    # first read: from the last fall of sleep_req before it to the last Q edge before its strobe
    first = reads[0]
    falls = request_falls(cycles, first)
    if not falls:
        raise DataError("sleep_req never falls before the first read")
    request = starts[falls[-1] - 1] + REQUEST_DELAY
    edges_q = np.concatenate([crossings(time, signal, level) for signal in q])
    edges_q = edges_q[(edges_q > request) & (edges_q <= ends[first])]
    if len(edges_q) == 0:
        raise DataError("Q does not change in the first read, so its time is unknown")

    # the wake that serves the first read: the last release of SLEEPB before it
    releases = rising_edges(time, column(waves, "sleepb", "waves.dat"))
    releases = releases[releases < starts[first]]
    if len(releases) == 0:
        raise DataError("SLEEPB never rises before the first read")
    release = releases[-1]
    if release < request:
        raise DataError("the last SLEEPB release comes before the last fall of sleep_req")

    # Q must hold from the release to the first read, so SAE does not fire on the wake
    edges_wake = np.concatenate([crossings(time, signal, level) for signal in q])
    q_wake_changes = int(np.count_nonzero((edges_wake > release) & (edges_wake <= starts[first])))

    cell_time, cell, cell_level = cell_states(cells)
    if cell_time[-1] < ends[reads[-1]] - 1e-12:
        raise DataError("cells.dat ends before the last read")
    expected = np.array([[memory[row] >> bit & 1 for bit in range(BITS)] for row in range(ROWS)], dtype=bool)
    lost = (cell[:, :, -1] > cell_level) != expected

    return {
        "retention_errors": sum(errors),
        "read_errors": errors[0],
        "reads_checked": len(reads),
        "first_read_ns": (edges_q.max() - request) * 1e9,
        "first_read_clock_to_q_ns": (edges_q.max() - starts[first]) * 1e9,
        "request_to_release_ns": (release - request) * 1e9,
        "release_to_first_read_ns": (starts[first] - release) * 1e9,
        "q_wake_changes": q_wake_changes,
        "cells_lost": int(lost.sum()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", type=Path)
    args = parser.parse_args()
    try:
        folder = run_folder()
        log = folder / "run.log"
        if not log.is_file():
            raise DataError(f"{log} is missing")
        # ngspice falls back to a transient operating point when every stepping fails, and
        # then the run starts from no settled state
        if "Transient op started" in log.read_text(errors="replace"):
            raise DataError("the operating point failed and ngspice took a transient one instead")
        report(check(read_sequence(args.sequence),
                     read_wrdata(folder / "waves.dat"), read_wrdata(folder / "cells.dat")))
    except DataError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
