import os
import re
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))
from waves import DataError, read_sequence  # noqa: E402
from pattern_check import accesses  # noqa: E402
from wake_check import REQUEST_DELAY, check  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 10e-9
STEP = 10e-12
RAMP = 100e-12
VDDL = 1.2
VDD = 1.0
CHECKER = {row: 0xAAAA if row % 2 == 0 else 0x5555 for row in range(16)}

# asleep, sleep_req falls 0.1 ns after edge 0, ready at edge 1, rows 0 and 1 read at edges 2 and 3
WAKE = "0 0 1 0 0\n0 0 0 0 0\n1 0 0 0 0\n1 0 0 1 0\n"
# first wake after edge 0, a write with sleep_req at edge 2, asleep from edge 3, the last
# wake after edge 3 and the first read at edge 5
TWO_SLEEPS = ROOT / "tests" / "cases" / "wake_two_sleeps.seq"
# a write that comes with sleep_req, a short sleep, then the written row and its neighbour read
WRITE_THEN_SLEEP = "0 0 1 0 0\n0 0 0 0 0\n1 1 1 2 1234\n0 0 1 0 0\n0 0 0 0 0\n1 0 0 2 0\n1 0 0 3 0\n"


def edge(line):
    return FIRST_EDGE + line * PERIOD


def ramp(time, start, old, new):
    return old + (new - old) * np.clip((time - start) / RAMP, 0, 1)


def sequence(tmp_path, text):
    path = tmp_path / "case.seq"
    path.write_text(text)
    return read_sequence(path)


def sleepb_wave(cycles, time):
    """SLEEPB by the controller's rule: awake at edge k if line k has sleep_req low or an
    accepted access, and high in between wherever the open request latch sees sleep_req low."""
    kinds = accesses(cycles)
    awake = [not cycle[2] or kind is not None for cycle, kind in zip(cycles, kinds)]
    wake_line = [not cycle[2] for cycle in cycles] + [True]
    level = np.full_like(time, VDDL if wake_line[0] else 0.0)
    for line in range(len(cycles)):
        high = (time >= edge(line)) & (time < edge(line) + PERIOD / 2)
        low = (time >= edge(line) + PERIOD / 2) & (time < edge(line + 1))
        level[high] = VDDL if awake[line] or wake_line[line] else 0.0
        level[low] = VDDL if awake[line] or wake_line[line + 1] else 0.0
    return level


def synthesize(cycles, read_data=None, settle=None, memory=None):
    """Q starts at 0x5555 and takes each accepted read's word along ramps from settle[line][bit].

    read_data overrides the word of a read line, memory the final word of a row in the cells.
    """
    read_data = read_data or {}
    settle = settle or {}
    final = dict(CHECKER)
    final.update(memory or {})
    time = np.arange(0, edge(len(cycles)) + 1e-12, STEP)
    phase = (time - FIRST_EDGE) % PERIOD
    waves = {"time": time, "clk": np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), VDDL, 0.0),
             "sleepb": sleepb_wave(cycles, time)}

    stored = dict(CHECKER)
    previous = 0x5555
    q = {bit: np.full_like(time, VDDL * (previous >> bit & 1)) for bit in range(16)}
    for line, kind in enumerate(accesses(cycles)):
        row, data = cycles[line][3], cycles[line][4]
        if kind == "write":
            stored[row] = data
        elif kind == "read":
            value = read_data.get(line, stored[row])
            window = time >= edge(line)
            for bit in range(16):
                start = edge(line) + settle.get(line, {}).get(bit, 2e-9)
                q[bit][window] = ramp(time[window], start, VDDL * (previous >> bit & 1), VDDL * (value >> bit & 1))
            previous = value
    waves.update({f"q{bit}": q[bit] for bit in range(16)})

    cells = {"time": time[::50]}
    for row in range(16):
        for bit in range(16):
            cells[f"r{row}c{bit}"] = np.full_like(cells["time"], VDD * (final[row] >> bit & 1))
    return waves, cells


def test_clean_wake(tmp_path):
    cycles = sequence(tmp_path, WAKE)
    figures = check(cycles, *synthesize(cycles))
    # request at 10.1 ns, first read edge at 30 ns, Q ramps from 32 ns and is at 50% 50 ps later
    assert figures["first_read_ns"] == pytest.approx(32.05 - 10.1, abs=0.02)
    assert figures["first_read_clock_to_q_ns"] == pytest.approx(2.05, abs=0.02)
    assert (figures["retention_errors"], figures["read_errors"], figures["cells_lost"]) == (0, 0, 0)
    assert figures["reads_checked"] == 2


def two_sleep_figures(check_function):
    cycles = read_sequence(TWO_SLEEPS)
    figures = check_function(cycles, *synthesize(cycles, memory={2: 0x1234}))
    return (figures["first_read_ns"], figures["request_to_release_ns"], figures["release_to_first_read_ns"],
            figures["retention_errors"])


# request 0.1 ns after edge 3, SLEEPB at the falling edge, the read at edge 5 with Q 2.05 ns later
TWO_SLEEPS_EXPECTED = pytest.approx(((2 * PERIOD + 2.05e-9 - REQUEST_DELAY) * 1e9,
                                     (PERIOD / 2 - REQUEST_DELAY) * 1e9, 1.5 * PERIOD * 1e9, 0), abs=0.03)


def test_time_runs_from_the_last_wake_before_the_first_read():
    assert two_sleep_figures(check) == TWO_SLEEPS_EXPECTED


@pytest.mark.parametrize("last, first", [("releases[-1]", "releases[0]"), ("falls[-1]", "falls[0]")])
def test_two_sleeps_catch_a_script_that_takes_the_first_wake(last, first):
    source = (SCRIPTS / "wake_check.py").read_text()
    assert source.count(last) == 1
    swapped = types.ModuleType("wake_check_swapped")
    swapped.__file__ = str(SCRIPTS / "wake_check.py")
    exec(compile(source.replace(last, first), "wake_check_swapped", "exec"), swapped.__dict__)
    try:
        figures = two_sleep_figures(swapped.check)
    except DataError:
        return
    assert figures != TWO_SLEEPS_EXPECTED


@pytest.mark.parametrize("late", [(3, 5), (5, 3)])
def test_last_bit_of_the_first_read_sets_its_time(tmp_path, late):
    cycles = sequence(tmp_path, WAKE)
    settle = {2: {late[0]: 4e-9, late[1]: 1e-9}}
    assert check(cycles, *synthesize(cycles, settle=settle))["first_read_ns"] == pytest.approx(34.05 - 10.1, abs=0.02)


def test_wrong_bits_are_counted_by_read(tmp_path):
    cycles = sequence(tmp_path, WAKE)
    figures = check(cycles, *synthesize(cycles, read_data={2: 0xAAAB}))
    assert (figures["read_errors"], figures["retention_errors"]) == (1, 1)
    figures = check(cycles, *synthesize(cycles, read_data={3: 0x5554}))
    assert (figures["read_errors"], figures["retention_errors"]) == (0, 1)


def test_write_with_sleep_request_is_expected_back(tmp_path):
    cycles = sequence(tmp_path, WRITE_THEN_SLEEP)
    assert accesses(cycles) == [None, None, "write", None, None, "read", "read"]
    figures = check(cycles, *synthesize(cycles, memory={2: 0x1234}))
    assert (figures["retention_errors"], figures["cells_lost"]) == (0, 0)
    figures = check(cycles, *synthesize(cycles, read_data={5: CHECKER[2]}, memory={2: CHECKER[2]}))
    assert figures["retention_errors"] == bin(0x1234 ^ CHECKER[2]).count("1")
    assert figures["cells_lost"] == bin(0x1234 ^ CHECKER[2]).count("1")


def test_no_access_without_ready():
    cycles = [(1, 0, 0, 0, 0), (1, 0, 1, 1, 0), (1, 0, 0, 2, 0), (1, 1, 0, 3, 0), (1, 0, 1, 4, 0)]
    # edge 0 follows reset, edge 2 follows a line with sleep_req
    assert accesses(cycles) == [None, "read", None, "write", "read"]


def test_lost_cell(tmp_path):
    cycles = sequence(tmp_path, WAKE)
    waves, cells = synthesize(cycles)
    cells["r7c3"][-5:] = 1.0 - cells["r7c3"][-5:]
    assert check(cycles, waves, cells)["cells_lost"] == 1


def test_unchanged_q_fails(tmp_path):
    cycles = sequence(tmp_path, WAKE)
    with pytest.raises(DataError):
        check(cycles, *synthesize(cycles, read_data={2: 0x5555}))


def test_missing_column_fails(tmp_path):
    cycles = sequence(tmp_path, WAKE)
    waves, cells = synthesize(cycles)
    del waves["q7"]
    with pytest.raises(DataError):
        check(cycles, waves, cells)


def test_no_request_before_the_read_fails(tmp_path):
    cycles = sequence(tmp_path, "0 0 0 0 0\n1 0 0 0 0\n1 0 0 1 0\n")
    with pytest.raises(DataError):
        check(cycles, *synthesize(cycles))


def test_request_delay_is_the_players():
    text = (ROOT / "benches" / "player.sv").read_text()
    match = re.search(r"OUTPUT_PS\s*=\s*(\d+)", text)
    assert match and int(match.group(1)) * 1e-12 == pytest.approx(REQUEST_DELAY)
    for deck in (ROOT / "benches").glob("*.sp"):
        assert "OUTPUT_PS" not in deck.read_text()


def test_command_line_fails_without_data(tmp_path):
    path = tmp_path / "wake.seq"
    path.write_text(WAKE)
    result = subprocess.run([sys.executable, str(SCRIPTS / "wake_check.py"), str(path)],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_command_line_fails_on_a_transient_operating_point(tmp_path):
    path = tmp_path / "wake.seq"
    path.write_text(WAKE)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    result = subprocess.run([sys.executable, str(SCRIPTS / "wake_check.py"), str(path)],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "transient one" in result.stderr
