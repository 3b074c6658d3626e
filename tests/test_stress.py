# ------------------------------------------------------------------------------
# test_stress.py  Known-answer tests of the device-voltage check
# ------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stress  # noqa: E402

LISTING = """  2920 : m.xdeep1.xp.msky130_fd_pr__pfet_01v8 y a vdd vdd xdeep1.xp:pshort_model l= 1.5e-01 w= 1.0
  2395 : m.xdeep1.xn.msky130_fd_pr__nfet_01v8 y a xdeep1.mid 0 xdeep1.xn:nshort_model l= 1.5e-01 w= 0.5
  3001 : m.xhigh.xm1.msky130_fd_pr__nfet_g5v0d10v5 h a 0 0 xhigh.xm1:nhv_model l= 0.5 w= 1
"""


def raw(points):
    """ASCII raw text with the variables a, y, vdd, xdeep1.mid and h."""
    names = ["a", "y", "vdd", "xdeep1.mid", "h"]
    lines = ["Title: test", "No. Variables: 6", f"No. Points: {len(points)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{index * 1e-9:.6e}")
        lines += [f"\t{value:.9e}" for value in point]
    return "\n".join(lines) + "\n"


def test_known_answer_ignores_thick_oxide():
    devices = stress.thin_devices(LISTING)
    assert [name for name, _ in devices] == ["m.xdeep1.xp.msky130_fd_pr__pfet_01v8",
                                             "m.xdeep1.xn.msky130_fd_pr__nfet_01v8"]
    value, name = stress.worst(devices, stress.last_point(raw([[0, 1.8, 1.8, 0.2, 5.0]])))
    assert value == pytest.approx(1.8)
    assert name.startswith("m.xdeep1")


def test_last_point_is_read():
    text = raw([[0, 0, 1.8, 0, 5.0], [0, 2.5, 1.8, 0, 5.0]])
    value, _ = stress.worst(stress.thin_devices(LISTING), stress.last_point(text))
    assert value == pytest.approx(2.5)


def test_worst_in_both_orders():
    devices = stress.thin_devices(LISTING)
    first = stress.worst(devices, stress.last_point(raw([[0, 1.8, 3.6, 0.0, 5.0]])))
    second = stress.worst(devices, stress.last_point(raw([[0, 1.0, 1.8, 3.6, 5.0]])))
    assert first == (pytest.approx(3.6), "m.xdeep1.xp.msky130_fd_pr__pfet_01v8")
    assert second == (pytest.approx(3.6), "m.xdeep1.xn.msky130_fd_pr__nfet_01v8")


def test_missing_node_fails():
    text = raw([[0, 1.8, 1.8, 0.2, 5.0]]).replace("v(xdeep1.mid)", "v(other)")
    with pytest.raises(stress.StressError):
        stress.worst(stress.thin_devices(LISTING), stress.last_point(text))


def test_garbled_inputs_fail():
    with pytest.raises(stress.StressError):
        stress.last_point("Title: nothing\n")
    with pytest.raises(stress.StressError):
        stress.last_point(raw([[0, 1.8, 1.8, 0.2, 5.0]]).replace("1.800000000e+00", "x", 1))
    with pytest.raises(stress.StressError):
        stress.last_point("\n".join(raw([[0, 1.8, 1.8, 0.2, 5.0]]).splitlines()[:-1]))
    with pytest.raises(stress.StressError):
        stress.thin_devices(LISTING.replace("short", "hv"))


def test_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "listing.txt").write_text(LISTING)
    assert stress.main(["stress.py", "listing.txt", "on.raw"]) == 1
    (tmp_path / "on.raw").write_text(raw([[0, 1.8, 1.8, 0.0, 5.0]]))
    (tmp_path / "off.raw").write_text(raw([[0, 0.0, 0.0, 2.2, 5.0]]))
    assert stress.main(["stress.py", "listing.txt", "on.raw", "off.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 2.2"


def test_within_limits_the_devices():
    devices = stress.thin_devices(LISTING + "  7 : m.xbench.xp.msky130_fd_pr__pfet_01v8 a a h h xbench.xp:pshort_model\n",
                                  within=("xdeep1",))
    assert len(devices) == 2
    with pytest.raises(stress.StressError):
        stress.thin_devices(LISTING, within=("xother",))


def test_command_line_within(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    extra = "  7 : m.xbench.xp.msky130_fd_pr__pfet_01v8 a a h h xbench.xp:pshort_model\n"
    (tmp_path / "listing.txt").write_text(LISTING + extra)
    (tmp_path / "on.raw").write_text(raw([[0, 1.8, 1.8, 0.0, 5.0]]))
    assert stress.main(["stress.py", "listing.txt", "on.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 5"
    assert stress.main(["stress.py", "--within", "xdeep1", "listing.txt", "on.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 1.8"


def test_non_finite_value_fails():
    text = raw([[0, 1.8, 1.8, 0.2, 5.0]]).replace("1.800000000e+00", "nan", 1)
    with pytest.raises(stress.StressError):
        stress.last_point(text)
    with pytest.raises(stress.StressError):
        stress.worst(stress.thin_devices(LISTING), {"v(a)": 0.0, "v(y)": float("nan"), "v(vdd)": 1.8,
                                                     "v(xdeep1.mid)": 0.0})


def test_kit_cell_devices_count():
    cells = ("  9 : m.xseq.x1.x2.msky130_fd_pr__special_nfet_01v8 y a 0 0 "
             "xseq.x1.x2:sky130_fd_pr__special_nfet_01v8__model.0 l= 0.15 w= 0.65\n"
             "  10 : m.xseq.x1.x3.msky130_fd_pr__special_pfet_01v8_hvt y a h h "
             "xseq.x1.x3:sky130_fd_pr__special_pfet_01v8_hvt__model.0 l= 0.15 w= 1\n")
    devices = stress.thin_devices(cells)
    assert len(devices) == 2
    value, name = stress.worst(devices, stress.last_point(raw([[0, 1.0, 1.8, 0.0, 2.4]])))
    assert value == pytest.approx(2.4)
    assert "special_pfet" in name


def test_end_time_is_checked(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "listing.txt").write_text(LISTING)
    (tmp_path / "full.raw").write_text(raw([[0, 1.8, 1.8, 0.0, 5.0]] * 3))
    (tmp_path / "short.raw").write_text(raw([[0, 1.8, 1.8, 0.0, 5.0]] * 2))
    assert stress.main(["stress.py", "--end", "2e-9", "listing.txt", "full.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 1.8"
    assert stress.main(["stress.py", "--end", "2e-9", "listing.txt", "full.raw", "short.raw"]) == 1
    assert stress.main(["stress.py", "--end", "soon", "listing.txt", "full.raw"]) == 2
    assert capsys.readouterr().out == ""


def test_every_point_finds_an_edge():
    text = raw([[0, 1.8, 1.8, 0.0, 5.0], [0, 1.8, 1.8, 2.11, 5.0], [0, 1.8, 1.8, 0.0, 5.0]])
    points = stress.every_point(text)
    assert len(points) == 3
    assert points[1]["time"] == pytest.approx(1e-9)
    devices = stress.thin_devices(LISTING)
    assert stress.worst(devices, stress.last_point(text))[0] == pytest.approx(1.8)
    assert max(stress.worst(devices, point) for point in points) == (
        pytest.approx(2.11), "m.xdeep1.xn.msky130_fd_pr__nfet_01v8")


def test_every_point_worst_in_both_orders():
    devices = stress.thin_devices(LISTING)
    early = raw([[0, 2.3, 1.8, 0.0, 5.0], [0, 1.8, 1.8, 2.05, 5.0]])
    late = raw([[0, 1.8, 1.8, 2.05, 5.0], [0, 2.3, 1.8, 0.0, 5.0]])
    for text in (early, late):
        value, name = max(stress.worst(devices, point) for point in stress.every_point(text))
        assert value == pytest.approx(2.3)
        assert name == "m.xdeep1.xp.msky130_fd_pr__pfet_01v8"


def test_every_point_garbled_or_not_finite_fails():
    good = raw([[0, 1.8, 1.8, 0.0, 5.0], [0, 1.8, 1.8, 0.0, 5.0], [0, 1.8, 1.8, 0.0, 5.0]])
    lines = good.splitlines()
    middle = lines.index(" 1\t1.000000e-09") + 2
    for bad in ("x", "nan", "inf"):
        garbled = lines[:middle] + [f"\t{bad}"] + lines[middle + 1:]
        with pytest.raises(stress.StressError):
            stress.every_point("\n".join(garbled) + "\n")
    with pytest.raises(stress.StressError):
        stress.every_point("\n".join(lines[:-2]) + "\n")


def test_command_line_every(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "listing.txt").write_text(LISTING)
    (tmp_path / "edges.raw").write_text(raw([[0, 1.8, 1.8, 2.11, 5.0], [0, 1.8, 1.8, 0.0, 5.0]]))
    assert stress.main(["stress.py", "--within", "xdeep1", "listing.txt", "edges.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 1.8"
    assert stress.main(["stress.py", "--within", "xdeep1", "--every", "listing.txt", "edges.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 2.11"
    assert stress.main(["stress.py", "--every", "--within", "xdeep1", "listing.txt", "edges.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 2.11"
    assert stress.main(["stress.py", "--bogus", "listing.txt", "edges.raw"]) == 2


def test_command_line_window(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "listing.txt").write_text(LISTING)
    (tmp_path / "ramp.raw").write_text(raw([[0, 1.8, 1.8, 2.3, 5.0], [0, 1.8, 1.8, 2.05, 5.0],
                                            [0, 1.8, 1.8, 0.0, 5.0], [0, 2.6, 1.8, 0.0, 5.0]]))
    window = ["stress.py", "--within", "xdeep1", "--window"]
    assert stress.main(window + ["0.5e-9", "2.5e-9", "listing.txt", "ramp.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 2.05"
    assert stress.main(window + ["0", "1e-9", "listing.txt", "ramp.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 2.3"
    assert stress.main(window + ["2.5e-9", "3e-9", "listing.txt", "ramp.raw"]) == 0
    assert capsys.readouterr().out.strip() == "device_max_v = 2.6"


def test_window_outside_the_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "listing.txt").write_text(LISTING)
    (tmp_path / "ramp.raw").write_text(raw([[0, 1.8, 1.8, 0.0, 5.0]] * 3))
    window = ["stress.py", "--window"]
    assert stress.main(window + ["0", "5e-9", "listing.txt", "ramp.raw"]) == 1
    assert stress.main(window + ["0.2e-9", "0.8e-9", "listing.txt", "ramp.raw"]) == 1
    assert stress.main(window + ["2e-9", "1e-9", "listing.txt", "ramp.raw"]) == 2
    assert stress.main(window + ["soon", "1e-9", "listing.txt", "ramp.raw"]) == 2
    assert stress.main(window + ["1e-9", "listing.txt", "ramp.raw"]) == 2
    assert capsys.readouterr().out == ""
