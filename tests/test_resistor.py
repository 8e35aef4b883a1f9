"""res_xhigh_po array: bad input, its views, its placement and its testbench."""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from barnacle import primitives
from barnacle.layout import gds
from barnacle.primitives import ParameterError
from barnacle.primitives.resistor import name as resistor_name, resistor
from helpers import assert_refused

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ["res_w2p85_l6p92_s2_n2", "res_w0p35_l13p585_s10_n1", "res_w5p73_l0p51_p2_n2", "res_w0p69_l1p5_s3_n1_d2"]

_spec = importlib.util.spec_from_file_location("resistor_bench", ROOT / "benches" / "primitives" / "resistor.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# bad input: the error names the parameter and nothing is written
@pytest.mark.parametrize("name, parameter", [
    ("res_w0p345_l1p75_s2_n1", "w"),
    ("res_w0p355_l1p75_s2_n1", "w"),
    ("res_w0p7_l1p75_s2_n1", "w"),
    ("res_w0p35_l0p495_s2_n1", "l"),
    ("res_w0p35_l0p505_s2_n1", "l"),
    ("res_w0p35_l1p752_s2_n1", "l"),
    ("res_w0p35_l1p75_s0_n1", "units"),
    ("res_w0p35_l1p75_s3_n2", "units"),
    ("res_w0p35_l1p75_s2_n1_d0", "dummies"),
    ("res_w0p35_l1p75_s2_n3", "resistors"),
    ("res_w0p35_l1p75_s2_n0", "resistors"),
    ("res_w0p35_l1p75_x2_n1", "connection"),
])
def test_bad_input_names_parameter_and_writes_nothing(tmp_path, name, parameter):
    assert_refused(name, parameter, tmp_path)


def test_bad_python_arguments():
    with pytest.raises(ParameterError, match="^units:"):
        resistor(0.35, 1.75, 2.0)
    with pytest.raises(ParameterError, match="^units:"):
        resistor(0.35, 1.75, 1, resistors=2)
    with pytest.raises(ParameterError, match="^connection:"):
        resistor(0.35, 1.75, 2, connection="ladder")
    with pytest.raises(ParameterError, match="^resistors:"):
        resistor(0.35, 1.75, 2, resistors=3)
    with pytest.raises(ParameterError, match="^dummies:"):
        resistor(0.35, 1.75, 2, dummies=0)
    with pytest.raises(ParameterError, match="^w:"):
        resistor("wide", 1.75, 2)


def test_just_inside_the_limits():
    resistor(0.35, 0.51, 1)
    resistor(5.73, 0.51, 2, "parallel", 2)


# schematic and layout views agree
def _equivalent(lines, first, second):
    """Resistance between two nets, each unit counted as 1 Ohm."""
    edges = [line.split()[1:3] for line in lines]
    nets, grown = {first}, True
    while grown:
        reached = {net for edge in edges if nets & set(edge) for net in edge}
        grown = not reached <= nets
        nets |= reached
    edges = [edge for edge in edges if nets & set(edge)]
    nets = sorted(nets)
    index = {net: number for number, net in enumerate(nets)}
    laplacian = np.zeros((len(nets), len(nets)))
    for a, b in edges:
        if a != b:
            i, j = index[a], index[b]
            laplacian[i, i] += 1
            laplacian[j, j] += 1
            laplacian[i, j] -= 1
            laplacian[j, i] -= 1
    kept = [number for number in range(len(nets)) if number != index[second]]
    current = np.zeros(len(kept))
    current[kept.index(index[first])] = 1
    volts = np.linalg.solve(laplacian[np.ix_(kept, kept)], current)
    return volts[kept.index(index[first])]


@pytest.mark.parametrize("name", SWEEP + ["res_w1p41_l2_s4_n2_d3"])
def test_spice_lists_every_unit(name):
    cell = primitives.from_name(name)
    _, params = primitives.parse_name(name)
    lines = [line for line in cell.spice().splitlines() if line.startswith("X")]
    assert len(lines) == params["units"] * params["resistors"] + 2 * params["dummies"]
    model = f"sky130_fd_pr__res_xhigh_po_{params['w']:.2f}".replace(".", "p")
    assert all(line.endswith(f" VSS {model} w={params['w']:g} l={params['l']:g}") for line in lines)
    assert sum(line.split()[1:3] == ["VSS", "VSS"] for line in lines) == 2 * params["dummies"]
    expected = params["units"] if params["connection"] == "series" else 1 / params["units"]
    for index in range(1, params["resistors"] + 1):
        assert _equivalent(lines, f"P{index}", f"N{index}") == pytest.approx(expected, rel=1e-9)


def _layout(cell, tmp_path):
    layout = kdb.Layout()
    layout.read(str(gds.write(cell.design, tmp_path / f"{cell.name}.gds")))
    return layout, layout.top_cell()


@pytest.mark.parametrize("name", SWEEP)
def test_every_port_label_is_on_metal(tmp_path, name):
    cell = primitives.from_name(name)
    layout, top = _layout(cell, tmp_path)
    found = set()
    for metal in (67, 68, 69):
        labels = layout.find_layer(kdb.LayerInfo(metal, 5))
        drawn = kdb.Region(top.shapes(layout.find_layer(kdb.LayerInfo(metal, 20))))
        if labels is None:
            continue
        for shape in top.shapes(labels).each():
            point = shape.text.trans.disp
            assert drawn.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() == 1, shape.text.string
            found.add(shape.text.string)
    assert found == set(cell.ports)


@pytest.mark.parametrize("name", SWEEP)
def test_every_body_is_drawn_once_at_its_size(tmp_path, name):
    cell = primitives.from_name(name)
    layout, top = _layout(cell, tmp_path)
    bodies = kdb.Region(top.shapes(layout.find_layer(kdb.LayerInfo(66, 13))))
    urpm = kdb.Region(top.shapes(layout.find_layer(kdb.LayerInfo(79, 20))))
    poly = kdb.Region(top.shapes(layout.find_layer(kdb.LayerInfo(66, 20))))
    assert bodies.count() == len(cell.devices)
    sizes = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in bodies.each())}
    assert sizes == {(cell.devices[0].w_nm, cell.devices[0].l_nm)}
    assert (bodies - poly).is_empty() and (poly - urpm).is_empty()


def test_names_round_trip():
    assert resistor_name(0.35, 13.585, 10) == "res_w0p35_l13p585_s10_n1"
    assert resistor_name(5.73, 0.51, 2, "parallel", 2) == "res_w5p73_l0p51_p2_n2"
    assert resistor_name(0.69, 1.5, 3, dummies=2) == "res_w0p69_l1p5_s3_n1_d2"
    assert primitives.parse_name("res_w0p69_l1p5_s3_n1_d2") == ("resistor", {
        "w": 0.69, "l": 1.5, "units": 3, "connection": "series", "resistors": 1, "dummies": 2})
    for name in SWEEP:
        assert primitives.from_name(name).name == name


# two resistors share a centroid
@pytest.mark.parametrize("name", ["res_w2p85_l6p92_s2_n2", "res_w5p73_l0p51_p2_n2", "res_w0p35_l1p75_s4_n2_d2",
                                  "res_w1p41_l2_p6_n2"])
def test_two_resistors_are_placed_symmetrically(name):
    cell = primitives.from_name(name)
    groups = [device.group for device in cell.devices]
    assert groups == groups[::-1]
    (x1, y1), (x2, y2) = cell.centroids["R1"], cell.centroids["R2"]
    assert abs(x1 - x2) < 1e-9 and abs(y1 - y2) < 1e-9


def test_one_resistor_has_one_centroid_at_the_middle():
    cell = primitives.from_name("res_w0p69_l1p5_s3_n1_d2")
    assert list(cell.centroids) == ["R1"]
    xs = [device.x_nm for device in cell.devices]
    assert cell.centroids["R1"][0] == pytest.approx((xs[0] + xs[-1]) / 2000)


# testbench deck
def _hand_unit_ohms(w, l):
    """One bar at tt and zero bias: 2 kOhm a square on the effective body, and one head resistance at each end."""
    width = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    return 2000 * (l - 0.0592) / width + 2 * 188.2 / (width + 1.41)


def _run(tmp_path, cells, subcircuits):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no kit library at {library}"
    title, rest = bench.deck(cells).split("\n", 1)
    deck = tmp_path / "resistor.sp"
    deck.write_text("\n".join([title, f".lib {library} tt", subcircuits, rest]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    values = {}
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout):
        values.setdefault(name, []).append(float(number))
    return values


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    cells = [(name, primitives.parse_name(name)[1]) for name in ["res_w2p85_l6p92_s2_n2"]]
    cells += [(standin, primitives.parse_name(name)[1]) for standin, name in [
        ("standin_over", "res_w2p85_l6p92_s2_n2"), ("standin_under", "res_w2p85_l6p92_s4_n2"),
        ("standin_past", "res_w0p35_l13p585_s10_n1"), ("standin_inside", "res_w0p69_l1p5_s3_n1_d2")]]
    subcircuits = primitives.from_name("res_w2p85_l6p92_s2_n2").spice()
    subcircuits += (ROOT / "tests" / "cases" / "resistor_standin.spice").read_text()
    return _run(tmp_path_factory.mktemp("resistor_bench"), cells, subcircuits)


def test_array_value_agrees_with_the_hand_calculation(printed):
    expected = 2 * _hand_unit_ohms(2.85, 6.92) / 1000
    for index in (1, 2):
        assert printed[f"r_kohm_res_w2p85_l6p92_s2_n2_r{index}"][0] == pytest.approx(expected, rel=1e-3)
        assert printed[f"nominal_kohm_res_w2p85_l6p92_s2_n2_r{index}"][0] == pytest.approx(expected, rel=1e-3)
        assert printed[f"error_pct_res_w2p85_l6p92_s2_n2_r{index}"][0] < 0.01


def test_error_in_both_directions(printed):
    for label, kohm in (("standin_over_r1", 10.2), ("standin_over_r2", 9.8),
                        ("standin_under_r1", 19.6), ("standin_under_r2", 20.4)):
        nominal = printed[f"nominal_kohm_{label}"][0]
        assert printed[f"r_kohm_{label}"][0] == pytest.approx(kohm, rel=1e-6)
        assert printed[f"error_pct_{label}"][0] == pytest.approx(abs(kohm / nominal - 1) * 100, rel=1e-4)


def test_error_just_past_and_just_inside_the_row(printed):
    assert 1 < printed["error_pct_standin_past_r1"][0] < 1.05
    assert 0.95 < printed["error_pct_standin_inside_r1"][0] < 1


def test_match_in_both_orders(printed):
    assert printed["match_pct_standin_over"][0] == pytest.approx(abs(10.2 / 9.8 - 1) * 100, rel=1e-4)
    assert printed["match_pct_standin_under"][0] == pytest.approx(abs(19.6 / 20.4 - 1) * 100, rel=1e-4)
    assert printed["match_pct_res_w2p85_l6p92_s2_n2"][0] < 1e-3


def test_generic_names_are_echoed_once_a_resistor(printed):
    assert len(printed["error_pct"]) == len(printed["r_kohm"]) == 2 + 2 + 2 + 1 + 1
    assert len(printed["match_pct"]) == 3


@pytest.mark.parametrize("params, error", [
    ({"w": 0.35, "l": 1.75, "units": 2, "connection": "ladder", "resistors": 1, "dummies": 1}, ParameterError),
    ({"w": 0.4, "l": 1.75, "units": 2, "connection": "series", "resistors": 1, "dummies": 1}, ParameterError),
    ({"w": 0.35, "l": 1.75, "connection": "series", "resistors": 1, "dummies": 1}, TypeError),
])
def test_deck_refuses_garbled_cells(params, error):
    with pytest.raises(error):
        bench.deck([("res_garbled", params)])
