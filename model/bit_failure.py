#!/usr/bin/env python3
"""Bit-failure rate against supply in each range, from the mismatch spreads in signoff values files."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import equations  # noqa: E402

TARGET = 1e-9
LOWEST_SUPPLY = 0.6
RANGE_SPLIT = 1.04
RANGES = {"low range, assisted": (0.90, 1.00), "fast range, no assist": (1.08, 1.32)}
MECHANISMS = ("read SNM", "sensing", "write")


class ValuesError(Exception):
    pass


def parse_where(where, corners):
    """Setting, supply and statistic of a values row, such as 'ff temp=85.0 vdd=0.9, 3sigma of 30 samples'."""
    setting, _, statistic = where.partition(",")
    words = setting.split()
    if not words or words[0] not in corners:
        raise ValuesError(f"'{where}': no known corner")
    fields = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    supply = float(fields.get("vdd", corners[words[0]]))
    kind = re.match(r"\s*(3sigma|sigma)\b", statistic)
    return " ".join(word for word in words if not word.startswith("vdd=")), supply, kind.group(1) if kind else None


def read_values(paths, corners):
    """{(row, setting, supply): [values]} from the statistic rows of the values files."""
    found = {}
    for path in paths:
        try:
            with open(path, newline="") as file:
                rows = list(csv.DictReader(file))
        except FileNotFoundError:
            raise ValuesError(f"{path}: missing") from None
        if not rows or not {"row", "where", "value"} <= set(rows[0]):
            raise ValuesError(f"{path}: not a signoff values file")
        for row in rows:
            setting, supply, kind = parse_where(row["where"], corners)
            if kind is None:
                continue
            try:
                value = float(row["value"])
            except ValueError:
                raise ValuesError(f"{path}: {row['row']} has value '{row['value']}'") from None
            found.setdefault((row["row"], kind, setting, supply), []).append(value)
    return found


def mean_sigma(values, key):
    """Mean and sigma from a 3sigma row, which the values file gives as mean - 3 sigma and mean + 3 sigma."""
    if len(values) != 2:
        raise ValuesError(f"{key}: expected mean - 3 sigma and mean + 3 sigma, found {len(values)} values")
    low, high = sorted(values)
    return (low + high) / 2, (high - low) / 6


def margins(found, write_limit_ps):
    """{mechanism: {supply: [(setting, mean, sigma), ...]}}, each margin failing below zero.

    Read SNM in mV. Sensing: the weakest split at SAE less the SA's offset, whose sigma adds to
    the split's. Write: the write-time row's limit less the write time, in ps.
    """
    result = {mechanism: {} for mechanism in MECHANISMS}
    offsets = {(setting, supply): values[0] for (row, kind, setting, supply), values in found.items()
               if row == "sa_offset" and kind == "sigma"}
    for (row, kind, setting, supply), values in found.items():
        if kind != "3sigma":
            continue
        key = f"{row} at {setting} {supply} V"
        mean, sigma = mean_sigma(values, key)
        if row == "read_snm":
            entry = ("read SNM", mean, sigma)
        elif row == "sense_split_weak":
            if (setting, supply) not in offsets:
                raise ValuesError(f"{key}: no sa_offset sigma at the same setting")
            entry = ("sensing", mean, math.hypot(sigma, offsets[(setting, supply)]))
        elif row == "write_time_mismatch":
            entry = ("write", write_limit_ps - mean, sigma)
        else:
            continue
        result[entry[0]].setdefault(supply, []).append((setting, entry[1], entry[2]))
    return result


def worst(points):
    """The setting whose margin is the fewest sigmas from failing."""
    return min(points, key=lambda point: point[1] / point[2])


def range_model(spreads, supplies):
    """Rate of a bit against supply for one range. Each margin is taken at its worst setting at
    every supply of the range. Its mean runs on a straight line through them, and its sigma is
    the largest of them."""
    lines = {}
    for mechanism in MECHANISMS:
        inside = sorted(supply for supply in spreads[mechanism] if supply in supplies)
        if len(inside) < 2:
            raise ValuesError(f"{mechanism}: the range {supplies} needs spreads at two supplies, found {inside}")
        chosen = [worst(spreads[mechanism][supply]) for supply in inside]
        mean = equations.linear_in_supply(inside, [point[1] for point in chosen])
        sigma = max(point[2] for point in chosen)
        lines[mechanism] = (mean, sigma, inside, chosen)

    def rate(supply):
        return equations.bit_failure_rate([(lines[m][0](supply), lines[m][1]) for m in MECHANISMS])
    return rate, lines


def limits():
    with open(ROOT / "signoff" / "bitline.limits.toml", "rb") as file:
        locked = tomllib.load(file)
    corners = {corner["name"]: corner["vdd"] for corner in locked["corner"]}
    with open(ROOT / "signoff" / "bitline.toml", "rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file).get("spec", [])}
    if "max" not in rows.get("write_time_mismatch", {}):
        raise ValuesError("signoff/bitline.toml has no write_time_mismatch row with a max")
    return corners, rows["write_time_mismatch"]["max"]


def report(paths, table_path):
    corners, write_limit = limits()
    spreads = margins(read_values(paths, corners), write_limit)
    supplies = sorted({s for mechanism in spreads.values() for s in mechanism})

    lines = ["# Bit-failure rate against supply", "",
             "Generated by model/bit_failure.py from " + ", ".join(str(p) for p in paths) + ". Do not edit.", ""]
    curves = {}
    for name, (bottom, top) in RANGES.items():
        inside = [s for s in supplies if bottom - 1e-6 <= s <= top + 1e-6]
        rate, fitted = range_model(spreads, inside)
        at_target = None
        if rate(top) > TARGET:
            target_line = f"The rate is above {TARGET:g} a bit at every supply up to the top of the range, {top:.2f} V."
        elif rate(LOWEST_SUPPLY) < TARGET:
            target_line = f"The rate stays below {TARGET:g} a bit down to {LOWEST_SUPPLY:.2f} V."
        else:
            at_target = equations.supply_at_rate(rate, TARGET, LOWEST_SUPPLY, top)
            target_line = f"The rate reaches {TARGET:g} a bit at {at_target:.3f} V."
        curves[name] = (rate, bottom, top, at_target, inside)

        lines += [f"## {name.capitalize()}, {bottom:.2f} to {top:.2f} V", ""]
        lines += ["| Supply | Spreads | " + " | ".join(f"{m} margin / sigma" for m in MECHANISMS)
                  + " | Rate a bit |", "|---|---|" + "---|" * (len(MECHANISMS) + 1)]
        grid = sorted(set(np.round(np.linspace(bottom - 0.2, top, 7), 3)) | set(inside))
        for supply in grid:
            ratios = [fitted[m][0](supply) / fitted[m][1] for m in MECHANISMS]
            source = "measured" if supply in inside else "on the lines"
            lines.append(f"| {supply:.3f} V | {source} | " + " | ".join(f"{r:.2f}" for r in ratios)
                         + f" | {rate(supply):.2e} |")
        lines += ["", target_line, "", "Spreads used:", ""]
        for mechanism in MECHANISMS:
            for supply, (setting, mean, sigma) in zip(fitted[mechanism][2], fitted[mechanism][3]):
                lines.append(f"- {mechanism} at {supply:.2f} V: {setting}, mean {mean:.1f}, sigma {sigma:.2f}")
        lines.append("")
    Path(table_path).write_text("\n".join(lines))
    return curves


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, (rate, bottom, top, at_target, inside) in curves.items():
        carried = np.linspace(LOWEST_SUPPLY, bottom, 60)
        measured = np.linspace(bottom, top, 40)
        line, = axes.plot(measured, [rate(s) for s in measured], label=name)
        axes.plot(carried, [rate(s) for s in carried], linestyle="--", color=line.get_color())
        axes.plot(inside, [rate(s) for s in inside], "o", color=line.get_color())
    axes.axhline(TARGET, color="grey", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("failures a bit")
    axes.set_title("Bit-failure rate from model/bit_failure.py (dashed: lines carried below the measured supplies)", fontsize=7)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "model/bit_failure.py"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", type=Path)
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "bit_failure.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "bit_failure.png")
    args = parser.parse_args()
    try:
        plot(report(args.values, args.table), args.plot)
    except (ValuesError, ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
