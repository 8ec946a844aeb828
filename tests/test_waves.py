import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from waves import DataError, read_sequence, read_wrdata, rising_edges  # noqa: E402


def test_names_lose_their_v(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(CLK) q0\n 0 0 1\n 1e-9 1.2 0\n")
    waves = read_wrdata(path)
    assert set(waves) == {"time", "clk", "q0"}
    assert waves["clk"][1] == pytest.approx(1.2)


@pytest.mark.parametrize("text", [
    "",
    " time clk\n",
    " time clk\n 0 0\n 1e-9\n",
    " time clk\n 0 0\n 1e-9 abc\n",
    " time clk\n 0 0\n 1e-9 nan\n",
    " clk time\n 0 0\n 1e-9 1\n",
    " time clk\n 1e-9 0\n 0 1\n",
])
def test_garbled_data_fails(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(DataError):
        read_wrdata(path)


def test_missing_data_fails(tmp_path):
    with pytest.raises(DataError):
        read_wrdata(tmp_path / "absent.dat")


def test_rising_edges_interpolate():
    time = np.linspace(0, 10e-9, 1001)
    clk = np.where((time % 4e-9) >= 2e-9, 1.2, 0.0)
    edges = rising_edges(time, clk)
    assert edges == pytest.approx([2e-9 - 5e-12, 6e-9 - 5e-12], abs=1e-12)


def test_sequence_reader(tmp_path):
    path = tmp_path / "s.seq"
    path.write_text("# comment\n1 1 0 f aaaa\n\n1 0 0 3 0\n")
    assert read_sequence(path) == [(1, 1, 0, 15, 0xAAAA), (1, 0, 0, 3, 0)]


@pytest.mark.parametrize("text", ["# only a comment\n", "1 1 0 3\n", "1 1 0 g 0\n", "1 1 0 10 0\n", "2 0 0 0 0\n"])
def test_bad_sequence_fails(tmp_path, text):
    path = tmp_path / "s.seq"
    path.write_text(text)
    with pytest.raises(DataError):
        read_sequence(path)
