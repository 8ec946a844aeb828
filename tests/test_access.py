import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))
from access import measure  # noqa: E402
from waves import DataError, read_sequence, read_wrdata  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 15e-9
STEP = 10e-12
VDDL = 1.2
EDGE = 100e-12


def ramp(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / EDGE, 0, 1)


def synthesize(words, settle):
    """Read lines whose Q bits reach their new values along 100 ps ramps.

    settle[line] maps a bit to the time after the edge where its ramp starts. The clock
    starts one period earlier, with the wake cycle.
    """
    count = len(words)
    wake_edge = FIRST_EDGE - PERIOD
    time = np.arange(0, FIRST_EDGE + count * PERIOD + 1e-12, STEP)
    phase = (time - wake_edge) % PERIOD
    waves = {"time": time, "clk": np.where((time >= wake_edge) & (phase < PERIOD / 2), VDDL, 0.0)}
    previous = 0
    levels = {bit: np.zeros_like(time) for bit in range(16)}
    for line, value in enumerate(words):
        edge = FIRST_EDGE + line * PERIOD
        for bit in range(16):
            old, new = VDDL * (previous >> bit & 1), VDDL * (value >> bit & 1)
            start = edge + settle[line].get(bit, 1e-9)
            window = time >= edge
            levels[bit][window] = ramp(time[window], start, old, new)
        previous = value
    waves.update({f"q{bit}": levels[bit] for bit in range(16)})
    return waves


def reads(tmp_path, count):
    path = tmp_path / "reads.seq"
    path.write_text("0 0 0 0 0\n" + "".join(f"1 0 0 {line % 16:x} 0\n" for line in range(count)))
    return read_sequence(path)


def test_last_bit_sets_the_access(tmp_path):
    cycles = reads(tmp_path, 1)
    waves = synthesize([0x0005], [{0: 1.0e-9, 2: 1.9e-9}])
    figures = measure(cycles, waves)
    # bit 2 ramps from 1.9 ns, 50% after 50 ps
    assert figures["read_access_ns"] == pytest.approx(1.95, abs=0.01)
    assert figures["reads_timed"] == 1


@pytest.mark.parametrize("order", [(2.4e-9, 1.2e-9), (1.2e-9, 2.4e-9)])
def test_worst_read_wins_in_either_order(tmp_path, order):
    cycles = reads(tmp_path, 2)
    waves = synthesize([0xAAAA, 0x5555], [{1: order[0]}, {0: order[1]}])
    figures = measure(cycles, waves)
    assert figures["read_access_ns"] == pytest.approx(2.45, abs=0.01)
    assert figures["reads_timed"] == 2


def test_falling_bits_are_timed(tmp_path):
    cycles = reads(tmp_path, 2)
    waves = synthesize([0xFFFF, 0x0000], [{}, {7: 3.0e-9}])
    assert measure(cycles, waves)["read_access_ns"] == pytest.approx(3.05, abs=0.01)


def test_reads_that_keep_q_are_skipped(tmp_path):
    cycles = reads(tmp_path, 3)
    waves = synthesize([0x00FF, 0x00FF, 0xFF00], [{}, {}, {}])
    assert measure(cycles, waves)["reads_timed"] == 2


def test_no_change_fails(tmp_path):
    cycles = reads(tmp_path, 2)
    waves = synthesize([0x0000, 0x0000], [{}, {}])
    with pytest.raises(DataError):
        measure(cycles, waves)


def test_glitching_bit_is_timed_at_its_last_crossing():
    # Q0 crosses 1.05 ns after the edge, falls back and crosses again at 2.25 ns.
    # Q3 settles once at 1.55 ns, so taking first crossings would give 1.55 ns.
    cycles = read_sequence(CASES / "access_glitch.seq")
    waves = read_wrdata(CASES / "access_glitch.dat")
    figures = measure(cycles, waves)
    assert figures["read_access_ns"] == pytest.approx(2.25, abs=0.005)
    assert figures["reads_timed"] == 1


def write_wrdata(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments=" ", fmt="%.6e")


@pytest.mark.parametrize("damage", ["none", "missing", "empty", "no_q", "garbled"])
def test_command_line(tmp_path, damage):
    cycles_path = tmp_path / "reads.seq"
    reads(tmp_path, 2)
    waves = synthesize([0xAAAA, 0x5555], [{}, {}])
    if damage == "no_q":
        del waves["q9"]
    write_wrdata(tmp_path / "waves.dat", waves)
    if damage == "missing":
        (tmp_path / "waves.dat").unlink()
    elif damage == "empty":
        (tmp_path / "waves.dat").write_text("")
    elif damage == "garbled":
        (tmp_path / "waves.dat").write_text("time clk\n0 0\nx y\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPTS / "access.py"), str(cycles_path)],
                            env=env, capture_output=True, text=True)
    if damage == "none":
        assert result.returncode == 0, result.stderr
        assert "read_access_ns = 1.05" in result.stdout
    else:
        assert result.returncode != 0
        assert "read_access_ns" not in result.stdout
