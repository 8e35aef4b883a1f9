import json
import subprocess
import sys
from pathlib import Path

import pytest

from barnacle import build, primitives
from barnacle.checks import centroid
from barnacle.layout import gds
from barnacle.tech import GRID
from cases import unchecked
from cases import centroid_cases as cases
from helpers import assert_check_refused

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF_CELLS = build.cells_of(ROOT / "signoff" / "primitives.toml")


def groups_by_nets(result):
    return {group.nets: group for group in result.groups}


def centroid_um(result, nets):
    return result.centroid_um(groups_by_nets(result)[nets])


# tolerance edge
def test_matched_pair_passes(tmp_path):
    result = centroid.check(cases.write(tmp_path / "pair.gds", cases.matched_pair()))
    assert result.passed
    assert result.worst[2] == 0
    assert [group.nets for group in result.groups] == [("DA", "S"), ("DB", "S")]
    assert [group.devices for group in result.groups] == [2, 2]


def test_device_6nm_off_fails(tmp_path):
    result = centroid.check(cases.write(tmp_path / "pair.gds", cases.matched_pair(shift_x=6)))
    assert not result.passed
    assert result.worst[2] == pytest.approx(6.0, abs=1e-9)
    assert centroid_um(result, ("DB", "S"))[0] - centroid_um(result, ("DA", "S"))[0] == pytest.approx(0.006, abs=1e-9)


def test_device_5nm_off_passes(tmp_path):
    result = centroid.check(cases.write(tmp_path / "pair.gds", cases.matched_pair(shift_x=5)))
    assert result.tolerance_nm == GRID == 5
    assert result.worst[2] == pytest.approx(5.0, abs=1e-9)
    assert result.passed


def test_device_6nm_off_in_y_fails(tmp_path):
    result = centroid.check(cases.write(tmp_path / "pair.gds", cases.matched_pair(shift_y=6)))
    assert not result.passed
    assert result.worst[2] == pytest.approx(6.0, abs=1e-9)
    assert centroid_um(result, ("DB", "S"))[1] == pytest.approx(0.506, abs=1e-9)


def test_tolerance_option(tmp_path):
    path = cases.write(tmp_path / "pair.gds", cases.matched_pair(shift_x=6))
    assert centroid.main([str(path)]) == 1
    assert centroid.main([str(path), "--tolerance-nm", "6"]) == 0
    assert centroid.main([str(path), "--tolerance-nm", "-1"]) == 2


# worst pair, in both orders
@pytest.mark.parametrize("offsets, worst_pair", [
    ((0, 30, 10), ("n {DA, S}", "n {DB, S}")),
    ((10, 0, 30), ("n {DB, S}", "n {DC, S}")),
])
def test_worst_of_three(tmp_path, offsets, worst_pair):
    result = centroid.check(cases.write(tmp_path / "three.gds", cases.three_devices(offsets)))
    first, second, distance = result.worst
    assert (first.name, second.name) == worst_pair
    assert distance == pytest.approx(30.0, abs=1e-9)
    assert not result.passed


@pytest.mark.parametrize("shift_n, shift_p, worst_pair, distance", [
    (20, 10, ("n {DA, S}", "n {DB, S}"), 20.0),
    (10, 20, ("p {PA, VP}", "p {PB, VP}"), 20.0),
])
def test_worst_across_polarities(tmp_path, shift_n, shift_p, worst_pair, distance):
    result = centroid.check(cases.write(tmp_path / "both.gds", cases.two_polarities(shift_n, shift_p)))
    first, second, worst = result.worst
    assert (first.name, second.name) == worst_pair
    assert worst == pytest.approx(distance, abs=1e-9)


def test_polarities_are_compared_apart(tmp_path):
    result = centroid.check(cases.write(tmp_path / "both.gds", cases.two_polarities(0, 0)))
    assert [group.kind for group in result.groups] == ["n", "n", "p", "p"]
    assert result.passed


def test_worst_pair_in_cli_output(tmp_path, capsys):
    path = cases.write(tmp_path / "three.gds", cases.three_devices((10, 0, 30)))
    assert centroid.main([str(path)]) == 1
    output = capsys.readouterr().out
    assert "worst pair: n {DB, S} to n {DC, S}, 30.000 nm" in output
    assert "x     6.0300 um" in output
    assert "FAIL" in output


# cells that can't be checked
def check_refused(path, capsys, reason):
    assert_check_refused(centroid, path, capsys, reason)


def test_missing_gds(tmp_path, capsys):
    check_refused(tmp_path / "absent.gds", capsys, "no such file")


def test_garbled_gds(tmp_path, capsys):
    check_refused(unchecked.write_garbled(tmp_path / "garbled.gds"), capsys, "unreadable GDS")


def test_truncated_gds(tmp_path, capsys):
    whole = cases.write(tmp_path / "whole.gds", cases.matched_pair())
    check_refused(unchecked.write_truncated(tmp_path / "cut.gds", whole), capsys, "unreadable GDS")


def test_no_devices(tmp_path, capsys):
    check_refused(unchecked.write_metal_only(tmp_path / "empty.gds"), capsys, "no devices")


def test_only_dummies(tmp_path, capsys):
    check_refused(cases.write(tmp_path / "dummies.gds", cases.dummies_only()), capsys, "every device is a dummy")


def test_one_group(tmp_path, capsys):
    check_refused(cases.write(tmp_path / "one.gds", cases.one_device()), capsys, "only one matched n device")


def test_two_top_cells(tmp_path, capsys):
    check_refused(cases.write_two_tops(tmp_path / "two.gds"), capsys, "expected one top cell, found 2")


def test_gate_without_implant(tmp_path, capsys):
    check_refused(cases.write_no_implant(tmp_path / "bare.gds"), capsys, "neither of nsdm and psdm")


def test_unlabelled_matched_terminal(tmp_path, capsys):
    path = cases.write(tmp_path / "pair.gds", cases.matched_pair(), unlabelled=("DB",))
    check_refused(path, capsys, "unlabelled net")


def test_unlabelled_source(tmp_path, capsys):
    path = cases.write(tmp_path / "pair.gds", cases.matched_pair(), unlabelled=("S",))
    check_refused(path, capsys, "unlabelled net")


def test_error_among_passes_fails_the_run(tmp_path, capsys):
    good = cases.write(tmp_path / "pair.gds", cases.matched_pair())
    assert centroid.main([str(good), str(tmp_path / "absent.gds"), str(good)]) == 2


def test_json_report(tmp_path):
    good = cases.write(tmp_path / "pair.gds", cases.matched_pair(shift_x=6))
    out = tmp_path / "report.json"
    assert centroid.main([str(good), str(tmp_path / "absent.gds"), "--json", str(out)]) == 2
    cells = json.loads(out.read_text())["cells"]
    assert [cell["status"] for cell in cells] == ["fail", "error"]
    assert cells[0]["worst"]["distance_nm"] == pytest.approx(6.0, abs=1e-9)
    assert "no such file" in cells[1]["error"]


def test_module_entry(tmp_path):
    good = cases.write(tmp_path / "pair.gds", cases.matched_pair())
    command = [sys.executable, "-m", "barnacle.checks.centroid"]
    run = subprocess.run(command + [str(good)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    run = subprocess.run(command + [str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert "no such file" in run.stdout


# real cell against a hand calculation
def test_mirror_against_hand_numbers(tmp_path):
    # Finger pitch is L + 0.29 um = 0.79 um. Fingers read (dummy, OUT1, OUT1, IN, IN, OUT1, OUT1, dummy)
    # and gate i is centred at x = (i + 0.5) * 0.79 um, so IN sits at (3.5 + 4.5) / 2 * 0.79 um and
    # OUT1 at (1.5 + 2.5 + 5.5 + 6.5) / 4 * 0.79 um, both 4 * 0.79 = 3.16 um. Diffusion runs from
    # y = 0 to W = 1 um, so both centroids are at y = 0.5 um.
    name = "mirror_n_1x2_w1_l0p5_f2"
    path = gds.write(primitives.from_name(name).design, tmp_path / f"{name}.gds")
    result = centroid.check(path)
    groups = groups_by_nets(result)
    assert set(groups) == {("IN", "VSS"), ("OUT1", "VSS")}
    assert groups[("IN", "VSS")].devices == 2
    assert groups[("OUT1", "VSS")].devices == 4
    for nets in groups:
        x, y = centroid_um(result, nets)
        assert x == pytest.approx(3.16, abs=1e-4)
        assert y == pytest.approx(0.5, abs=1e-4)
    assert result.passed


# every swept primitive drawn in common centroid
@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_signoff_cell(tmp_path, name):
    cell = build.build(name, tmp_path)
    if not cell.common_centroid:
        return
    result = centroid.check(tmp_path / "gds" / f"{name}.gds")
    assert result.cell == name
    assert result.passed, f"worst {result.worst[0].name} to {result.worst[1].name}: {result.worst[2]:.3f} nm"
    assert len(result.groups) == len(cell.centroids)
    found = sorted(result.centroid_um(group) for group in result.groups)
    drawn = sorted(cell.centroids.values())
    for (x, y), expected in zip(found, drawn):
        assert (x, y) == pytest.approx(expected, abs=1e-3)


# resistor bars
def test_resistor_pair_in_series_passes(tmp_path):
    path = cases.write_bars(tmp_path / "res.gds", cases.resistor_pair(), cases.RESISTOR_LABELS)
    result = centroid.check(path)
    assert [group.name for group in result.groups] == ["res {N1, P1}", "res {N2, P2}"]
    assert [group.devices for group in result.groups] == [2, 2]
    # bars at 4, 8, 12 and 16 um: R1 from (4 + 16) / 2 and R2 from (8 + 12) / 2, both 10 um;
    # each bar's body is 1 x 4 um from y = 0, so both sit at y = 2 um
    for group in result.groups:
        assert result.centroid_um(group) == pytest.approx((10.0, 2.0), abs=1e-9)
        assert float(group.area * result.dbu_nm ** 2 / 10**6) == pytest.approx(8.0, abs=1e-9)
    assert result.passed


def test_resistor_bar_6nm_off_fails(tmp_path):
    path = cases.write_bars(tmp_path / "res.gds", cases.resistor_pair(shift_x=6), cases.RESISTOR_LABELS)
    result = centroid.check(path)
    assert result.worst[2] == pytest.approx(6.0, abs=1e-9)
    assert not result.passed


def test_resistor_with_an_open_end_is_refused(tmp_path, capsys):
    bars = cases.resistor_pair()
    bars[1] = cases.Bar(bars[1].x, "P1", "OPEN")
    path = cases.write_bars(tmp_path / "res.gds", bars, cases.RESISTOR_LABELS)
    check_refused(path, capsys, "unconnected end")


# MiM plates
def test_mim_checkerboard_passes(tmp_path):
    result = centroid.check(cases.write_plates(tmp_path / "mim.gds", cases.mim_checkerboard()))
    assert [group.name for group in result.groups] == ["mim {B1, T1}", "mim {B2, T2}"]
    for group in result.groups:
        assert result.centroid_um(group) == pytest.approx((6.5, 6.5), abs=1e-9)
    assert result.passed


def test_mim_unit_6nm_off_fails(tmp_path):
    result = centroid.check(cases.write_plates(tmp_path / "mim.gds", cases.mim_checkerboard(shift_y=12)))
    assert result.worst[2] == pytest.approx(6.0, abs=1e-9)
    assert not result.passed


# the worst pair over kinds, in both orders
@pytest.mark.parametrize("resistor_shift, plate_shift, worst", [
    (40, 20, "res {N1, P1}"),
    (10, 60, "mim {B1, T1}"),
])
def test_worst_across_kinds(tmp_path, resistor_shift, plate_shift, worst):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("BOTH")
    cases.draw_bars(layout, cell, cases.resistor_pair(shift_x=resistor_shift), cases.RESISTOR_LABELS)
    cases.draw_plates(layout, cell, cases.mim_checkerboard(shift_y=plate_shift, y=-40000))
    path = tmp_path / "both.gds"
    layout.write(str(path))
    result = centroid.check(path)
    assert [group.kind for group in result.groups] == ["mim", "mim", "res", "res"]
    assert result.worst[0].name == worst
    # the resistor shift moves two bars of R2, so R2's centroid moves by all of it; a plate shift moves
    # one of C2's two units, so C2's centroid moves by half
    assert result.worst[2] == pytest.approx(max(resistor_shift, plate_shift / 2), abs=1e-9)
