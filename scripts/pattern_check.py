#!/usr/bin/env python3
"""Check a pattern run: read data, half-selected cells, unselected wordlines and Q hold."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_sequences import ROWS as PRESET_ROWS, checkerboard  # noqa: E402
from waves import DataError, column, fail, read_sequence, read_wrdata, report, rising_edges, run_folder  # noqa: E402

ROWS = 16
BITS = 16


def accesses(cycles):
    """Per line: 'read', 'write' or None, following the controller's acceptance rule.

    Line k is presented after rising edge k-1 and sampled at edge k. The controller takes it
    only if ready was already high there, which needs sleep_req low on line k-1, and reset
    leaves ready low for edge 0. sleep_req on line k itself does not stop its access.
    """
    kinds = []
    for line, (en, we, _, _, _) in enumerate(cycles):
        ready = line > 0 and not cycles[line - 1][2]
        kinds.append(("write" if we else "read") if en and ready else None)
    return kinds


def cycle_windows(edges, count, end_time):
    """Start and end of the cycle of each line: its edge and the next one, or the end of the run."""
    if len(edges) < count:
        raise DataError(f"{len(edges)} rising clock edges for {count} sequence lines")
    starts = edges[:count]
    ends = np.append(edges[1:count], edges[count] if len(edges) > count else end_time)
    return starts, ends


def word(time, bits, when, level):
    value = 0
    for index, signal in enumerate(bits):
        if np.interp(when, time, signal) > level:
            value |= 1 << index
    return value


def snapshot_before(time, when):
    """Index of the last sample strictly before when, or the first sample."""
    return max(int(np.searchsorted(time, when, side="left")) - 1, 0)


def clock_and_q(waves):
    """Time, clock and Q bits of waves.dat, and the logic level: half the clock's high."""
    time = column(waves, "time", "waves.dat")
    clk = column(waves, "clk", "waves.dat")
    q = [column(waves, f"q{bit}", "waves.dat") for bit in range(BITS)]
    level = np.max(clk) / 2
    if level <= 0:
        raise DataError("waves.dat: clk never rises")
    return time, clk, q, level


def cell_states(cells):
    """Time, the stored node of every cell as [row, bit, sample], and half the cell supply."""
    cell_time = column(cells, "time", "cells.dat")
    cell = np.array([[column(cells, f"r{row}c{bit}", "cells.dat") for bit in range(BITS)] for row in range(ROWS)])
    cell_level = np.max(cells["vdd"]) / 2 if "vdd" in cells else np.max(cell) / 2
    return cell_time, cell, cell_level


def check(cycles, waves, cells, preset=None):
    time, clk, q, q_level = clock_and_q(waves)
    wl = [column(waves, f"wl{row}", "waves.dat") for row in range(ROWS)]
    cell_time, cell, cell_level = cell_states(cells)

    kinds = accesses(cycles)
    starts, ends = cycle_windows(rising_edges(time, clk), len(cycles), time[-1])

    written = dict(preset or {})
    bit_errors = 0
    reads_checked = 0
    flipped = set()
    wl_peak = 0.0
    q_hold_errors = 0

    for line, ((_, _, _, row, data), kind) in enumerate(zip(cycles, kinds)):
        start, end = starts[line], ends[line]

        if kind == "read":
            got = word(time, q, end, q_level)
            if row in written:
                bit_errors += bin(got ^ written[row]).count("1")
                reads_checked += 1
            else:
                bit_errors += BITS
        else:
            before = word(time, q, start, q_level)
            after = word(time, q, end, q_level)
            q_hold_errors += bin(before ^ after).count("1")

        window = (time >= start) & (time < end)
        for other in range(ROWS):
            if kind is not None and other == row:
                continue
            if np.any(window):
                wl_peak = max(wl_peak, float(np.max(wl[other][window])))

        first = snapshot_before(cell_time, start)
        last = snapshot_before(cell_time, end) if end < cell_time[-1] else len(cell_time) - 1
        changed = (cell[:, :, first] > cell_level) != (cell[:, :, last] > cell_level)
        for other, bit in zip(*np.nonzero(changed)):
            if not (kind == "write" and other == row):
                flipped.add((int(other), int(bit)))

        if kind == "write":
            written[row] = data

    if reads_checked == 0:
        raise DataError("no read could be checked")
    return {
        "bit_errors": bit_errors,
        "reads_checked": reads_checked,
        "half_select_flips": len(flipped),
        "wl_unselected_peak_mv": wl_peak * 1e3,
        "q_hold_errors": q_hold_errors,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", type=Path)
    parser.add_argument("--preset", choices=["checker"], help="data that the bench's initial conditions put in the cells")
    args = parser.parse_args()
    preset = {row: checkerboard(row) for row in range(PRESET_ROWS)} if args.preset == "checker" else None
    try:
        folder = run_folder()
        cycles = read_sequence(args.sequence)
        waves = read_wrdata(folder / "waves.dat")
        cells = read_wrdata(folder / "cells.dat")
        report(check(cycles, waves, cells, preset))
    except DataError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
