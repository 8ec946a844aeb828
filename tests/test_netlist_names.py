import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def case_clashes(text):
    """Node names of a subcircuit that differ only in case, which ngspice reads as one node."""
    text = re.sub(r"\n\+", " ", text)
    clashes = []
    subcircuit, nodes = None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit, nodes = words[1], {}
            pins = words[2:]
        elif keyword == ".ends":
            clashes += [(subcircuit, sorted(names)) for names in nodes.values() if len(names) > 1]
            subcircuit = None
            continue
        elif subcircuit and keyword[0] in "xmcrvdl":
            # an instance's last word is its subcircuit or model
            pins = words[1:-1] if keyword[0] == "x" else words[1:3]
        else:
            continue
        for pin in pins:
            if "=" in pin:
                break
            nodes.setdefault(pin.lower(), set()).add(pin)
    return clashes


def test_a_clash_is_found():
    text = ".subckt top RSEL OUT\nxl RSEL rsels VDD level_in\nxk rsels rsel VDD latch\nxr rsel OUT VDD rep\n.ends\n"
    assert case_clashes(text) == [("top", ["RSEL", "rsel"])]


def test_names_that_differ_by_more_than_case_pass():
    text = ".subckt top RSEL OUT\nxl RSEL rsels VDD level_in\nxk rsels rsell VDD latch\n.ends\n"
    assert case_clashes(text) == []


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.sp")), ids=lambda path: path.name)
def test_no_node_names_differ_only_in_case(path):
    assert case_clashes(path.read_text()) == []
