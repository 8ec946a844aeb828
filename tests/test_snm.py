import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
from snm import lobes  # noqa: E402

VDD = 1.0


def inverter(sweep, threshold, gain=2000.0):
    """Near-ideal inverter: VDD below threshold, 0 above it."""
    return np.clip(VDD / 2 - gain * (sweep - threshold), 0.0, VDD)


def sweep_points(count=2001):
    return np.linspace(0.0, VDD, count)


def test_ideal_cell_has_half_vdd():
    sweep = sweep_points()
    upper, lower = lobes(sweep, inverter(sweep, 0.5), inverter(sweep, 0.5))
    assert upper == pytest.approx(0.5, abs=0.005)
    assert lower == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("first, second", [(0.4, 0.5), (0.5, 0.4)])
def test_smaller_lobe_in_either_order(first, second):
    # The lobes of two step inverters are min(t1, VDD - t2) and min(VDD - t1, t2)
    sweep = sweep_points()
    upper, lower = lobes(sweep, inverter(sweep, first), inverter(sweep, second))
    assert sorted([upper, lower]) == pytest.approx([0.4, 0.5], abs=0.005)


def test_inverters_of_unit_gain_have_no_margin():
    sweep = sweep_points()
    upper, lower = lobes(sweep, VDD - sweep, VDD - sweep)
    assert upper == pytest.approx(0.0, abs=1e-9)
    assert lower == pytest.approx(0.0, abs=1e-9)


def write_snm(path, sweep, first, second, names=("v-sweep", "vtc_qb", "vtc_q")):
    rows = np.column_stack([sweep, first, second])
    np.savetxt(path, rows, header=" ".join(names), comments=" ", fmt="%.8e")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPTS / "snm.py")], env=env, capture_output=True, text=True)


@pytest.mark.parametrize("first, second", [(0.45, 0.5), (0.5, 0.45)])
def test_command_line_prints_the_smaller_lobe(tmp_path, first, second):
    sweep = sweep_points(401)
    write_snm(tmp_path / "snm.dat", sweep, inverter(sweep, first), inverter(sweep, second))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("read_snm_mv = ")[1].split()[0])
    assert value == pytest.approx(450.0, abs=5.0)


@pytest.mark.parametrize("damage", ["missing", "empty", "short", "column", "backwards", "text"])
def test_bad_input_fails(tmp_path, damage):
    sweep = sweep_points(401)
    first, second = inverter(sweep, 0.5), inverter(sweep, 0.5)
    path = tmp_path / "snm.dat"
    if damage == "short":
        write_snm(path, sweep[:5], first[:5], second[:5])
    elif damage == "column":
        write_snm(path, sweep, first, second, names=("v-sweep", "vtc_qb", "other"))
    elif damage == "backwards":
        write_snm(path, sweep[::-1], first, second)
    else:
        write_snm(path, sweep, first, second)
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "text":
        path.write_text(" v-sweep vtc_qb vtc_q\n 0 1 1\n 0.5 half 0.5\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
