import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True)
    counts = {name: int(count) for name, count in
              re.findall(r"^(\S+) violations = (\d+)$", result.stdout, re.M)}
    return result.returncode, counts


def check(tmp_path, shapes):
    """Runs the script on a GDS holding shapes, a list of ((layer, datatype), (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return run(path)


def tie(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)),
            (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def pair(layer, width, gap, run, length=None):
    """Two parallel lines of one width, gap apart, overlapping along run."""
    length = length or run + 2
    return [(METALS[layer], (0, 0, length, width)),
            (METALS[layer], (length - run, width + gap, 2 * length - run, 2 * width + gap))]


def only(counts, rule, expected):
    assert counts[rule] == expected
    assert sum(counts.values()) == expected, counts


# LU.b

@pytest.mark.parametrize("far_edge, expected", [(19, 0), (21, 1)])
def test_tie_distance_to_far_edge_of_n_area(tmp_path, far_edge, expected):
    near_edge = far_edge - 10
    shapes = [(ACTIV, (0, 0, 10, 1))] + tie(-near_edge - 1, 0)
    code, counts = check(tmp_path, shapes)
    only(counts, "LU.b", expected)
    assert code == expected


@pytest.mark.parametrize("dy, expected", [(15.9, 0), (16.1, 1)])
def test_tie_distance_is_euclidean_at_far_corner(tmp_path, dy, expected):
    # far corner 12 um across and dy up from the tie's corner at (1, 1)
    shapes = [(ACTIV, (5, 5, 13, 1 + dy))] + tie(0, 0)
    only(check(tmp_path, shapes)[1], "LU.b", expected)


@pytest.mark.parametrize("well, expected", [(True, 0), (False, 1)])
def test_n_area_inside_nwell_is_not_counted(tmp_path, well, expected):
    shapes = [(ACTIV, (0, 0, 4, 2))] + tie(40, 0)
    if well:
        shapes.append((NWELL, (-1, -1, 5, 3)))
    only(check(tmp_path, shapes)[1], "LU.b", expected)


def test_tie_needs_a_contact(tmp_path):
    shapes = [(ACTIV, (0, 0, 4, 2))] + [shape for shape in tie(6, 0) if shape[0] != CONT]
    only(check(tmp_path, shapes)[1], "LU.b", 1)


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = [(ACTIV, (0, 0, 4, 2)), (NWELL, (5, -1, 8, 2))] + tie(6, 0)
    only(check(tmp_path, shapes)[1], "LU.b", 1)


# wide-metal spacing

@pytest.mark.parametrize("layer, space", [("Metal1", 0.22), ("Metal2", 0.24), ("Metal3", 0.24),
                                          ("Metal4", 0.24), ("Metal5", 0.24)])
@pytest.mark.parametrize("under, expected", [(0.001, 1), (0, 0)])
def test_wide_line_space(tmp_path, layer, space, under, expected):
    code, counts = check(tmp_path, pair(layer, 0.5, round(space - under, 3), 5))
    only(counts, f"wide_metal.{layer}", expected)
    assert code == expected


@pytest.mark.parametrize("layer, width, space, expected", [
    ("Metal1", 0.3, 0.18, 0), ("Metal1", 0.31, 0.18, 1),
    ("Metal2", 0.39, 0.21, 0), ("Metal2", 0.4, 0.21, 1)])
def test_narrow_line_at_narrow_space(tmp_path, layer, width, space, expected):
    only(check(tmp_path, pair(layer, width, space, 5))[1], f"wide_metal.{layer}", expected)


@pytest.mark.parametrize("layer, space", [("Metal1", 0.2), ("Metal4", 0.22)])
@pytest.mark.parametrize("run, expected", [(0.5, 0), (1.0, 0), (1.01, 1)])
def test_short_run_is_not_flagged(tmp_path, layer, space, run, expected):
    only(check(tmp_path, pair(layer, 0.5, space, run))[1], f"wide_metal.{layer}", expected)


def test_wide_line_beside_a_narrow_one(tmp_path):
    shapes = [(METALS["Metal3"], (0, 0, 5, 0.5)), (METALS["Metal3"], (0, 0.73, 5, 0.93))]
    only(check(tmp_path, shapes)[1], "wide_metal.Metal3", 1)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, gap, run, expected", [
    (10.5, 0.59, 12, 1), (10.5, 0.6, 12, 0), (10.0, 0.59, 12, 0), (10.5, 0.59, 10, 0)])
def test_ten_micron_line_space(tmp_path, layer, width, gap, run, expected):
    only(check(tmp_path, pair(layer, width, gap, run))[1], f"wide_metal_10um.{layer}", expected)


def test_narrow_line_between_ten_micron_plates(tmp_path):
    # a 0.16 um line at 0.18 um from each plate, two gaps and not one through the line
    shapes = [(METALS["Metal1"], (0, 0, 10.5, 12)), (METALS["Metal1"], (10.68, 0, 10.84, 12)),
              (METALS["Metal1"], (11.02, 0, 21.52, 12))]
    counts = check(tmp_path, shapes)[1]
    assert counts["wide_metal.Metal1"] == 2
    assert counts["wide_metal_10um.Metal1"] == 2


@pytest.mark.parametrize("width, gap, run, expected", [
    (5.5, 4.99, 52, 1), (5.5, 5.0, 52, 0), (5.0, 4.99, 52, 0), (5.5, 4.99, 50, 0)])
def test_topmetal2_line_space(tmp_path, width, gap, run, expected):
    only(check(tmp_path, pair("TopMetal2", width, gap, run))[1], "wide_metal.TopMetal2", expected)


def test_places_are_printed_in_um(tmp_path):
    check(tmp_path, pair("Metal2", 0.5, 0.2, 5))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "case.gds")],
                            capture_output=True, text=True)
    assert "  at (2.000, 0.500) to (7.000, 0.700) um" in result.stdout


# a check that cannot run fails

def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.gds") == (2, {})


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a layout " * 20)
    assert run(path) == (2, {})


def test_empty_layout_fails(tmp_path):
    assert check(tmp_path, []) == (2, {})


def test_missing_top_cell_fails(tmp_path):
    check(tmp_path, pair("Metal1", 0.5, 0.3, 5))
    assert run(tmp_path / "case.gds", "--top", "column") == (2, {})
    code, counts = run(tmp_path / "case.gds", "--top", "top")
    assert code == 0 and counts["wide_metal.Metal1"] == 0
