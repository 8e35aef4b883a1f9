import shutil
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sat_margin"
sys.path.insert(0, str(ROOT / "benches" / "biquad"))
import sat_margin  # noqa: E402

LOAD = "m.x1.xconveyor.x4.xm1.msky130_fd_pr__pfet_01v8_lvt"


def with_trough(text, scale=1.0):
    """The log with its table repeated as the trough's, every vds scaled."""
    lines = text.split("\n")
    start, end = lines.index("begin operating points"), lines.index("end operating points")
    copied = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) == 2 and words[0] == "vds":
            line = line.replace(words[1], f"{float(words[1]) * scale:.4g}")
        copied.append(line)
    return "\n".join(lines + ["begin operating points at the trough", *copied, "end operating points at the trough", ""])


def run(tmp_path, monkeypatch, capsys, log="run.txt", cells="cells.spice", labelled=None, trough=1.0):
    """(exit code, figures, other output lines, stderr) of the post script on one run folder.

    The fixture's table is repeated as the trough's with its vds scaled by trough, or left alone where trough
    is None."""
    if log:
        text = (CASES / log).read_text()
        if trough is not None and "begin operating points\n" in text and "end operating points" in text:
            text = with_trough(text, trough)
        (tmp_path / "run.log").write_text(text)
    if cells:
        shutil.copy(CASES / cells, tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["sat_margin.py", *([str(CASES / labelled)] if labelled else [])])
    code = sat_margin.main()
    out, err = capsys.readouterr()
    figures, other = {}, []
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
        else:
            other.append(line)
    return code, figures, other, err


def same(margin, devices):
    """Figures where the trough's table equals the quiescent one."""
    return {"sat_margin_mv": pytest.approx(margin), "sat_devices": devices,
            "sat_margin_quiescent_mv": pytest.approx(margin), "sat_margin_trough_mv": pytest.approx(margin)}


# least margin
def test_whole_table(tmp_path, monkeypatch, capsys):
    code, figures, other, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == same(16.6, 6)
    assert other == [f"least margin at {point}: {LOAD}, instance x1.xconveyor.x4.xm1 (load), vds -0.1330 V, vdsat 0.1164 V"
                     for point in ("quiescent", "trough")]


@pytest.mark.parametrize("log", ["larger_first.txt", "smaller_first.txt"])
def test_least_margin_in_either_order(tmp_path, monkeypatch, capsys, log):
    code, figures, other, _ = run(tmp_path, monkeypatch, capsys, log)
    assert code == 0
    assert figures == same(25.0, 2)
    assert "x1.xconveyor.x3.xm2 (input pair)" in other[0]


def test_pmos_signs(tmp_path, monkeypatch, capsys):
    code, figures, other, _ = run(tmp_path, monkeypatch, capsys, "pmos.txt")
    assert code == 0
    assert figures["sat_margin_mv"] == pytest.approx(330.0)
    assert LOAD in other[0]


def test_one_nanoampere_threshold(tmp_path, monkeypatch, capsys):
    code, figures, other, _ = run(tmp_path, monkeypatch, capsys, "current.txt")
    assert code == 0
    assert figures == same(53.9, 2)
    assert "x1.xconveyor.x1.xm3 (bias)" in other[0]


def test_excluded_roles_left_out():
    log, netlist = (CASES / "run.txt").read_text(), (CASES / "cells.spice").read_text()
    listed = {device for device, _ in sat_margin.table(log)}
    counted = {device for _, device, *_ in sat_margin.margins(log, netlist)}
    # both conduct more than 1 nA and would set the least margin
    for device in ("m.x1.xconveyor.x2.xm1.msky130_fd_pr__pfet_01v8_lvt", "m.x1.xconveyor.x5.xm1.msky130_fd_pr__nfet_01v8_lvt"):
        assert device in listed - counted


def test_roles_from_the_labelled_netlist(tmp_path, monkeypatch, capsys):
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys, cells="bare.spice", labelled="cells.spice")
    assert code == 0
    assert figures == same(16.6, 6)


# refused
@pytest.mark.parametrize("files, reason", [
    ({"log": None}, "run.log is missing"),
    ({"cells": None}, "cells.spice is missing"),
    ({"log": "no_table.txt"}, "no complete operating-point table"),
    ({"log": "garbled.txt"}, "run.log line 42 is not part of a show table"),
    ({"log": "none.txt"}, "no conveyor transistor conducts"),
    ({"cells": "no_role.spice"}, "instance x1 of fdccii_nozap has no role comment"),
    ({"cells": "bare.spice"}, "has no role comment"),
    ({"labelled": "other.spice"}, "differs from the one in cells.spice"),
])
def test_refused(tmp_path, monkeypatch, capsys, files, reason):
    code, figures, other, err = run(tmp_path, monkeypatch, capsys, **files)
    assert code == 1
    assert figures == {} and other == []
    assert reason in err


def test_bias_off_leg_is_left_out_in_both_finger_directions(tmp_path, monkeypatch, capsys):
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    counted = figures["sat_devices"]
    # the mirror's output leg (xm2 drain, xm3 source) moved onto bias_off
    cells = (CASES / "cells.spice").read_text().replace("X1 IBIAS tail VSS mirror", "X1 IBIAS bias_off VSS mirror")
    (tmp_path / "cells.spice").write_text(cells)
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys, log=None, cells=None)
    assert code == 0
    assert figures["sat_devices"] == counted - 2


# the trough
@pytest.mark.parametrize("scale, least", [(0.5, "trough"), (1.5, "quiescent")])
def test_least_of_the_quiescent_point_and_the_trough(tmp_path, monkeypatch, capsys, scale, least):
    code, figures, other, _ = run(tmp_path, monkeypatch, capsys, trough=scale)
    assert code == 0
    assert figures["sat_margin_mv"] == pytest.approx(min(figures["sat_margin_quiescent_mv"], figures["sat_margin_trough_mv"]))
    assert figures["sat_margin_quiescent_mv"] == pytest.approx(16.6)
    # vds -0.133 V scaled against vdsat 0.1164 V
    assert figures["sat_margin_trough_mv"] == pytest.approx((0.133 * scale - 0.1164) * 1e3, abs=0.1)
    assert figures["sat_margin_mv"] == figures[f"sat_margin_{least}_mv"]


def test_missing_trough_table_fails(tmp_path, monkeypatch, capsys):
    code, figures, other, err = run(tmp_path, monkeypatch, capsys, trough=None)
    assert code == 1 and figures == {} and other == []
    assert "no complete operating-point table at the trough" in err
