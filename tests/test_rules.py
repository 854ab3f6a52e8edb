import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)


def write_gds(path, shapes, top="bandgap_core", child_shapes=(), child_places=()):
    """shapes: (layer, (x1, y1, x2, y2)) in um; the child cell is placed at each of child_places."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("unit")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for x, y in child_places:
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    layout.write(str(path))
    return path


def run(path, *extra):
    result = subprocess.run([sys.executable, SCRIPT, str(path), *extra],
                            capture_output=True, text=True, timeout=300)
    return result


FIGURES = ["lu_b", "m1_e", "m1_f", "mn_e", "mn_f", "tm2_br", "violations"]


def violations(result):
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert list(figures) == FIGURES, result.stdout
    assert len(result.stdout.splitlines()) == len(FIGURES), result.stdout
    lines = [line for line in result.stderr.splitlines() if " at (" in line]
    assert len(lines) == int(figures["violations"])
    assert sum(int(figures[name]) for name in FIGURES[:-1]) == len(lines)
    return lines


def check(tmp_path, shapes, **kwargs):
    return violations(run(write_gds(tmp_path / "cell.gds", shapes, **kwargs)))


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


# LU.b

NPLUS_BAR = [(ACTIV, (0, 0, 10, 2))]


@pytest.mark.parametrize("far_end, expected", [(19, 0), (21, 1)])
def test_tie_reach_from_the_far_end_of_a_bar(tmp_path, far_end, expected):
    # the bar's near end is 11 um closer to the tie and its centre 5 um closer
    found = check(tmp_path, NPLUS_BAR + tie(far_end, 0, far_end + 1, 2))
    assert len(found) == expected
    if expected:
        assert found[0].startswith("lu_b Activ at (0.")


@pytest.mark.parametrize("corner, expected", [(13.5, 0), (14.5, 1)])
def test_tie_reach_is_euclidean(tmp_path, corner, expected):
    # far corner to corner: 19.1 um and 20.5 um, both within 20 um along x and y alone
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie(corner, corner, corner + 2, corner + 2)
    assert len(check(tmp_path, shapes)) == expected


@pytest.mark.parametrize("inner, expected", [(19, 0), (21, 1)])
def test_tie_ring_reaches_its_centre(tmp_path, inner, expected):
    ring = db.DPolygon(db.DBox(-inner - 2, -inner - 2, inner + 2, inner + 2))
    ring.insert_hole(db.DBox(-inner, -inner, inner, inner))
    path = tmp_path / "ring.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bandgap_core")
    for layer in (ACTIV, PSD):
        cell.shapes(layout.layer(*layer)).insert(ring)
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(-0.5, -0.5, 0.5, 0.5))
    layout.write(str(path))
    assert len(violations(run(path))) == expected


def test_tie_mesh_covers_its_holes(tmp_path):
    # a tie mesh of 6 um cells with N+ in every hole, and one N+ bar 25 um beside it
    shapes = []
    for k in range(6):
        shapes += tie(6 * k, 0, 6 * k + 1, 31) + tie(0, 6 * k, 31, 6 * k + 1)
    shapes += [(ACTIV, (6 * i + 2, 6 * j + 2, 6 * i + 5, 6 * j + 3))
               for i in range(5) for j in range(5)]
    assert check(tmp_path, shapes) == []
    found = check(tmp_path, shapes + [(ACTIV, (56, 10, 58, 12))])
    assert len(found) == 1
    assert found[0].startswith("lu_b Activ at (57.000, 11.000) um")


def test_pplus_in_a_well_is_no_tie(tmp_path):
    shapes = NPLUS_BAR + tie(12, 0, 13, 2) + [(NWELL, (11, -1, 14, 3))]
    assert len(check(tmp_path, shapes)) == 1


def test_nplus_in_a_well_and_blocked_activ_are_not_checked(tmp_path):
    shapes = [(ACTIV, (0, 0, 10, 2)), (NWELL, (-1, -1, 11, 3)),
              (ACTIV, (50, 0, 60, 2)), (NSD_BLOCK, (50, 0, 60, 2))]
    assert check(tmp_path, shapes) == []


def test_only_the_uncovered_part_is_reported(tmp_path):
    # the first 19 um of a 30 um bar lie within reach of a tie 1 um away; 11 um remain
    found = check(tmp_path, [(ACTIV, (0, 0, 30, 2))] + tie(-2, 0, -1, 2))
    assert len(found) == 1
    assert found[0].startswith("lu_b Activ at (24.500, 1.000) um: N+ of 11.000 x 2.000 um")


# wide-line spacing

def lines(layer, width_a, width_b, gap, run, x=0):
    return [(layer, (x, 0, x + run, width_a)),
            (layer, (x, width_a + gap, x + run, width_a + gap + width_b))]


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_beside_narrow(tmp_path, gap, expected):
    found = check(tmp_path, lines(METAL1, 0.5, 0.2, gap, 2.0))
    assert len(found) == expected
    if expected:
        assert found[0].startswith("m1_e Metal1 at (1.000, 0.")
        assert f"space {gap:.3f} um" in found[0]


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_beside_wide(tmp_path, gap, expected):
    assert len(check(tmp_path, lines(METAL1, 0.5, 0.5, gap, 2.0))) == expected


def test_metal1_narrow_lines_are_exempt(tmp_path):
    assert check(tmp_path, lines(METAL1, 0.28, 0.28, 0.19, 2.0)) == []


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.2, 1)])
def test_metal1_parallel_run(tmp_path, run, expected):
    assert len(check(tmp_path, lines(METAL1, 0.5, 0.2, 0.2, run))) == expected


def test_metal1_notch_of_one_shape(tmp_path):
    # a U whose wide arm faces its own narrow arm across 0.2 um
    shapes = [(METAL1, (0, 0, 0.5, 3)), (METAL1, (0, 0, 1.0, 0.2)), (METAL1, (0.7, 0, 0.9, 3))]
    assert len(check(tmp_path, shapes)) == 1


@pytest.mark.parametrize("gap, expected", [(0.55, 1), (0.65, 0)])
def test_metal1_plates(tmp_path, gap, expected):
    found = check(tmp_path, lines(METAL1, 11, 11, gap, 11))
    assert len(found) == expected
    assert all(line.startswith("m1_f Metal1") for line in found)


@pytest.mark.parametrize("layer, name", [(METAL2, "Metal2"), (METAL5, "Metal5")])
@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_beside_narrow(tmp_path, layer, name, gap, expected):
    found = check(tmp_path, lines(layer, 0.5, 0.2, gap, 2.0))
    assert len(found) == expected
    assert all(line.startswith(f"mn_e {name}") for line in found)


@pytest.mark.parametrize("width, expected", [(0.38, 0), (0.45, 1)])
def test_upper_metal_width_threshold(tmp_path, width, expected):
    assert len(check(tmp_path, lines(METAL2, width, 0.2, 0.22, 2.0))) == expected


@pytest.mark.parametrize("gap, expected", [(0.55, 1), (0.65, 0)])
def test_upper_metal_plates(tmp_path, gap, expected):
    found = check(tmp_path, lines(METAL3, 11, 11, gap, 11))
    assert len(found) == expected
    assert all(line.startswith("mn_f Metal3") for line in found)


def test_upper_metal_plates_short_run(tmp_path):
    assert check(tmp_path, lines(METAL3, 11, 11, 0.55, 9)) == []


@pytest.mark.parametrize("gap, run, expected", [(4.9, 55, 1), (5.1, 55, 0), (4.9, 45, 0)])
def test_topmetal2(tmp_path, gap, run, expected):
    found = check(tmp_path, lines(TOPMETAL2, 5.5, 3, gap, run))
    assert len(found) == expected
    assert all(line.startswith("tm2_br TopMetal2") for line in found)


def test_topmetal2_narrow_lines_are_exempt(tmp_path):
    assert check(tmp_path, lines(TOPMETAL2, 4.8, 4.8, 4.0, 55)) == []


def test_inductor_turns_are_no_wide_lines(tmp_path):
    shapes = lines(TOPMETAL2, 5.5, 3, 4.9, 55) + [(IND, (-1, -1, 56, 6))]
    assert check(tmp_path, shapes) == []


def test_placed_cells_are_flattened(tmp_path):
    # one wide line a cell, two placements 0.21 um apart
    found = check(tmp_path, [], child_shapes=[(METAL1, (0, 0, 2, 0.5))],
                  child_places=[(0, 0), (0, 0.71)])
    assert len(found) == 1


def test_other_layers_are_ignored(tmp_path):
    assert check(tmp_path, lines((8, 2), 0.5, 0.5, 0.1, 2.0)) == []


# inputs that must fail

def assert_fails(result):
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(run(path))


def test_unknown_kit(tmp_path):
    path = write_gds(tmp_path / "cell.gds", lines(METAL1, 0.5, 0.2, 0.23, 2.0))
    assert_fails(run(path, "--pdk", "nokit"))


def test_truncated_stream(tmp_path):
    path = write_gds(tmp_path / "whole.gds", lines(METAL1, 0.5, 0.2, 0.21, 2.0))
    data = path.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    assert_fails(run(cut))


def test_text_instead_of_a_stream(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("bandgap_core\nActiv 1 0\n")
    assert_fails(run(path))


def test_garbage_after_the_library(tmp_path):
    path = write_gds(tmp_path / "tail.gds", lines(METAL1, 0.5, 0.2, 0.23, 2.0))
    path.write_bytes(path.read_bytes() + b"\x01\x02garbage")
    assert_fails(run(path))


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "other.gds", lines(METAL1, 0.5, 0.2, 0.23, 2.0), top="other")
    assert_fails(run(path))
