import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from barnacle import primitives
from barnacle.layout import gds
from barnacle.primitives import ParameterError
from barnacle.primitives.follower import PORTS, follower, name

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "primitives"))
import follower as bench  # noqa: E402
from helpers import assert_refused

SWEEP = ["follower_w4_l0p5_f1_lw1_ll2", "follower_w10_l0p5_f1_lw1_ll2", "follower_w10_l0p5_f2_lw1_ll2",
         "follower_w20_l0p5_f4_lw1_ll2", "follower_w10_l0p5_f1_lw2_ll2_lf4"]
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
LOAD = "sky130_fd_pr__nfet_01v8_lvt"


def read(cell, tmp_path):
    path = gds.write(cell.design, tmp_path / f"{cell.name}.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer, datatype):
        index = layout.find_layer(kdb.LayerInfo(layer, datatype))
        return kdb.Region() if index is None else kdb.Region(top.shapes(index))

    return layout, top, region


# bad input: the error names the parameter and nothing is written
@pytest.mark.parametrize("cellname, parameter", [
    ("follower_w10_l0p49_f1_lw1_ll2", "l"),
    ("follower_w10_l0p6_f1_lw1_ll2", "l"),
    ("follower_w10_l0p505_f1_lw1_ll2", "l"),
    ("follower_w0p415_l0p5_f1_lw1_ll2", "w"),
    ("follower_w0p8_l0p5_f2_lw1_ll2", "w"),
    ("follower_w3p995_l0p5_f1_lw1_ll2", "w"),
    ("follower_w7p99_l0p5_f2_lw1_ll2", "w"),
    ("follower_w100p005_l0p5_f1_lw1_ll2", "w"),
    ("follower_w10p005_l0p5_f2_lw1_ll2", "w"),
    ("follower_w10_l0p5_f0_lw1_ll2", "fingers"),
    ("follower_w10_l0p5_f1_lw1_ll0p34", "load_l"),
    ("follower_w10_l0p5_f1_lw0p415_ll2", "load_w"),
    ("follower_w10_l0p5_lw1_ll2", "name"),
    ("follower_w10_l0p5_f1_lw1_ll2_lf0", "load_fingers"),
    ("follower_w10_l0p5_f1_lw1_ll2_lf1", "load_fingers"),
    ("follower_w10_l0p5_f1_lw1_ll2_lf3", "load_w"),
    ("follower_w10_l0p5_f1_lw1_ll2_lf4", "load_w"),
])
def test_bad_input_names_parameter_and_writes_nothing(tmp_path, cellname, parameter):
    assert_refused(cellname, parameter, tmp_path)


def test_kit_minimum_is_named():
    with pytest.raises(ParameterError, match="^w: .*below the kit's 0.42 um for sky130_fd_pr__nfet_03v3_nvt"):
        follower(0.415, 0.5, 1, 1, 2)
    with pytest.raises(ParameterError, match="^l: .*below the kit's 0.5 um"):
        follower(10, 0.49, 1, 1, 2)


@pytest.mark.parametrize("fingers", [0, -1, 2.0, 1.5, "2", True])
def test_bad_fingers(fingers):
    with pytest.raises(ParameterError, match="^fingers:"):
        follower(10, 0.5, fingers, 1, 2)


def test_just_inside_the_limits():
    follower(4, 0.5, 1, 0.42, 0.35)
    follower(8, 0.59, 2, 1, 2)
    follower(100, 0.5, 1, 1, 2)


# schematic and layout views agree
@pytest.mark.parametrize("cellname", SWEEP)
def test_spice_lists_exactly_the_devices(cellname):
    cell = primitives.from_name(cellname)
    _, params = primitives.parse_name(cellname)
    lines = cell.spice().splitlines()
    assert lines[1] == f".subckt {cellname} IN OUT BIAS VDD VSS"
    devices = [line.split()[1:] for line in lines if line.startswith("X")]
    finger = params["w"] / params["fingers"]
    native = [f"VDD IN OUT VSS {NATIVE} w={finger:g} l={params['l']:g}".split()] * params["fingers"]
    fingers = params.get("load_fingers", 1)
    load = [f"OUT BIAS VSS VSS {LOAD} w={params['load_w'] / fingers:g} l={params['load_l']:g}".split(),
            f"VSS BIAS OUT VSS {LOAD} w={params['load_w'] / fingers:g} l={params['load_l']:g}".split()]
    # the load's fingers alternate their drain and source
    load = [load[k % 2] for k in range(fingers)]
    assert sorted(devices) == sorted(native + load)


@pytest.mark.parametrize("cellname", SWEEP)
def test_every_port_is_labelled_on_its_metal(tmp_path, cellname):
    cell = primitives.from_name(cellname)
    layout, top, region = read(cell, tmp_path)
    found = {}
    for metal in (68, 69):
        index = layout.find_layer(kdb.LayerInfo(metal, 5))
        if index is None:
            continue
        drawn = region(metal, 20)
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = kdb.Point(shape.text.x, shape.text.y)
                assert not drawn.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).is_empty()
                found[shape.text.string] = metal
    assert set(found) == set(PORTS)
    assert found["VSS"] == 68


@pytest.mark.parametrize("cellname", SWEEP)
def test_native_gates_lie_inside_the_thick_oxide(tmp_path, cellname):
    cell = primitives.from_name(cellname)
    _, _, region = read(cell, tmp_path)
    gates = region(66, 20) & region(65, 20)
    hvi = region(75, 20)
    native = gates.interacting(region(81, 60))
    thin = gates - native
    fingers = primitives.parse_name(cellname)[1]["fingers"]
    assert native.count() == fingers
    assert (native - hvi).is_empty()
    assert (native - region(125, 20)).is_empty()
    assert (native - region(125, 44)).is_empty()
    assert thin.count() == primitives.parse_name(cellname)[1]["load_fingers"] and (thin & hvi).is_empty()
    # no diffusion or tap straddles the hvi edge (hvdifftap.21)
    active = region(65, 20) + region(65, 44)
    assert (active.interacting(hvi) - hvi).is_empty()


def test_centroids_match_the_gates_in_the_gds(tmp_path):
    cell = primitives.from_name("follower_w20_l0p5_f4_lw1_ll2")
    _, _, region = read(cell, tmp_path)
    gates = region(66, 20) & region(65, 20)
    native = gates.interacting(region(81, 60))
    thin = gates - native
    for key, part in (("native", native), ("load", thin)):
        boxes = [polygon.bbox() for polygon in part.each()]
        area = sum(box.area() for box in boxes)
        x = sum(box.center().x * box.area() for box in boxes) / area / 1000
        y = sum(box.center().y * box.area() for box in boxes) / area / 1000
        assert cell.centroids[key] == pytest.approx((x, y), abs=0.001)


def test_names_round_trip():
    assert name(10, 0.5, 2, 1, 2) == "follower_w10_l0p5_f2_lw1_ll2"
    assert primitives.parse_name("follower_w2p5_l0p55_f1_lw0p42_ll0p35") == (
        "follower", {"w": 2.5, "l": 0.55, "fingers": 1, "load_w": 0.42, "load_l": 0.35, "load_fingers": 1})
    assert name(10, 0.5, 1, 2, 2, 4) == "follower_w10_l0p5_f1_lw2_ll2_lf4"
    assert primitives.parse_name("follower_w10_l0p5_f1_lw4_ll2_lf8")[1]["load_fingers"] == 8
    for cellname in SWEEP:
        assert primitives.from_name(cellname).name == cellname


# testbench deck
def test_deck_prints_each_figure_once_per_cell():
    cells = [(cellname, primitives.parse_name(cellname)[1]) for cellname in SWEEP[:2]]
    text = bench.deck(cells)
    for figure in ("shift_v", "gain"):
        assert len(re.findall(rf"^echo {figure} = ", text, re.M)) == 2
        for cellname in SWEEP[:2]:
            assert len(re.findall(rf"^echo {figure}_{cellname} = ", text, re.M)) == 1
    assert "Xd2 b2 b2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2" in text
    assert f"X2 in o2 b2 vdd 0 {SWEEP[1]}" in text


def test_deck_refuses_missing_or_garbled_cells():
    with pytest.raises(ValueError):
        bench.deck([])
    with pytest.raises(KeyError):
        bench.deck([("follower_w10_l0p5_f1", {"w": 10.0, "l": 0.5, "fingers": 1})])


def test_committed_deck_is_generated_from_the_configuration():
    from barnacle.build import cells_of

    names = [name for name in cells_of(str(ROOT / "signoff" / "primitives.toml")) if name.startswith("follower_")]
    assert set(SWEEP) <= set(names)
    cells = [(cellname, primitives.parse_name(cellname)[1]) for cellname in names]
    assert (ROOT / "benches" / "primitives" / "follower.sp").read_text() == bench.deck(cells)


def ngspice(tmp_path, cell, body, tag):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    subckt = tmp_path / f"{cell.name}.spice"
    subckt.write_text(cell.spice())
    deck = tmp_path / f"{tag}.sp"
    deck.write_text(f"* {tag}\n.lib {library} tt\n.param vdd=1.2\n.include {subckt}\n" + body)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stderr
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def test_deck_figures_agree_with_a_dc_sweep(tmp_path):
    """The deck's shift and ac gain against a dc sweep of IN on the schematic, tt 1.2 V."""
    cellname = "follower_w10_l0p5_f1_lw1_ll2"
    cell = primitives.from_name(cellname)
    params = primitives.parse_name(cellname)[1]
    figures = ngspice(tmp_path, cell, bench.deck([(cellname, params)]).split("\n", 1)[1], "bench")
    sweep = "\n".join([
        "Vdd vdd 0 1.2", "Vin in 0 0.6", "Ib vdd b 1u",
        f"Xd b b 0 0 sky130_fd_pr__nfet_01v8_lvt w={params['load_w']:g} l={params['load_l']:g}",
        f"X1 in o b vdd 0 {cellname}",
        ".control", "dc Vin 0.59 0.61 0.01",
        "let slope = (v(o)[2] - v(o)[0]) / 0.02", "let shift = v(o)[1] - 0.6",
        "echo slope = $&slope", "echo shift = $&shift", ".endc", ".end", ""])
    second = ngspice(tmp_path, cell, sweep, "sweep")
    assert 0.1 < figures["shift_v"] < 0.35
    assert figures["shift_v"] == pytest.approx(second["shift"], abs=1e-4)
    assert 0.5 < figures["gain"] < 1.0
    assert figures["gain"] == pytest.approx(second["slope"], rel=0.01)
