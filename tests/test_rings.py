import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from barnacle import build, primitives
from barnacle.checks import rings
from barnacle.primitives import ParameterError
from barnacle.primitives.ring import ring
from cases import unchecked
from cases import ring_cases as cases
from helpers import assert_check_refused, assert_refused

ROOT = Path(__file__).resolve().parents[1]
SWEPT = build.cells_of(ROOT / "signoff" / "primitives.toml")


def checked(tmp_path, ring_list, name="case.gds"):
    return rings.check(cases.write(tmp_path / name, ring_list))


def problems(result):
    return [problem for ring in result.rings for problem in ring.problems]


# closed rings
def test_closed_ring_passes(tmp_path):
    result = checked(tmp_path, [cases.Ring()])
    assert result.passed
    assert len(result.rings) == 1
    assert result.rings[0].kind == "p"
    assert result.rings[0].nets == ["VSS"]


def test_inside_width_and_contacts_against_hand_numbers(tmp_path):
    # The inside edge of the tap is the drawn inner box, 0 to 4 um by 0 to 3 um, and every
    # segment is 0.34 um wide. A bar runs 4 + 2 * 0.34 = 4.68 um and carries 4 contacts of each
    # kind (one a whole micron); a column runs 3 um and carries 3.
    result = checked(tmp_path, [cases.Ring()])
    ring_found = result.rings[0]
    assert result.box_um(ring_found.inside) == [0.0, 0.0, 4.0, 3.0]
    assert result.box_um(ring_found.outer) == [-0.34, -0.34, 4.34, 3.34]
    assert result.um(ring_found.width) == 0.34
    counts = {name: (side.licons, side.mcons) for name, side in ring_found.sides.items()}
    assert counts == {"bottom": (4, 4), "top": (4, 4), "left": (3, 3), "right": (3, 3)}


def test_abutting_segments_are_closed(tmp_path):
    result = checked(tmp_path, [cases.Ring(short={"left": 0})])
    assert result.passed


def test_bar_short_at_a_corner_stays_closed(tmp_path):
    # the bar still meets the column along most of its width, so only a notch is left
    result = checked(tmp_path, [cases.Ring(short={"top": 5})])
    assert result.passed


# open rings
def test_column_one_grid_step_short_fails(tmp_path):
    result = checked(tmp_path, [cases.Ring(short={"left": 5})])
    assert not result.passed
    assert problems(result) == ["tap open on the left side at y 2.995 to 3.000 um"]
    assert result.rings[0].inside is None


def test_segments_meeting_at_corner_points_are_open(tmp_path):
    # the left column moved out by its width touches each bar at one point only
    result = checked(tmp_path, [cases.Ring(moved={"left": (-cases.WIDTH, 0)})])
    assert not result.passed
    assert all(found.inside is None for found in result.rings)


@pytest.mark.parametrize("side, where", [
    ("bottom", "x 1.850 to 2.150 um"),
    ("right", "y 1.350 to 1.650 um"),
    ("top", "x 1.850 to 2.150 um"),
    ("left", "y 1.350 to 1.650 um"),
])
def test_gap_on_each_side_fails(tmp_path, side, where):
    # bars run from -0.34 to 4.34 um, so their middle 0.3 um is 1.85 to 2.15 um; columns 1.35 to 1.65 um
    result = checked(tmp_path, [cases.Ring(gaps={side: ("tap", "li1", "met1")})])
    assert not result.passed
    assert problems(result) == [f"tap open on the {side} side at {where}"]


@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("side", cases.SIDES)
def test_metal_gap_on_closed_tap_fails(tmp_path, layer, side):
    result = checked(tmp_path, [cases.Ring(gaps={side: (layer,)})])
    assert not result.passed
    assert result.rings[0].inside is not None
    assert problems(result) == [f"{layer} open on the {side} side"]


def test_two_gaps_are_both_named(tmp_path):
    result = checked(tmp_path, [cases.Ring(gaps={"top": ("met1",), "left": ("met1",)})])
    assert problems(result) == ["met1 open on the top side", "met1 open on the left side"]


def test_missing_metal_fails(tmp_path):
    path = cases.write(tmp_path / "bare.gds", [cases.Ring()])
    layout = kdb.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.find_layer(68, 20)).clear()
    layout.write(str(path))
    result = rings.check(path)
    assert "no met1 on the tap" in problems(result)
    assert not result.passed


# contacts
@pytest.mark.parametrize("side", cases.SIDES)
def test_side_without_licon_fails(tmp_path, side):
    result = checked(tmp_path, [cases.Ring(contacts={side: (0, 2)})])
    assert problems(result) == [f"no licon on the {side} side"]


@pytest.mark.parametrize("side", cases.SIDES)
def test_side_without_mcon_fails(tmp_path, side):
    result = checked(tmp_path, [cases.Ring(contacts={side: (2, 0)})])
    assert problems(result) == [f"no mcon on the {side} side"]


def test_one_contact_a_side_passes(tmp_path):
    result = checked(tmp_path, [cases.Ring(contacts={side: (1, 1) for side in cases.SIDES})])
    assert result.passed
    assert all((side.licons, side.mcons) == (1, 1) for side in result.rings[0].sides.values())


def test_contact_off_the_li_is_not_counted(tmp_path):
    # the li gap sits under the column's only licon and mcon
    result = checked(tmp_path, [cases.Ring(contacts={"left": (1, 1)}, gaps={"left": ("li1",)})])
    assert problems(result) == ["li1 open on the left side", "no licon or mcon on the left side"]


# least width and the failing ring, each in both orders
@pytest.mark.parametrize("widths, narrow", [
    ({"left": 340, "right": 500}, "left"),
    ({"left": 500, "right": 340}, "right"),
])
def test_ring_width_is_the_narrowest_side(tmp_path, widths, narrow):
    result = checked(tmp_path, [cases.Ring(widths=widths)])
    ring_found = result.rings[0]
    assert result.um(ring_found.width) == 0.34
    assert result.um(ring_found.sides[narrow].width) == 0.34
    wide = "right" if narrow == "left" else "left"
    assert result.um(ring_found.sides[wide].width) == 0.5


@pytest.mark.parametrize("open_ring, expected", [("outer", [False, True]), ("inner", [True, False])])
def test_the_open_one_of_two_rings(tmp_path, open_ring, expected):
    result = checked(tmp_path, cases.nested("right", open_ring))
    assert not result.passed
    assert [ring_found.closed for ring_found in result.rings] == expected


def test_nested_rings_pass_with_their_nets(tmp_path):
    result = checked(tmp_path, cases.nested())
    assert result.passed
    assert [(ring_found.kind, ring_found.nets) for ring_found in result.rings] == [("n", ["VDD"]), ("p", ["VSSI"])]
    assert result.box_um(result.rings[0].inside) == [-1.5, -1.5, 5.5, 4.5]


# the nets the rings are tied to
def test_rings_shorted_by_metal_fail(tmp_path):
    result = rings.check(cases.write_bridged(tmp_path / "bridged.gds"))
    assert not result.passed
    assert problems(result) == []
    for found in result.rings:
        assert found.nets == ["VDD", "VSSI"]
        assert found.net_problems == ["ring ties VDD and VSSI together",
                                      "an n-tap ring and a p-tap ring are on one net"]


def test_n_and_p_rings_on_one_net_fail_with_one_label(tmp_path):
    result = rings.check(cases.write_bridged(tmp_path / "bridged.gds", inner_net=None))
    assert not result.passed
    assert [found.net_problems for found in result.rings] == [["an n-tap ring and a p-tap ring are on one net"]] * 2


def test_unlabelled_ring_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "bare.gds", [cases.Ring(net=None)])
    result = rings.check(path)
    assert not result.passed
    assert result.rings[0].closed
    assert result.rings[0].net_problems == ["ring is on no labelled net, so nothing ties it"]
    assert rings.main([str(path)]) == 1
    assert "FAIL: guard ring 1 net: ring is on no labelled net" in capsys.readouterr().out


# taps that are no ring
def test_lone_tap_fails(tmp_path):
    result = rings.check(cases.write_lone_tap(tmp_path / "lone.gds"))
    assert problems(result) == ["tap does not close around an inside"]


def test_tap_with_two_insides_fails(tmp_path):
    result = rings.check(cases.write_ladder(tmp_path / "ladder.gds"))
    assert problems(result) == ["tap encloses 2 insides, a guard ring encloses one"]


# cells that can't be checked
def check_refused(path, capsys, reason):
    assert_check_refused(rings, path, capsys, reason, never=("open guard ring",))


def test_missing_gds(tmp_path, capsys):
    check_refused(tmp_path / "absent.gds", capsys, "no such file")


def test_directory_is_no_gds(tmp_path, capsys):
    check_refused(tmp_path, capsys, "not a file")


def test_garbled_gds(tmp_path, capsys):
    check_refused(unchecked.write_garbled(tmp_path / "garbled.gds"), capsys, "unreadable GDS")


def test_truncated_gds(tmp_path, capsys):
    whole = cases.write(tmp_path / "whole.gds", [cases.Ring()])
    check_refused(unchecked.write_truncated(tmp_path / "cut.gds", whole), capsys, "unreadable GDS")


def test_cell_without_tap(tmp_path, capsys):
    check_refused(unchecked.write_metal_only(tmp_path / "empty.gds"), capsys, "no tap in the cell")


def test_two_top_cells(tmp_path, capsys):
    check_refused(cases.write_two_tops(tmp_path / "two.gds"), capsys, "expected one top cell, found 2")


# command line
def test_cli_report_and_exit_status(tmp_path, capsys):
    good = cases.write(tmp_path / "good.gds", [cases.Ring()])
    bad = cases.write(tmp_path / "bad.gds", [cases.Ring(gaps={"top": ("tap", "li1", "met1")})])
    assert rings.main([str(good)]) == 0
    output = capsys.readouterr().out
    assert "ring 1 (p-tap, VSS): inside (0.000, 0.000) to (4.000, 3.000) um, 4.000 x 3.000 um, width 0.340 um" in output
    assert "    left       0.340      3     3" in output
    assert "pass: 1 of 1 rings closed" in output
    assert "open guard ring" not in output
    assert rings.main([str(good), str(bad)]) == 1
    output = capsys.readouterr().out
    assert "FAIL: open guard ring 1: tap open on the top side at x 1.850 to 2.150 um" in output


def test_error_among_passes_fails_the_run(tmp_path):
    good = cases.write(tmp_path / "good.gds", [cases.Ring()])
    bad = cases.write(tmp_path / "bad.gds", [cases.Ring(short={"left": 5})])
    assert rings.main([str(good), str(tmp_path / "absent.gds"), str(bad)]) == 2


def test_json_report(tmp_path):
    good = cases.write(tmp_path / "good.gds", [cases.Ring()])
    bad = cases.write(tmp_path / "bad.gds", [cases.Ring(contacts={"right": (0, 0)})])
    out = tmp_path / "report.json"
    assert rings.main([str(good), str(bad), str(tmp_path / "absent.gds"), "--json", str(out)]) == 2
    cells = json.loads(out.read_text())["cells"]
    assert [cell["status"] for cell in cells] == ["pass", "fail", "error"]
    first = cells[0]["rings"][0]
    assert first["inside_um"] == [0.0, 0.0, 4.0, 3.0]
    assert first["width_um"] == 0.34
    assert first["sides"]["top"] == {"width_um": 0.34, "licons": 4, "mcons": 4}
    assert cells[1]["rings"][0]["problems"] == ["no licon or mcon on the right side"]
    assert "no such file" in cells[2]["error"]


def test_module_entry(tmp_path):
    good = cases.write(tmp_path / "good.gds", [cases.Ring()])
    command = [sys.executable, "-m", "barnacle.checks.rings"]
    run = subprocess.run(command + [str(good)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    run = subprocess.run(command + [str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert "no such file" in run.stdout


# the generator's rings
@pytest.mark.parametrize("name, parameter", [
    ("ring_ptap_w0_h5", "w"),
    ("ring_dnwell_w5_h0", "h"),
    ("ring_ptap_w1p0025_h5", "w"),
    ("ring_dnwell_w5_h2p001", "h"),
    ("ring_ptap_w0p625_h5", "w"),
    ("ring_dnwell_w5_h0p625", "h"),
    ("ring_xtap_w5_h5", "type"),
])
def test_bad_ring_names_and_nothing_written(tmp_path, name, parameter):
    assert_refused(name, parameter, tmp_path)


@pytest.mark.parametrize("arguments, parameter", [
    (("ptap", 2, 2, (0.1, 0.5, 1.5, 1.5)), "content"),
    (("ptap", 2, 2, (0.5, 0.5, 1.5, 1.8)), "content"),
    (("dnwell", 2, 2, (0, 0.5, 1.2, 1.5)), "content"),
    (("ptap", 2, 2, (0.27, 0.27, 1.735, 1.73)), "w"),
    (("dnwell", 2, 2, (0.27, 0.27, 1.73, 1.735)), "h"),
    (("ptap", 2, 2, (1.5, 0.5, 0.5, 1.5)), "content"),
    (("ptap", 2, 2, (0.5, 0.5, 1.5)), "content"),
    (("ptap", 2, 2, "all"), "content"),
    (("ptap", 2, 2, (0.5, 0.5, 1.5, 1.5001)), "content"),
    (("ptap", -1, 2), "w"),
    (("ptap", "wide", 2), "w"),
])
def test_bad_ring_arguments(arguments, parameter):
    with pytest.raises(ParameterError) as error:
        ring(*arguments)
    assert error.value.parameter == parameter


def test_just_inside_the_ring_limits():
    ring("ptap", 0.63, 0.63)
    ring("dnwell", 0.63, 0.63)
    ring("ptap", 2, 2, content=(0.27, 0.27, 1.73, 1.73))
    ring("dnwell", 2, 2, content=(0.27, 0.27, 1.73, 1.73))


@pytest.mark.parametrize("name, ports", [("ring_ptap_w10_h5", ["VSS"]), ("ring_dnwell_w10_h5", ["VDD", "VSSI"])])
def test_ring_spice_has_ports_and_no_devices(name, ports):
    cell = primitives.from_name(name)
    assert cell.ports == ports
    assert cell.spice().splitlines()[1:] == [f".subckt {name} {' '.join(ports)}", ".ends"]
    assert primitives.parse_name(name) == ("ring", {"kind": name.split("_")[1], "w": 10.0, "h": 5.0})


def _region(layout, key):
    index = layout.find_layer(*key)
    # GDS keeps a hole as a cut polygon; merging gives the hole back
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_dnwell_ring_against_hand_numbers(tmp_path):
    # Outward from the 10 x 5 um inside: the p-tap ring (0.34 um), difftap.11 (0.13 um) to the n-well's
    # hole, nwell.6 (1.03 um) to the deep n-well's edge, nwell.5 (0.4 um) to the n-well's outside. The
    # n-tap ring is centred on the deep n-well's edge, from 1.33 to 1.67 um out.
    build.build("ring_dnwell_w10_h5", tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "ring_dnwell_w10_h5.gds"))
    dnwell = _region(layout, (64, 18))
    nwell = _region(layout, (64, 20))
    assert [box for box in dnwell.each()] == [kdb.Polygon(kdb.Box(-1500, -1500, 11500, 6500))]
    (well,) = list(nwell.each())
    assert well.bbox() == kdb.Box(-1900, -1900, 11900, 6900)
    assert well.holes() == 1
    assert kdb.Polygon(list(well.each_point_hole(0))).bbox() == kdb.Box(-470, -470, 10470, 5470)
    result = rings.check(tmp_path / "gds" / "ring_dnwell_w10_h5.gds")
    assert [result.box_um(found.inside) for found in result.rings] == [[-1.33, -1.33, 11.33, 6.33],
                                                                        [0.0, 0.0, 10.0, 5.0]]


def test_ring_ports_are_labelled_on_metal(tmp_path):
    build.build("ring_dnwell_w10_h5", tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "ring_dnwell_w10_h5.gds"))
    index = layout.find_layer(68, 5)
    texts = {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert texts == {"VDD", "VSSI"}


# every swept cell drawn with rings
@pytest.mark.parametrize("name", SWEPT)
def test_swept_cell_rings_are_closed(tmp_path, name):
    cell = build.build(name, tmp_path)
    if not cell.rings:
        return
    result = rings.check(tmp_path / "gds" / f"{name}.gds")
    assert len(result.rings) == cell.rings
    assert result.cell == name
    assert result.passed, problems(result)
    if cell.kind == "ring":
        expected = {"ptap": [("p", ["VSS"])], "dnwell": [("n", ["VDD"]), ("p", ["VSSI"])]}[name.split("_")[1]]
        assert [(found.kind, found.nets) for found in result.rings] == expected
        params = primitives.parse_name(name)[1]
        assert result.box_um(result.rings[-1].inside) == [0.0, 0.0, params["w"], params["h"]]
    else:
        rail = cell.ports[-1]
        assert [(found.kind, found.nets) for found in result.rings] == [("p" if rail == "VSS" else "n", [rail])]
    for found in result.rings:
        assert result.um(found.width) == 0.34
        assert all(side.licons and side.mcons for side in found.sides.values())
