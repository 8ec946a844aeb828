"""Readers for ngspice wrdata files, sequence files and the run folder."""

import os
import re
import sys
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise DataError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def clean_name(name):
    match = re.fullmatch(r"v\((.*)\)", name.strip(), flags=re.IGNORECASE)
    return (match.group(1) if match else name.strip()).lower()


def read_wrdata(path, scale="time"):
    """Return {name: column} from a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale. Its name is checked when scale is given.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    names = [clean_name(name) for name in lines[0].split()]
    if scale is not None and names[0] != scale:
        raise DataError(f"{path}: header does not start with {scale}")
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise DataError(f"{path}: {names[0]} runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name, path="data"):
    try:
        return waves[name.lower()]
    except KeyError:
        raise DataError(f"{path}: no column {name}") from None


def read_sequence(path):
    """Return a list of (en, we, sleep_req, addr, din) from a sequence file."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    cycles = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 5:
            raise DataError(f"{path}: line {number} has {len(fields)} fields, expected 5")
        try:
            en, we, sleep, addr, din = (int(field, 16) for field in fields)
        except ValueError:
            raise DataError(f"{path}: line {number} is not hex") from None
        if en > 1 or we > 1 or sleep > 1 or addr > 15 or din > 0xFFFF:
            raise DataError(f"{path}: line {number} is out of range")
        cycles.append((en, we, sleep, addr, din))
    if not cycles:
        raise DataError(f"{path}: no cycles")
    return cycles


def rising_edges(time, signal):
    """Times where signal crosses half its maximum upward, interpolated."""
    level = np.max(signal) / 2
    above = signal >= level
    return crossing_times(time, signal, level, np.nonzero(~above[:-1] & above[1:])[0])


def crossing_times(time, signal, level, index):
    """Times where signal crosses level between samples index and index + 1, interpolated."""
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
