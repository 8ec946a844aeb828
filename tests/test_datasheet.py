import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

RUN_LOG = """\
Circuit: * run at ss, 1.08 V, 85 C
t_clk               =  5.0035e-08 at=  5.0035e-08
Total elapsed time (seconds) = 159.9
split_at_sae_mv = 229.0
sae_to_q_ns = 1.281
split_at_sae_mv = 231.5
Note: Simulation executed from .control section
"""


def make_run(root, folder, bench, name, text, post=""):
    run = root / folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    if post:
        (run / "post.log").write_text(post)
    return run


def test_figures_take_the_last_line_of_a_name():
    figures = datasheet.parse_figures(RUN_LOG)
    assert figures["t_clk"] == 5.0035e-08
    assert figures["split_at_sae_mv"] == 231.5
    assert "Total" not in figures


def test_a_word_in_place_of_a_number_is_no_figure():
    assert datasheet.parse_figures("sa_offset_mv = unresolved\n")["sa_offset_mv"] is None


def test_each_run_keeps_its_own_corner_and_supply(tmp_path):
    make_run(tmp_path, "access-ss", "access", "ss_temp_-40.0_vdd_1.08", RUN_LOG, "read_access_ns = 3.211\n")
    make_run(tmp_path, "access-ss", "access", "ss_temp_85.0_vdd_1.08", RUN_LOG, "read_access_ns = 3.259\n")
    make_run(tmp_path, "access-ss-supply", "access", "ss_temp_85.0_vdd_1.2", RUN_LOG, "read_access_ns = 2.6\n")
    runs = datasheet.load_runs(tmp_path)
    assert datasheet.find(runs, "access", "ss", "read_access_ns", vdd=1.08, temp=85) == 3.259
    assert datasheet.find(runs, "access", "ss", "read_access_ns", vdd=1.08, temp=-40) == 3.211
    assert datasheet.find(runs, "access", "ss", "read_access_ns", vdd=1.2, temp=85) == 2.6
    assert datasheet.find(runs, "access", "tt", "read_access_ns", vdd=1.08, temp=85) is None
    found = datasheet.run_folder(runs, "access", "ss", vdd=1.08, temp=85)
    assert found.name == "ss_temp_85.0_vdd_1.08"
    assert datasheet.run_folder(runs, "access", "ss", vdd=0.9, temp=85) is None


def test_a_garbled_run_folder_fails(tmp_path):
    make_run(tmp_path, "write-ss", "write", "ss_temp_cold_vdd_0.9", RUN_LOG)
    with pytest.raises(datasheet.DataError):
        datasheet.load_runs(tmp_path)


def test_no_logs_fails(tmp_path):
    with pytest.raises(datasheet.DataError):
        datasheet.load_runs(tmp_path)


def test_a_file_that_is_no_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,figure\nx,1\n")
    with pytest.raises(datasheet.DataError):
        datasheet.load_values(path)


def test_a_run_with_an_error_counts_as_failed(tmp_path):
    make_run(tmp_path, "write-ss", "write", "ss_temp_-40.0_vdd_1.2",
             "Error: Transient op failed, timestep too small\nwrite_time_ps = 0\n")
    runs = datasheet.load_runs(tmp_path)
    assert datasheet.find(runs, "write", "ss", "write_time_ps", vdd=1.2, temp=-40) == datasheet.FAILED
    assert datasheet.cell(datasheet.FAILED, 1) == "failed"
    assert datasheet.cell(None, 1) == "not run"


def test_runs_that_differ_in_an_unnamed_parameter_give_their_worst(tmp_path):
    for word, value in (("0", "497.4"), ("1", "507.9")):
        make_run(tmp_path, "sleep-ff", "sleep_settled", f"ff_qhigh_{word}_temp_85.0_vdd_1.32",
                 f"sleep_leakage_na = {value}\n{datasheet.FINISHED}\n")
    make_run(tmp_path, "sleep-tt", "sleep_settled", "tt_qhigh_1_temp_85.0_vdd_1.32",
             f"sleep_leakage_na = 90.5\n{datasheet.FINISHED}\n")
    make_run(tmp_path, "sleep-tt", "sleep_settled", "tt_qhigh_0_temp_85.0_vdd_1.32",
             f"sleep_leakage_na = 91.0\n{datasheet.FINISHED}\n")
    runs = datasheet.load_runs(tmp_path)
    assert datasheet.find(runs, "sleep_settled", "ff", "sleep_leakage_na", vdd=1.32, temp=85) == 507.9
    assert datasheet.find(runs, "sleep_settled", "tt", "sleep_leakage_na", vdd=1.32, temp=85) == 91.0
    assert datasheet.find(runs, "sleep_settled", "ff", "sleep_leakage_na", vdd=1.0, temp=85) is None


def test_a_run_stopped_at_its_time_limit_counts_as_failed(tmp_path):
    make_run(tmp_path, "supply-tt", "supply", "tt_temp_-40.0_vdd_0.9",
             "Note: Starting source stepping\nsupply_current_ua = 98.1\n")
    runs = datasheet.load_runs(tmp_path)
    assert datasheet.find(runs, "supply", "tt", "supply_current_ua", vdd=0.9, temp=-40) == datasheet.FAILED


def test_values_files_of_several_runs_add_up(tmp_path):
    wake = tmp_path / "wake.csv"
    wake.write_text("row,where,value,unit,netlist\nwake_first_read,ss vdd=0.9,45.516,ns,schematic\n")
    snm = tmp_path / "snm.csv"
    snm.write_text('row,where,value,unit,netlist\nread_snm,"ff temp=85.0 vdd=0.9, 3sigma of 30 samples",86.8,mV,schematic\n')
    values = datasheet.load_all_values([wake, snm])
    assert datasheet.value_of(values, "wake_first_read", "ss vdd=0.9") == 45.516
    assert datasheet.value_of(values, "read_snm", "ff temp=85") == 86.8


def test_an_empty_values_file_among_several_fails(tmp_path):
    wake = tmp_path / "wake.csv"
    wake.write_text("row,where,value,unit,netlist\nwake_first_read,ss vdd=0.9,45.516,ns,schematic\n")
    sense = tmp_path / "sense.csv"
    sense.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DataError):
        datasheet.load_all_values([wake, sense])
