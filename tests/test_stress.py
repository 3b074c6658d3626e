# ------------------------------------------------------------------------------
# test_stress.py  Known-answer tests of the device-voltage check
# ------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stress  # noqa: E402

SHOW = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xh.msky130_fd_pr__n m.xn.msky130_fd_pr__n m.xp.msky130_fd_pr__p
      model       xh:nhv_model.49    xn:nshort_model.48    xp:pshort_model.40
        vgs              -3.20004               {ngs}           0.000415574
        vds            0.00500548           -0.00614429               {pds}
        vbs              -5.00003           {nbs}           0.000381503

 Resistor: Simple linear resistor
     device                    rz
      model                     R
        vgs             ?????????
        vds             ?????????
        vbs             ?????????
"""


def show(ngs="1.8", pds="1.8", nbs="0.0"):
    return SHOW.format(ngs=ngs, pds=pds, nbs=nbs)


def test_thick_oxide_is_not_counted():
    value, _ = stress.worst_thin(stress.parse_show(show()))
    assert value == pytest.approx(1.80614, abs=1e-4)


def test_gate_to_drain_counts():
    value, device = stress.worst_thin(stress.parse_show(show(ngs="1.8", pds="0.1", nbs="0")))
    assert value == pytest.approx(1.8 + 0.00614429, abs=1e-6)
    assert device.startswith("m.xn")


def test_worst_in_both_orders():
    first = stress.worst_thin(stress.parse_show(show(ngs="3.6", pds="1.0")))
    second = stress.worst_thin(stress.parse_show(show(ngs="1.0", pds="3.6")))
    assert first[0] == pytest.approx(3.6061, abs=1e-3)
    assert second[0] == pytest.approx(3.6, abs=1e-3)
    assert first[1].startswith("m.xn") and second[1].startswith("m.xp")


def test_drain_to_bulk_counts():
    value, _ = stress.worst_thin(stress.parse_show(show(ngs="0", pds="0", nbs="-2.5")))
    assert value == pytest.approx(2.5, abs=1e-2)


def test_garbled_values_fail():
    with pytest.raises(stress.StressError):
        stress.parse_show(show(ngs="?????????"))
    with pytest.raises(stress.StressError):
        stress.parse_show(show().replace("-0.00614429", ""))


def test_no_thin_device_fails():
    text = show().replace("nshort", "nhv").replace("pshort", "phv")
    with pytest.raises(stress.StressError):
        stress.worst_thin(stress.parse_show(text))


def test_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress.py", "show.txt"]) == 1
    (tmp_path / "show.txt").write_text(show(ngs="2.5"))
    (tmp_path / "off.txt").write_text(show())
    assert stress.main(["stress.py", "off.txt", "show.txt"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 2.50614"
