import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
from pattern_check import check  # noqa: E402
from waves import DataError, read_sequence  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 15e-9
STEP = 50e-12
VDDL = 1.2
VDD = 0.9
ACCESS = 2e-9

SEQUENCE = """# test
0 0 0 0 0
1 1 0 3 aaaa
1 1 0 4 5555
1 0 0 3 0
1 0 0 4 0
0 0 0 0 0
1 0 0 3 0
"""


def synthesize(cycles):
    """Waves of a macro that behaves: data lands 1 ns after the edge, Q 2 ns after a read edge.

    Line 0 is the wake cycle, one period before FIRST_EDGE.
    """
    count = len(cycles)
    wake_edge = FIRST_EDGE - PERIOD
    time = np.arange(0, wake_edge + count * PERIOD + 1e-12, STEP)
    phase = (time - wake_edge) % PERIOD
    waves = {"time": time, "clk": np.where((time >= wake_edge) & (phase < PERIOD / 2), VDDL, 0.0)}
    cells = {f"r{row}c{bit}": np.zeros_like(time) for row in range(16) for bit in range(16)}
    q = {bit: np.zeros_like(time) for bit in range(16)}
    wl = {row: np.zeros_like(time) for row in range(16)}
    for line, (en, we, _, row, data) in enumerate(cycles):
        edge = wake_edge + line * PERIOD
        if not en:
            continue
        wl[row][(time >= edge + 0.3e-9) & (time < edge + PERIOD / 2)] = VDD
        later = time >= edge + (1e-9 if we else ACCESS)
        for bit in range(16):
            if we:
                cells[f"r{row}c{bit}"][later] = VDD * (data >> bit & 1)
            else:
                q[bit][later] = VDDL * cells[f"r{row}c{bit}"][later][0] / VDD
    waves.update({f"q{bit}": q[bit] for bit in range(16)})
    waves.update({f"wl{row}": wl[row] for row in range(16)})
    cells["time"] = time
    return waves, cells


def index_at(time, when):
    return int(np.searchsorted(time, when))


@pytest.fixture
def sequence(tmp_path):
    path = tmp_path / "test.seq"
    path.write_text(SEQUENCE)
    return read_sequence(path)


def test_clean_run(sequence):
    figures = check(sequence, *synthesize(sequence))
    assert figures == {"bit_errors": 0, "reads_checked": 3, "half_select_flips": 0,
                       "wl_unselected_peak_mv": 0.0, "q_hold_errors": 0}


def test_wrong_bit_is_counted(sequence):
    waves, cells = synthesize(sequence)
    time = waves["time"]
    # second read (line 3, row 4 = 0x5555): bit 0 reads 0
    start = index_at(time, FIRST_EDGE + 3 * PERIOD + ACCESS)
    end = index_at(time, FIRST_EDGE + 5 * PERIOD + ACCESS)
    waves["q0"][start:end] = 0.0
    figures = check(sequence, waves, cells)
    assert figures["bit_errors"] == 1
    # the idle line 4 sees no Q change, since the wrong value is held
    assert figures["q_hold_errors"] == 0


def test_late_data_is_an_error(sequence):
    """Q that settles after the next edge is wrong, which a sample at the read's own edge would miss."""
    waves, cells = synthesize(sequence)
    time = waves["time"]
    late = (time >= FIRST_EDGE + 3 * PERIOD) & (time < FIRST_EDGE + 4 * PERIOD + 0.5e-9)
    for bit in range(16):
        waves[f"q{bit}"][late] = VDDL * (0xAAAA >> bit & 1)
    assert check(sequence, waves, cells)["bit_errors"] == 16


def test_never_written_row_counts_as_errors(tmp_path):
    path = tmp_path / "s.seq"
    path.write_text("0 0 0 0 0\n1 1 0 3 aaaa\n1 0 0 5 0\n1 0 0 3 0\n")
    cycles = read_sequence(path)
    figures = check(cycles, *synthesize(cycles))
    assert figures["bit_errors"] == 16
    assert figures["reads_checked"] == 1


def test_half_select_flip(sequence):
    waves, cells = synthesize(sequence)
    time = cells["time"]
    # row 5 bit 2 flips during the write of row 4, row 4 bit 0 flipping there is the write itself
    cells["r5c2"][time > FIRST_EDGE + PERIOD + 2e-9] = VDD
    cells["r5c3"][time > FIRST_EDGE + PERIOD + 2e-9] = VDD
    cells["r5c3"][time > FIRST_EDGE + 4 * PERIOD + 2e-9] = 0.0
    figures = check(sequence, waves, cells)
    assert figures["half_select_flips"] == 2


def test_unselected_wordline_peak(sequence):
    waves, cells = synthesize(sequence)
    time = waves["time"]
    # row 7 bumps 150 mV while row 3 is read, row 3 itself is at VDD and must not count
    bump = (time > FIRST_EDGE + 2 * PERIOD + 1e-9) & (time < FIRST_EDGE + 2 * PERIOD + 2e-9)
    waves["wl7"][bump] = 0.150
    assert check(sequence, waves, cells)["wl_unselected_peak_mv"] == pytest.approx(150.0)
    # in the idle line every wordline is unselected
    idle = (time > FIRST_EDGE + 4 * PERIOD + 1e-9) & (time < FIRST_EDGE + 4 * PERIOD + 2e-9)
    waves["wl3"][idle] = 0.210
    assert check(sequence, waves, cells)["wl_unselected_peak_mv"] == pytest.approx(210.0)


def test_q_hold(sequence):
    waves, cells = synthesize(sequence)
    time = waves["time"]
    # during the idle line after reading 0x5555, bits 0 and 2 drop and bit 1 stays low
    drop = time > FIRST_EDGE + 4 * PERIOD + 3e-9
    waves["q0"][drop] = 0.0
    waves["q1"][drop] = 0.0
    waves["q2"][drop] = 0.0
    figures = check(sequence, waves, cells)
    assert figures["q_hold_errors"] == 2


def test_too_few_edges_fails(sequence):
    waves, cells = synthesize(sequence)
    keep = waves["time"] < FIRST_EDGE + 3 * PERIOD
    waves = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(DataError):
        check(sequence, waves, cells)


def test_no_read_fails(tmp_path):
    path = tmp_path / "s.seq"
    path.write_text("0 0 0 0 0\n1 1 0 3 aaaa\n0 0 0 0 0\n")
    cycles = read_sequence(path)
    with pytest.raises(DataError):
        check(cycles, *synthesize(cycles))


def write_wrdata(path, data, rename=None):
    names = ["time"] + [name for name in data if name != "time"]
    header = " ".join(f"v({name})" if rename and name != "time" else name for name in names)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=header, comments=" ", fmt="%.6e")


def run_script(folder, sequence_path):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPTS / "pattern_check.py"), str(sequence_path)],
                          env=env, capture_output=True, text=True)


def test_command_line(tmp_path, sequence):
    path = tmp_path / "test.seq"
    waves, cells = synthesize(sequence)
    write_wrdata(tmp_path / "waves.dat", waves, rename=True)
    write_wrdata(tmp_path / "cells.dat", cells)
    result = run_script(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert "bit_errors = 0" in result.stdout
    assert "reads_checked = 3" in result.stdout


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_command_line_fails(tmp_path, sequence, damage):
    path = tmp_path / "test.seq"
    waves, cells = synthesize(sequence)
    write_wrdata(tmp_path / "waves.dat", waves)
    write_wrdata(tmp_path / "cells.dat", cells)
    if damage == "missing":
        (tmp_path / "cells.dat").unlink()
    elif damage == "empty":
        (tmp_path / "waves.dat").write_text("")
    else:
        with open(tmp_path / "waves.dat", "a") as handle:
            handle.write("1.0 oops\n")
    result = run_script(tmp_path, path)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert " = " not in result.stdout


def test_accesses_follow_the_controller_sleep_rules(tmp_path):
    from pattern_check import accesses
    path = tmp_path / "s.seq"
    # line 0 cannot run (ready low after reset); line 1 runs; line 2 sleeps, so line 3 finds
    # ready low; line 4 wakes and line 5 runs; line 6 runs together with its sleep_req,
    # and line 7 finds ready low again
    path.write_text("1 0 0 0 0\n1 1 0 1 aaaa\n0 0 1 0 0\n1 0 0 1 0\n0 0 0 0 0\n1 0 0 1 0\n"
                    "1 1 1 2 5555\n1 0 0 2 0\n")
    assert accesses(read_sequence(path)) == [None, "write", None, None, None, "read", "write", None]


def test_preset_data_stands_for_an_earlier_write(tmp_path):
    path = tmp_path / "preset.seq"
    path.write_text("# test\n0 0 0 0 0\n1 0 0 5 0\n1 1 0 5 ffff\n1 0 0 5 0\n")
    cycles = read_sequence(path)
    waves, cells = synthesize(cycles)
    assert check(cycles, waves, cells)["bit_errors"] == 16
    assert check(cycles, waves, cells, preset={5: 0x0000})["bit_errors"] == 0
    assert check(cycles, waves, cells, preset={5: 0xAAAA})["bit_errors"] == 8
