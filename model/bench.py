#!/usr/bin/env python3
"""Model bench: measure the model's parameters at the corner, then compare its write time with the macro's."""

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import equations  # noqa: E402
from gen_column_loads import NetlistError, include_text  # noqa: E402
from waves import DataError, read_wrdata  # noqa: E402

DECKS = ROOT / "model" / "decks"
MACRO_WRITE = ROOT / "benches" / "write.sp"
COLUMN_LOADS = ROOT / "benches" / "column_loads.inc"
POINTS = equations.GRID_POINTS
SPREAD_CELLS = 64
MACRO_BITS = 16 * 16
OFFSET_SIGMAS = 6
DECK_SECONDS = 600
# The write sink runs long enough to pull this much capacitance to half VDD twice over.
SINK_CAPACITANCE = 60e-15
SINK_WIDTH_CAP = 5e-9
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    pass


# Running decks

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} {os.environ[name]} is missing")
    return os.environ


def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise BenchError(f"{osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def node_separator(netlist_text):
    """Extracted cells are flat, so a cell's q is xcell5_q there and xcell5.q in a schematic."""
    return "_" if re.search(r"\bxcell5_q\b", netlist_text) else "."


def run_deck(folder, name, header, netlist, separator, params=None, body=None):
    """Write NAME.sp from the deck body with the corner's header and cells, run it, return its output."""
    body = body if body is not None else (DECKS / f"{name}.sp").read_text()
    title, _, rest = body.partition("\n")
    lines = [title, f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines += [f".param {key} = {value:.9g}" for key, value in (params or {}).items()]
    text = "\n".join(lines) + "\n" + rest.replace("$ROOT", str(ROOT)).replace("@S@", separator)
    (folder / f"{name}.sp").write_text(text)

    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=DECK_SECONDS)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}.sp ran over {DECK_SECONDS} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}.sp failed: " + (errors[0] if errors else f"exit {result.returncode}"))
    return output


def defined_subcircuits(netlist_text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE)}


def inline_deck(path, defined, root=ROOT, depth=0):
    """A deck with its $ROOT includes read in and the subcircuits that the netlist defines taken
    out, as signoff builds a deck bench, so that the cells are those of the run."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    if depth > 8:
        raise BenchError(f"{path}: includes nest too deep")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?\$ROOT/([^\s\"]+)\"?\s*$", line, re.IGNORECASE)
        if match:
            lines += inline_deck(root / match.group(1), defined, root, depth + 1).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(root)))

    kept = []
    skipping = False
    for line in lines:
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening and opening.group(1).lower() in defined:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            skipping = False
    if skipping:
        raise BenchError(f"{path}: a subcircuit has no .ends")
    return "\n".join(kept) + "\n"


def check_column_loads(netlist_text, committed=COLUMN_LOADS):
    """The write decks load the control lines with the committed include, so it must be the one
    that this run's extracted column gives."""
    try:
        loads = include_text(netlist_text)
    except NetlistError as error:
        raise BenchError(f"column loads: {error}") from None
    if not Path(committed).is_file() or Path(committed).read_text() != loads:
        raise BenchError(f"{committed} is not that of this run's extracted column (make column-loads)")


def echoed(output, names, deck):
    """Figures that a deck printed as 'name = number'."""
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
        if not match:
            raise BenchError(f"{deck}.sp printed no {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise BenchError(f"{deck}.sp printed {name} = {match.group(1)}")
    return found


# Measurements on the waves

def crossing(time, signal, level, after, rising=True):
    """First time after `after` that signal crosses level in the given direction, interpolated."""
    inside = np.nonzero(time[1:] > after)[0]
    if rising:
        hits = inside[(signal[inside] < level) & (signal[inside + 1] >= level)]
    else:
        hits = inside[(signal[inside] > level) & (signal[inside + 1] <= level)]
    if hits.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    index = hits[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def edge_times(time, signal, start, end, reference, falling=False):
    """Times at which an edge covers 10 to 99% of its swing, from its value at start to its
    extreme between start and end, relative to reference; returns (times, swing)."""
    window = (time >= start) & (time <= end)
    base = float(np.interp(start, time, signal))
    far = float(signal[window].min() if falling else signal[window].max())
    swing = base - far if falling else far - base
    if swing <= 0:
        raise BenchError("an edge has no swing in its window")
    times = []
    for share in equations.EDGE_LEVELS:
        level = base - share * swing if falling else base + share * swing
        times.append(crossing(time, signal, level, start, rising=not falling) - reference)
    return times, swing


def write_waves(waves, clock_edge, vdd, separator):
    """Transistor write time and the edges that the model takes, from the write deck's waves."""
    time = waves["time"]
    q = waves[f"xcol.xcell5{separator}q"]
    qb = waves[f"xcol.xcell5{separator}qb"]
    end = time[-1]

    wordline_50 = crossing(time, waves["wl5"], vdd / 2, clock_edge)
    written = crossing(time, q - qb, 0.0, wordline_50)
    wordline_edge, wordline_swing = edge_times(time, waves["wl5"], clock_edge, end, wordline_50)
    enable_edge, enable_swing = edge_times(time, waves["wen"], clock_edge, end, wordline_50)
    supply_edge, supply_step = edge_times(time, waves["xref.vddc"], clock_edge, end, wordline_50, falling=True)
    return {
        "write_time_s": written - wordline_50,
        "wordline_edge_s": wordline_edge,
        "wordline_top_v": wordline_swing,
        "enable_edge_s": enable_edge,
        "enable_top_v": enable_swing,
        "column_supply_v": float(np.interp(clock_edge, time, waves["xref.vddc"])),
        "column_supply_step_v": supply_step,
        "column_supply_edge_s": supply_edge,
        "clock_to_wordline_s": wordline_50 - clock_edge,
        "vddp_write_v": float(np.interp(wordline_50, time, waves["vddp"])),
    }


def flip_time(waves, vdd):
    """Write time of the macro's traced cell: its wordline's first rise through 50% to q crossing qb."""
    time = waves["time"]
    wordline_50 = crossing(time, waves["wl"], vdd / 2, time[0])
    return crossing(time, waves["q"] - waves["qb"], 0.0, wordline_50) - wordline_50


def macro_write(folder, header, netlist, vdd):
    """The macro's write as the write bench runs it: the write row's figure (the slowest of the 16
    flips of row 5, assisted in the low range) and the flip of column 1, row 5, from 0 to 1, which
    the model follows."""
    body = inline_deck(MACRO_WRITE, defined_subcircuits(Path(netlist).read_text()))
    output = run_deck(folder, "macro_write", header, netlist, "_", body=body)
    figures = echoed(output, ["write_time_ps", "write_ok"], "macro_write")
    if figures["write_ok"] != 1:
        raise BenchError("the macro's write left a cell wrong")
    try:
        waves = read_wrdata(folder / "write_wave.dat")
    except DataError as error:
        raise BenchError(str(error)) from None
    return figures["write_time_ps"] * 1e-12, flip_time(waves, vdd)


def read_sweep(path, outer, vdd):
    """A nested DC sweep of POINTS inner points: returns its second column as [outer][inner]."""
    data = np.loadtxt(path, skiprows=1, ndmin=2) if Path(path).is_file() else None
    if data is None:
        raise BenchError(f"{path} is missing")
    if data.shape != (outer * POINTS, 2) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {outer * POINTS} rows of 2 numbers, found {data.shape}")
    sweep = np.tile(np.linspace(0.0, vdd, POINTS), outer)
    if np.max(np.abs(data[:, 0] - sweep)) > 1e-6 * vdd:
        raise BenchError(f"{path}: the sweep is not 0 to {vdd} V in {POINTS} points")
    return data[:, 1].reshape(outer, POINTS)


def mismatch_header(header_text):
    """The corner's header with the kit's mismatch models for the low-voltage devices."""
    pattern = re.compile(r"(cornerMOSlv\.lib\s+mos_[a-z]+)\s*$", re.MULTILINE)
    if len(pattern.findall(header_text)) != 1:
        raise BenchError("the header does not name one low-voltage MOS corner")
    return pattern.sub(r"\1_mismatch", header_text)


def spread_deck(cells):
    """One op of many bitcells in read condition, each with its own mismatch draw and bitline."""
    lines = ["* model: read current of many cells with mismatch", "vvdd VDD 0 {vdd}", "vqb fqb 0 {vdd}"]
    for cell in range(cells):
        lines += [f"vbl{cell} bl{cell} 0 {{vdd}}",
                  f"xm{cell} bl{cell} VDD VDD VDD VDD 0 bitcell",
                  f"rqb{cell} fqb xm{cell}.qb 1m"]
    lines += [".control", "op"]
    lines += [f"let read{cell} = -i(vbl{cell})*1e6\necho \"read{cell}_ua = $&read{cell}\"" for cell in range(cells)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offset_sigma_bound():
    """The SA offset sigma that the configuration's sa_offset row allows, in volts."""
    with open(ROOT / "signoff" / "bitline.toml", "rb") as file:
        rows = tomllib.load(file).get("spec", [])
    for row in rows:
        if row.get("name") == "sa_offset" and "max" in row:
            return row["max"] * 1e-3
    raise BenchError("signoff/bitline.toml has no sa_offset row with a max")


# The bench

def measure(folder, env):
    vdd = float(env["SIGNOFF_VDD"])
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    separator = node_separator(Path(netlist).read_text())
    check_column_loads(Path(netlist).read_text())
    write_spiceinit(folder, env["PDK_ROOT"])

    # transistor write, its edges and the column supply step
    output = run_deck(folder, "write", header, netlist, separator)
    clock_edge = echoed(output, ["clock_edge_s"], "write")["clock_edge_s"]
    try:
        waves = read_wrdata(folder / "write.dat")
    except DataError as error:
        raise BenchError(str(error)) from None
    params = write_waves(waves, clock_edge, vdd, separator)

    # currents of the cell and the write driver
    run_deck(folder, "cells", header, netlist, separator, {"vddp_write": params["vddp_write_v"]})
    params["read_current_a"] = -read_sweep(folder / "read.dat", 1, vdd)[0]
    params["access_source_v"] = [vdd * share / 6 for share in range(4)]
    params["access_current_a"] = np.array([read_sweep(folder / f"access_{share}.dat", POINTS, vdd)
                                           for share in range(4)])
    params["inverter_supply_v"] = [vdd * tenth / 10 for tenth in range(5, 11)]
    params["inverter_current_a"] = np.array([read_sweep(folder / f"inverter_{tenth}.dat", POINTS, vdd)
                                             for tenth in range(5, 11)])
    params["driver_current_a"] = -read_sweep(folder / "driver.dat", POINTS, vdd)

    # capacitances in the column, the bitlines at the currents that move them
    params["split_needed_v"] = OFFSET_SIGMAS * offset_sigma_bound()
    write_sink = params["driver_current_a"][-1, -1]
    if write_sink <= 0 or params["read_current_a"][-1] <= 0:
        raise BenchError("the write driver or the cell gives no current at full drive")
    sinks = {"read_sink": params["read_current_a"][-1], "write_sink": write_sink,
             "write_sink_width": min(SINK_WIDTH_CAP, 2 * SINK_CAPACITANCE * vdd / 2 / write_sink),
             "split_needed": params["split_needed_v"]}
    output = run_deck(folder, "column", header, netlist, separator, sinks)
    caps = echoed(output, ["bitline_ff", "bitline_read_ff", "node_q_ff", "node_qb_ff", "coupling_q_ff",
                           "coupling_qb_ff", "wordline_q_ff", "wordline_qb_ff"], "column")
    for name in ("bitline", "bitline_read", "node_q", "node_qb", "wordline_q", "wordline_qb"):
        params[f"{name}_f"] = caps[f"{name}_ff"] * 1e-15
    params["coupling_f"] = (caps["coupling_q_ff"] + caps["coupling_qb_ff"]) / 2 * 1e-15

    # read: SAE to Q, with SAE at the split that the offset needs
    output = run_deck(folder, "read", header, netlist, separator, {"split_needed": params["split_needed_v"]})
    read = echoed(output, ["split_time_ps", "sense_delay_ps"], "read")
    params["sense_delay_s"] = read["sense_delay_ps"] * 1e-12
    params["split_time_s"] = read["split_time_ps"] * 1e-12
    try:
        waves = read_wrdata(folder / "read_wordline.dat")
    except DataError as error:
        raise BenchError(str(error)) from None
    time, wordline = waves["time"], waves["wl5"]
    wordline_50 = crossing(time, wordline, vdd / 2, 0.0)
    params["read_wordline_edge_s"], params["read_wordline_top_v"] = edge_times(time, wordline, 0.0, time[-1],
                                                                             wordline_50)

    # spread of the read current over cells with mismatch
    spread_header = folder / "header_mismatch.spice"
    spread_header.write_text(mismatch_header(Path(header).read_text()))
    output = run_deck(folder, "spread", spread_header, netlist, separator, body=spread_deck(SPREAD_CELLS))
    currents = np.array(list(echoed(output, [f"read{cell}_ua" for cell in range(SPREAD_CELLS)], "spread").values()))
    if np.any(currents <= 0):
        raise BenchError("a cell of the spread deck gives no read current")
    params["read_current_sigma"] = float(np.std(currents, ddof=1) / np.mean(currents))
    params["cells"] = MACRO_BITS
    params["vdd"] = vdd
    return params


def to_json(params):
    return {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in params.items()}


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        measured = measure(folder, env)
        path = folder / "model_parameters.json"
        path.write_text(json.dumps(to_json(measured), indent=1))
        params = equations.load_parameters(path)
        model_write = equations.write_time(params)
        access = equations.read_access(params)
        weakest = 1.0 - equations.weakest_cell_sigmas(params["cells"]) * params["read_current_sigma"]
        develop = equations.develop_time(params, weakest)
        read_deck = dict(params, wordline_edge_s=np.array(measured["read_wordline_edge_s"]),
                         wordline_top_v=measured["read_wordline_top_v"])
        split_model = equations.develop_time(read_deck)
        macro, macro_flip = macro_write(folder, Path(env["SIGNOFF_HEADER"]).resolve(),
                                        Path(env["SIGNOFF_NETLIST"]).resolve(), float(env["SIGNOFF_VDD"]))
    except (BenchError, equations.ParameterError, RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    figures = {
        "write_error_pct": abs(model_write - macro) / macro * 100,
        "model_write_time_ps": model_write * 1e12,
        "write_time_ps": macro * 1e12,
        "flip_write_time_ps": macro_flip * 1e12,
        "deck_write_time_ps": measured["write_time_s"] * 1e12,
        "model_read_access_ns": access * 1e9,
        "model_develop_time_ps": develop * 1e12,
        "model_split_time_ps": split_model * 1e12,
        "split_time_ps": measured["split_time_s"] * 1e12,
        "sense_delay_ps": measured["sense_delay_s"] * 1e12,
        "clock_to_wordline_ps": measured["clock_to_wordline_s"] * 1e12,
        "read_current_ua": measured["read_current_a"][-1] * 1e6,
        "read_current_sigma_pct": measured["read_current_sigma"] * 100,
        "bitline_ff": measured["bitline_f"] * 1e15,
        "column_supply_step_mv": measured["column_supply_step_v"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
