import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
from waves import DataError, read_sequence  # noqa: E402
from wake_check import check  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 10e-9
STEP = 10e-12
RAMP = 100e-12
VDDL = 1.2
VDD = 1.0

# asleep for two cycles, wake at the falling edge of line 2, then read rows 0 and 1
SEQUENCE = "0 0 1 0 0\n0 0 1 0 0\n0 0 0 0 0\n1 0 0 0 0\n1 0 0 1 0\n"
RELEASE = FIRST_EDGE + 2 * PERIOD + PERIOD / 2


def ramp(time, start, old, new):
    return old + (new - old) * np.clip((time - start) / RAMP, 0, 1)


def synthesize(settle=None, read_data=(0xAAAA, 0x5555)):
    """Q starts at 0x5555 and takes each read's word along ramps from settle[line][bit]."""
    settle = settle or {}
    time = np.arange(0, FIRST_EDGE + 5 * PERIOD + 1e-12, STEP)
    phase = (time - FIRST_EDGE) % PERIOD
    waves = {"time": time,
             "clk": np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), VDDL, 0.0),
             "sleepb": ramp(time, RELEASE, 0.0, VDDL)}
    previous = 0x5555
    q = {bit: np.full_like(time, VDDL * (previous >> bit & 1)) for bit in range(16)}
    for line, value in zip((3, 4), read_data):
        edge = FIRST_EDGE + line * PERIOD
        for bit in range(16):
            start = edge + settle.get(line, {}).get(bit, 2e-9)
            window = time >= edge
            q[bit][window] = ramp(time[window], start, VDDL * (previous >> bit & 1), VDDL * (value >> bit & 1))
        previous = value
    waves.update({f"q{bit}": q[bit] for bit in range(16)})
    cells = {"time": time[::50]}
    for row in range(16):
        data = 0xAAAA if row % 2 == 0 else 0x5555
        for bit in range(16):
            cells[f"r{row}c{bit}"] = np.full_like(cells["time"], VDD * (data >> bit & 1))
    return waves, cells


@pytest.fixture
def sequence(tmp_path):
    path = tmp_path / "wake.seq"
    path.write_text(SEQUENCE)
    return read_sequence(path)


def test_clean_wake(sequence):
    figures = check(sequence, *synthesize())
    # first read edge at 40 ns, Q ramps from 42 ns, 50% after 50 ps; release at 35 ns plus 50 ps
    assert figures["first_read_ns"] == pytest.approx(42.05 - 35.05, abs=0.02)
    assert (figures["retention_errors"], figures["read_errors"], figures["cells_lost"]) == (0, 0, 0)
    assert figures["reads_checked"] == 2


@pytest.mark.parametrize("late", [(3, 5), (5, 3)])
def test_last_bit_of_the_first_read_sets_its_time(sequence, late):
    settle = {3: {late[0]: 4e-9, late[1]: 1e-9}}
    assert check(sequence, *synthesize(settle))["first_read_ns"] == pytest.approx(44.05 - 35.05, abs=0.02)


def test_wrong_bits_are_counted_by_read(sequence):
    figures = check(sequence, *synthesize(read_data=(0xAAAB, 0x5555)))
    assert (figures["read_errors"], figures["retention_errors"]) == (1, 1)
    figures = check(sequence, *synthesize(read_data=(0xAAAA, 0x5554)))
    assert (figures["read_errors"], figures["retention_errors"]) == (0, 1)


def test_lost_cell(sequence):
    waves, cells = synthesize()
    cells["r7c3"][-5:] = 1.0 - cells["r7c3"][-5:]
    assert check(sequence, waves, cells)["cells_lost"] == 1


def test_unchanged_q_fails(sequence):
    with pytest.raises(DataError):
        check(sequence, *synthesize(read_data=(0x5555, 0x5555)))


def test_missing_column_fails(sequence):
    waves, cells = synthesize()
    del waves["sleepb"]
    with pytest.raises(DataError):
        check(sequence, waves, cells)


def test_writes_are_refused(tmp_path):
    path = tmp_path / "w.seq"
    path.write_text("0 0 0 0 0\n1 1 0 0 aaaa\n1 0 0 0 0\n")
    with pytest.raises(DataError):
        check(read_sequence(path), *synthesize())


def test_command_line_fails_without_data(tmp_path):
    sequence = tmp_path / "wake.seq"
    sequence.write_text(SEQUENCE)
    result = subprocess.run([sys.executable, str(SCRIPTS / "wake_check.py"), str(sequence)],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
