import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import split_supplies  # noqa: E402
from sleep_split import split as split_log  # noqa: E402
from waves import DataError  # noqa: E402


def test_supply_pins_move_to_probe_nets():
    text = (".subckt column BL VDD VDDP VSS\n"
            "xcell0 BL BLB WL0 VDDC VDD VSS bitcell\n"
            "xheader ASTON HOLD HOLDB VDDC VDD\n+ VDDP VSS header\n"
            "xwbl BL VSS cparasitic c=9f\n"
            ".ends column\n")
    probes, children = {}, {}
    out = split_supplies.split(text, probes, children).splitlines()
    assert "xcell0 BL BLB WL0 VDDC_cells VDD_cells VSS bitcell" in out
    assert "xheader ASTON HOLD HOLDB VDDC_column_header VDD_column_header VDDP_column_header VSS header" in out
    assert "xwbl BL VSS cparasitic c=9f" in out
    assert "vcells_VDDC VDDC VDDC_cells 0" in out
    assert out.index("vcells_VDDC VDDC VDDC_cells 0") < out.index(".ends column")
    assert ("vcolumn_header_VDDP", "column_header", "VDDP") in probes["column"]


def test_every_block_of_the_macro_is_probed():
    probes, children = {}, {}
    for name in split_supplies.SOURCES:
        split_supplies.split((ROOT / "spice" / name).read_text(), probes, children)
    names = {source for source, _, _ in split_supplies.flat_probes(probes, children, *split_supplies.TOP)}
    for column in range(16):
        assert f"v.xdut.xarray.xcol{column}.vcells_VDDC" in names
        assert f"v.xdut.xarray.xcol{column}.vsense_amp_VDDL" in names
    assert {"v.xdut.vsleep_header_VDD", "v.xdut.vsleep_header_VDDP", "v.xdut.xdec.vwordline_rail_VDD",
            "v.xdut.xarray.vreplica_VDD", "v.xdut.vinput_shifters_VDDL"} <= names
    # every instance on a supply of sram16x16, array, column and decoder is in a block, but wire
    # and decoupling capacitors, which carry no current in a steady state
    for name in split_supplies.SOURCES:
        for line in split_supplies.logical_lines((ROOT / "spice" / name).read_text()):
            words = line.split()
            if words and words[0][0] in "xX" and split_supplies.SUPPLIES & set(words[1:]):
                model = [word for word in words if "=" not in word][-1]
                subckt = name.removesuffix(".sp")
                if model not in ("cparasitic", "cap_cmim"):
                    assert model in probes or split_supplies.block_of(subckt, words[0]), line


LOG = """
pr_cells_vddc_0 = 2.0e-07 from= 2e-9 to= 9.5e-9
pr_cells_vdd_1 = 1.0e-09 from= 2e-9 to= 9.5e-9
pr_column_header_vdd_2 = 2.3e-07
pr_column_header_vddc_3 = -2.0e-07
pr_sleep_header_vdd_4 = 5.0e-08
pr_sleep_header_vddp_5 = -4.0e-08
pr_decoder_vddp_6 = 4.0e-08
pr_sense_amp_vddl_7 = 1.0e-08
supply_vdd = -2.81e-07
supply_vddl = -1.0e-08
"""


def test_blocks_add_up_to_the_supplies():
    figures = split_log(LOG.splitlines())
    assert figures["cells_na"] == pytest.approx(201)
    assert figures["column_header_na"] == pytest.approx(30)
    assert figures["sleep_header_na"] == pytest.approx(10)
    assert figures["decoder_na"] == pytest.approx(40)
    assert figures["vddp_through_header_na"] == pytest.approx(40)
    assert figures["sleep_leakage_na"] == pytest.approx(291)
    assert figures["split_error_na"] == pytest.approx(0, abs=1e-6)


def test_missing_supply_fails():
    with pytest.raises(DataError):
        split_log([line for line in LOG.splitlines() if not line.startswith("supply_vddl")])
    with pytest.raises(DataError):
        split_log(["supply_vdd = -1e-7", "supply_vddl = 0"])
