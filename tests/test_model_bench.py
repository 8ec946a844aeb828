import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

HEADER = """* tt vdd=0.9
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
"""


def ramp(time, start, width, low, high):
    return np.clip(low + (high - low) * (time - start) / width, min(low, high), max(low, high))


def test_crossing_in_both_directions():
    time = np.linspace(0, 1e-9, 101)
    rising = ramp(time, 0.2e-9, 0.4e-9, 0.0, 1.0)
    assert bench.crossing(time, rising, 0.25, 0.0) == pytest.approx(0.3e-9)
    assert bench.crossing(time, 1 - rising, 0.25, 0.0, rising=False) == pytest.approx(0.5e-9)
    with pytest.raises(bench.BenchError):
        bench.crossing(time, rising, 0.25, 0.0, rising=False)


def test_edge_times_from_start_to_extreme():
    time = np.linspace(0, 2e-9, 2001)
    signal = ramp(time, 1e-9, 0.5e-9, 0.2, 1.0)
    times, swing = bench.edge_times(time, signal, 0.5e-9, 2e-9, 1e-9)
    assert swing == pytest.approx(0.8)
    assert times[4] == pytest.approx(0.25e-9, abs=2e-12)
    assert times[0] == pytest.approx(0.05e-9, abs=2e-12)
    times, swing = bench.edge_times(time, 1.2 - signal, 0.5e-9, 2e-9, 0.0, falling=True)
    assert swing == pytest.approx(0.8)
    assert times[4] == pytest.approx(1.25e-9, abs=2e-12)


def test_write_waves_times_the_cell_from_the_wordline():
    time = np.linspace(0, 4e-9, 4001)
    vdd = 0.9
    waves = {
        "time": time,
        "wl5": ramp(time, 2.0e-9, 0.2e-9, 0.0, vdd),
        "wen": ramp(time, 1.8e-9, 0.2e-9, 0.0, 0.85),
        "vddp": np.full_like(time, 0.8),
        "xref.vddc": ramp(time, 2.1e-9, 0.2e-9, vdd, 0.65),
        "xcol.xcell5_q": ramp(time, 2.2e-9, 0.2e-9, 0.0, vdd),
        "xcol.xcell5_qb": ramp(time, 2.1e-9, 0.2e-9, vdd, 0.0),
    }
    figures = bench.write_waves(waves, 1e-9, vdd, "_")
    # WL at 50% at 2.1 ns; q and qb cross where 0.9 (t - 2.2) / 0.2 = 0.9 - 0.9 (t - 2.1) / 0.2
    assert figures["write_time_s"] == pytest.approx(2.25e-9 - 2.1e-9, abs=2e-12)
    assert figures["clock_to_wordline_s"] == pytest.approx(1.1e-9, abs=2e-12)
    assert figures["column_supply_step_v"] == pytest.approx(0.25)
    assert figures["column_supply_edge_s"][4] == pytest.approx(0.1e-9, abs=2e-12)
    assert figures["enable_edge_s"][4] == pytest.approx(-0.2e-9, abs=2e-12)
    assert figures["vddp_write_v"] == pytest.approx(0.8)


def test_a_cell_that_never_flips_has_no_write_time():
    time = np.linspace(0, 4e-9, 401)
    waves = {"time": time, "wl5": ramp(time, 2e-9, 0.2e-9, 0, 0.9), "wen": ramp(time, 1.8e-9, 0.2e-9, 0, 0.9),
             "vddp": np.full_like(time, 0.9), "xref.vddc": ramp(time, 2e-9, 0.2e-9, 0.9, 0.7),
             "xcol.xcell5.q": np.zeros_like(time), "xcol.xcell5.qb": np.full_like(time, 0.9)}
    with pytest.raises(bench.BenchError):
        bench.write_waves(waves, 1e-9, 0.9, ".")


def test_mismatch_header_swaps_only_the_low_voltage_corner():
    text = bench.mismatch_header(HEADER)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(HEADER.replace("cornerMOSlv", "cornerMOSxx"))


def test_node_names_of_extracted_and_schematic_columns():
    assert bench.node_separator("X3 xcell5_q WL5 bl VSS sg13_lv_nmos") == "_"
    assert bench.node_separator("xcell5 BL BLB WL5 VDDC VDD VSS bitcell") == "."


def test_nested_sweep_is_read_and_checked(tmp_path):
    vdd = 0.9
    sweep = np.linspace(0, vdd, bench.POINTS)
    rows = np.column_stack([np.tile(sweep, 2), np.arange(2 * bench.POINTS)])
    path = tmp_path / "table.dat"
    np.savetxt(path, rows, header="v-sweep i(v)", comments="")
    table = bench.read_sweep(path, 2, vdd)
    assert table.shape == (2, bench.POINTS)
    assert table[1, 0] == bench.POINTS
    with pytest.raises(bench.BenchError):
        bench.read_sweep(path, 3, vdd)
    with pytest.raises(bench.BenchError):
        bench.read_sweep(path, 2, 1.2)
    with pytest.raises(bench.BenchError):
        bench.read_sweep(tmp_path / "none.dat", 2, vdd)


def test_echoed_figures_must_all_be_there():
    output = "rusage\nsplit_time_ps = 290.3\nsense_delay_ps = nan\n"
    assert bench.echoed(output, ["split_time_ps"], "read") == {"split_time_ps": 290.3}
    with pytest.raises(bench.BenchError):
        bench.echoed(output, ["missing_ps"], "read")
    with pytest.raises(bench.BenchError):
        bench.echoed(output, ["sense_delay_ps"], "read")


def test_offset_bound_comes_from_the_configuration():
    assert bench.offset_sigma_bound() == pytest.approx(0.015)


def test_inline_deck_reads_includes_and_drops_the_netlists_cells(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "column.sp").write_text(
        "* one column\n.subckt column A B\n+ C\nx1 A B inv\n.ENDS column\n.subckt array A\nx2 A A C column\n.ends\n")
    (tmp_path / "macro.inc").write_text("* macro\n.include $ROOT/spice/column.sp\nxdut a array\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/macro.inc\n.model m d_cosim sim_args=[\"$ROOT/build/p.vvp\"]\n.end\n")
    text = bench.inline_deck(deck, {"column"}, root=tmp_path)
    assert ".subckt column" not in text and "x1 A B inv" not in text and "+ C" not in text
    assert ".subckt array A" in text and "x2 A A C column" in text and "xdut a array" in text
    assert f"{tmp_path}/build/p.vvp" in text and "$ROOT" not in text
    assert bench.defined_subcircuits(".SUBCKT Column A\n.ends\n.subckt bitcell BL\n") == {"column", "bitcell"}


def test_inline_deck_fails_on_a_missing_include_or_an_open_subcircuit(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/none.inc\n")
    with pytest.raises(bench.BenchError, match="none.inc is missing"):
        bench.inline_deck(deck, set(), root=tmp_path)
    deck.write_text("* title\n.subckt column A\nx1 A inv\n")
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.inline_deck(deck, {"column"}, root=tmp_path)


def test_flip_time_follows_the_first_wordline_rise():
    time = np.linspace(0, 6e-9, 6001)
    vdd = 0.9
    # written at 1 ns (WL at 50% at 1.1 ns), read back at 4 ns; q and qb cross at 1.35 ns
    wordline = ramp(time, 1.0e-9, 0.2e-9, 0.0, vdd) - ramp(time, 2.0e-9, 0.2e-9, 0.0, vdd) \
        + ramp(time, 4.0e-9, 0.2e-9, 0.0, vdd)
    waves = {"time": time, "wl": wordline,
             "q": ramp(time, 1.2e-9, 0.3e-9, 0.0, vdd), "qb": ramp(time, 1.2e-9, 0.3e-9, vdd, 0.0)}
    assert bench.flip_time(waves, vdd) == pytest.approx(0.25e-9, abs=2e-12)
    waves["q"], waves["qb"] = waves["qb"], waves["q"]
    with pytest.raises(bench.BenchError):
        bench.flip_time(waves, vdd)


def test_column_loads_must_be_those_of_the_run(tmp_path):
    sys.path.insert(0, str(Path(__file__).parent))
    from test_column_loads import flat_column
    committed = tmp_path / "column_loads.inc"
    committed.write_text(bench.include_text(flat_column()))
    bench.check_column_loads(flat_column(), committed)
    with pytest.raises(bench.BenchError, match="make column-loads"):
        bench.check_column_loads(flat_column("C9 WL5 VSS 1f"), committed)
    with pytest.raises(bench.BenchError, match="make column-loads"):
        bench.check_column_loads(flat_column(), tmp_path / "none.inc")
    with pytest.raises(bench.BenchError, match="column loads"):
        bench.check_column_loads("* no column\n", committed)
