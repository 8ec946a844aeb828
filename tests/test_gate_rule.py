import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gate_rule"
sys.path.insert(0, str(ROOT / "scripts"))
from gate_rule import NetlistError, flatten, read_subcircuits, violations  # noqa: E402


def found(case):
    return violations(flatten(read_subcircuits([CASES / case]), "top"))


def test_inverter_on_vdd_from_vddp_logic_is_caught():
    assert [(name, gate, rail) for name, gate, rail in found("vdd_inverter.sp")] == [("xpo", "mid", "VDD")]


def test_column_supply_driver_against_a_clamp_is_caught():
    assert [name for name, _, _ in found("clamped_driver.sp")] == ["xcol0.xpg"]


def test_nand_forced_by_an_always_on_input_passes():
    assert found("forced_nand.sp") == []


def test_unknown_model_fails():
    with pytest.raises(NetlistError, match="unknown model"):
        found("unknown_model.sp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        read_subcircuits([tmp_path / "none.spice"])


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        flatten(read_subcircuits([CASES / "vdd_inverter.sp"]), "sram16x16")


def test_built_macro_keeps_the_rule():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "gate_rule.py")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert " 0 violations" in result.stdout
