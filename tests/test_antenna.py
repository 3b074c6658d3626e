# ------------------------------------------------------------------------------
# test_antenna.py  Antenna counts from Magic's feedback
# ------------------------------------------------------------------------------
import os
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import antenna  # noqa: E402
import draw     # noqa: E402

RCFILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")

ANTENNA = 'feedback add "Antenna error at plane metal1\n" pale'
OTHER = 'feedback add "device missing 1 terminal;\n" pale'


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def log(count):
    return f"Running antenna checks.\nfeedback {count}\n{antenna.DONE}\n"


def test_no_feedback_is_zero():
    assert antenna.count_errors(log(0), None) == 0


def test_counts_antenna_errors_only():
    text = "\n".join(["box 0 0 1 1", ANTENNA, "box 0 0 1 1", OTHER, "box 2 2 3 3", ANTENNA])
    assert antenna.count_errors(log(3), text) == 2


def test_other_feedback_alone_is_zero():
    assert antenna.count_errors(log(1), OTHER) == 0


@pytest.mark.parametrize("magic_log, text", [
    ("feedback 0\n", None),                       # script stopped early
    (f"{antenna.DONE}\n", None),                  # no count
    (log(2), None),                               # feedback not saved
    (log(2), ANTENNA),                            # fewer saved than counted
    (f"feedback many\n{antenna.DONE}\n", None),   # garbled count
])
def test_incomplete_runs_fail(magic_log, text):
    with pytest.raises(antenna.AntennaError):
        antenna.count_errors(magic_log, text)


# ------------------------------------------------------------------------------
# Magic on small layouts
# ------------------------------------------------------------------------------

def small_gate(tmp_path, plate):
    """One 0.5/0.5 NMOS whose gate lane can be tied to a large met1 plate."""
    layout = draw.Layout("small", "VSS")
    layout.row(draw.Row("n", [draw.Segment(0.5, 0.5, ["A", "VSS"], ["G"])]))
    cell = layout.finish(["VSS", "A"], names=["G"])
    if plate:
        lane = [p for p in cell.polygons if (p.layer, p.datatype) == (68, 20)][-1]
        (x0, _), (x1, y1) = lane.bounding_box()
        cell.add(gdstk.rectangle((x0, y1 - 0.1), (x1, 20.5), layer=68, datatype=20))
        cell.add(gdstk.rectangle((-10, 20), (400, 120), layer=68, datatype=20))
    library = gdstk.Library()
    library.add(cell)
    path = str(tmp_path / "small.gds")
    library.write_gds(path)
    return path


def test_small_gate_alone_passes(tmp_path):
    assert antenna.run(small_gate(tmp_path, plate=False), "small", RCFILE) == 0


def test_small_gate_on_plate_fails(tmp_path):
    assert antenna.run(small_gate(tmp_path, plate=True), "small", RCFILE) > 0


def test_absent_cell_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="stopped"):
        antenna.run(small_gate(tmp_path, plate=True), "nocell", RCFILE)


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"garbled")
    assert antenna.main([str(path)]) == 1
    assert "antenna: FAIL" in capsys.readouterr().out
