#!/usr/bin/env python3
"""Read static noise margin from the two butterfly curves of one cell."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import DataError, fail, read_wrdata, report, run_folder  # noqa: E402

MIN_POINTS = 20


def lobes(sweep, qb_of_q, q_of_qb):
    """Side of the largest square in each lobe, in volts.

    In axes turned by 45 degrees the square's diagonal is vertical, so its side is the
    widest vertical gap between the curves inside a lobe, divided by sqrt(2).
    """
    root = np.sqrt(2.0)
    first_u = (sweep - qb_of_q) / root
    first_v = (sweep + qb_of_q) / root
    second_u = (q_of_qb - sweep) / root
    second_v = (q_of_qb + sweep) / root

    order_first = np.argsort(first_u)
    order_second = np.argsort(second_u)
    low = max(first_u.min(), second_u.min())
    high = min(first_u.max(), second_u.max())
    if high <= low:
        raise DataError("snm.dat: the two curves do not overlap")
    u = np.linspace(low, high, 4001)
    gap = np.interp(u, first_u[order_first], first_v[order_first]) - \
        np.interp(u, second_u[order_second], second_v[order_second])
    return np.max(gap) / root, np.max(-gap) / root


def main():
    try:
        waves = read_wrdata(run_folder() / "snm.dat", scale=None)
        names = list(waves)
        for name in ("vtc_qb", "vtc_q"):
            if name not in waves:
                raise DataError(f"snm.dat: no column {name}")
        sweep = waves[names[0]]
        if len(sweep) < MIN_POINTS:
            raise DataError(f"snm.dat: {len(sweep)} points, at least {MIN_POINTS} needed")
        if np.any(np.diff(sweep) <= 0):
            raise DataError("snm.dat: the sweep is not increasing")
        if len(names) != 3:
            raise DataError(f"snm.dat: {len(names)} columns, expected the sweep and two curves")
        upper, lower = lobes(sweep, waves["vtc_qb"], waves["vtc_q"])
        report({"read_snm_mv": min(upper, lower) * 1e3,
                "snm_lobe_a_mv": upper * 1e3, "snm_lobe_b_mv": lower * 1e3})
    except DataError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
