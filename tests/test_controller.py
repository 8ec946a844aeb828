import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, controller):
    image = tmp_path / "controller_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                    str(ROOT / "tests" / "cases" / "controller_tb.sv"), str(controller)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    errors = re.search(r"^errors = (\d+)$", result.stdout, re.M)
    assert errors, result.stdout
    return int(errors.group(1)), result.stdout


def test_sleep_and_wake_rules(tmp_path):
    errors, log = run_bench(tmp_path, ROOT / "rtl" / "controller.sv")
    assert errors == 0, log
    # sleep_req just after a rising edge: SLEEPB at the falling edge, WLEN two edges later
    assert "case late_phase: request to SLEEPB 4900 ps, SLEEPB to WLEN 15000 ps" in log
    # sleep_req in the low phase: SLEEPB at once
    assert "case early_phase: request to SLEEPB 0 ps, SLEEPB to WLEN 14900 ps" in log
    assert "case write_then_sleep: WLEN rise to SLEEPB fall 10000 ps" in log


def test_bench_catches_a_wake_at_the_falling_edge_only(tmp_path):
    # SLEEPB from the flop alone would wake the macro one edge late in the low phase case
    source = (ROOT / "rtl" / "controller.sv").read_text()
    broken = source.replace("assign SLEEPB = awake || wake_latch;", "assign SLEEPB = awake;")
    assert broken != source
    (tmp_path / "controller.sv").write_text(broken)
    errors, _ = run_bench(tmp_path, tmp_path / "controller.sv")
    assert errors > 0
