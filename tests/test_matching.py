# ------------------------------------------------------------------------------
# test_matching.py  Diffusion and well distances from small GDS
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import matching  # noqa: E402


def finger(cell, group, x0, y0, x1, y1):
    poly = gdstk.rectangle((x0, y0), (x1, y1), layer=66, datatype=20)
    if group:
        poly.set_gds_property(matching.MATCH_ATTR, group)
    cell.add(poly)


def diffusion(cell, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=65, datatype=20))


def well(cell, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=64, datatype=20))


def island(cell, group, x, left, right, length=0.5, width=2.0, y=0.0):
    """Diffusion with one vertical finger, left and right of it as given."""
    diffusion(cell, x, y, x + left + length + right, y + width)
    finger(cell, group, x + left, y - 0.3, x + left + length, y + width + 0.3)


def write(tmp_path, cell, name="cell.gds"):
    library = gdstk.Library()
    library.add(cell)
    path = str(tmp_path / name)
    library.write_gds(path)
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_vertical_finger_distances(tmp_path):
    cell = gdstk.Cell("one")
    island(cell, "pair", 0.0, 1.0, 1.5)
    well(cell, 6.0, 0.0, 10.0, 5.0)
    found = matching.fingers(matching.load(write(tmp_path, cell)))
    assert len(found) == 1
    group, x, y, sa, sb, well_um = found[0]
    assert group == "pair"
    assert (x, y) == pytest.approx((1.25, 1.0))
    assert (sa, sb) == pytest.approx((1.0, 1.5))
    assert well_um == pytest.approx(4.5)


def test_horizontal_finger_distances(tmp_path):
    cell = gdstk.Cell("one")
    diffusion(cell, 0.0, 0.0, 2.0, 4.0)
    finger(cell, "pair", -0.3, 0.8, 2.3, 1.3)
    well(cell, -5.0, -5.0, 7.0, 9.0)
    _, _, _, sa, sb, well_um = matching.fingers(matching.load(write(tmp_path, cell)))[0]
    assert (sa, sb) == pytest.approx((0.8, 2.7))
    assert well_um == pytest.approx(5.0)


def test_inside_well_measures_to_nearest_edge(tmp_path):
    cell = gdstk.Cell("one")
    island(cell, "pair", 0.0, 0.5, 0.5)
    well(cell, -0.7, -1.5, 20.0, 20.0)
    _, _, _, _, _, well_um = matching.fingers(matching.load(write(tmp_path, cell)))[0]
    assert well_um == pytest.approx(1.2)


def test_odd_length_group_name(tmp_path):
    cell = gdstk.Cell("one")
    island(cell, "odd", 0.0, 0.5, 0.5)
    lines, failures = matching.check(matching.load(write(tmp_path, cell)), {"odd": 1})
    assert failures == []


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def mirrored_pair(first, second):
    """Two islands whose fingers have the given (left, right) distances."""
    cell = gdstk.Cell("pairs")
    island(cell, "pair", 0.0, *first)
    island(cell, "pair", 10.0, *second)
    return cell


def test_mirror_image_islands_pass(tmp_path):
    cell = mirrored_pair((0.56, 1.62), (1.62, 0.56))
    _, failures = matching.check(matching.load(write(tmp_path, cell)), {"pair": 2})
    assert failures == []


@pytest.mark.parametrize("first, second", [((0.56, 1.62), (0.8, 1.62)),
                                           ((0.8, 1.62), (0.56, 1.62)),
                                           ((0.56, 1.62), (0.56, 2.0)),
                                           ((0.56, 2.0), (0.56, 1.62))])
def test_unequal_diffusion_ends_fail(tmp_path, first, second):
    cell = mirrored_pair(first, second)
    _, failures = matching.check(matching.load(write(tmp_path, cell)), {"pair": 2})
    assert failures == ["pairs: pair sa/sb differ"]


@pytest.mark.parametrize("wells", [(2.5, 1.0), (1.0, 2.5)])
def test_unequal_near_well_fails_in_both_orders(tmp_path, wells):
    cell = gdstk.Cell("pairs")
    island(cell, "pair", 0.0, 0.56, 0.56, y=0.0)
    island(cell, "pair", 30.0, 0.56, 0.56, y=0.0)
    # a well below each island, at its own distance
    well(cell, -1.0, -10.0, 3.0, -wells[0])
    well(cell, 29.0, -10.0, 33.0, -wells[1])
    lines, failures = matching.check(matching.load(write(tmp_path, cell)), {"pair": 2})
    assert failures == ["pairs: pair well distance differs"]


def test_unequal_wells_beyond_range_pass(tmp_path):
    cell = gdstk.Cell("pairs")
    island(cell, "pair", 0.0, 0.56, 0.56)
    island(cell, "pair", 30.0, 0.56, 0.56)
    well(cell, -1.0, -10.0, 3.0, -matching.WELL_RANGE)
    well(cell, 29.0, -10.0, 33.0, -2 * matching.WELL_RANGE)
    _, failures = matching.check(matching.load(write(tmp_path, cell)), {"pair": 2})
    assert failures == []


def test_missing_group_and_wrong_count_fail(tmp_path):
    cell = mirrored_pair((0.56, 1.62), (1.62, 0.56))
    _, failures = matching.check(matching.load(write(tmp_path, cell)), {"pair": 3, "tails": 2})
    assert "pairs: group pair has 2 fingers, not 3" in failures
    assert "pairs: group tails has no finger" in failures


def test_untagged_fingers_are_left_out(tmp_path):
    cell = mirrored_pair((0.56, 1.62), (1.62, 0.56))
    island(cell, None, 20.0, 3.0, 0.56)
    _, failures = matching.check(matching.load(write(tmp_path, cell)), {"pair": 2})
    assert failures == []


def test_unknown_group_fails(tmp_path):
    cell = mirrored_pair((0.56, 1.62), (1.62, 0.56))
    island(cell, "stray", 20.0, 0.56, 0.56)
    _, failures = matching.check(matching.load(write(tmp_path, cell)), {"pair": 2})
    assert failures == ["pairs: unknown group stray"]


def test_finger_off_diffusion_fails(tmp_path):
    cell = gdstk.Cell("one")
    finger(cell, "pair", 0.0, 0.0, 0.5, 2.0)
    with pytest.raises(matching.LayoutError, match="crosses 0 diffusions"):
        matching.fingers(matching.load(write(tmp_path, cell)))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a library")
    assert matching.main([str(path)]) == 1
    assert "matching: FAIL" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert matching.main([str(tmp_path / "absent.gds")]) == 1
    assert "matching: FAIL" in capsys.readouterr().out


def test_unknown_cell_fails(tmp_path, capsys):
    cell = mirrored_pair((0.56, 1.62), (1.62, 0.56))
    assert matching.main([write(tmp_path, cell)]) == 1
    assert "no matched groups known for cell pairs" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Drawn blocks and planted faults
# ------------------------------------------------------------------------------

def draw(tmp_path, patch=None):
    copy = tmp_path / "copy"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "layout", "draw.py"), copy / "layout")
    if patch:
        with open(os.path.join(ROOT, "tests", "faults", patch)) as source:
            subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=source, check=True)
    subprocess.run([sys.executable, "layout/draw.py", "--out", "out"], cwd=copy, check=True,
                   stdout=subprocess.DEVNULL)
    return [str(copy / "out" / name) for name in ("tp_mirror.gds", "tp_boost.gds")]


def test_drawn_blocks_pass(tmp_path, capsys):
    assert matching.main(draw(tmp_path)) == 0
    assert "matching: PASS" in capsys.readouterr().out


def test_boost_pairs_in_one_diffusion_fail(tmp_path, capsys):
    assert matching.main(draw(tmp_path, "boost_pairs_abba.patch")) == 1
    out = capsys.readouterr().out
    assert "FAIL tp_boost: top_sources sa/sb differ" in out
    assert "FAIL tp_boost: folding_sinks sa/sb differ" in out
    assert "tp_mirror" not in "".join(line for line in out.splitlines() if line.startswith("FAIL"))


def test_mirror_units_in_one_diffusion_fail(tmp_path, capsys):
    assert matching.main(draw(tmp_path, "mirror_units_one_diffusion.patch")) == 1
    failures = [line for line in capsys.readouterr().out.splitlines() if line.startswith("FAIL")]
    assert failures == ["FAIL tp_mirror: mirror_units sa/sb differ"]
