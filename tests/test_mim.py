import importlib.util
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from barnacle import primitives
from barnacle.layout import gds
from barnacle.primitives import ParameterError
from barnacle.primitives.mim import array_shape, assignment, axis, capacitance_ff, mim, name as mim_name
from barnacle.tech import GRIDS, LAYERS
from helpers import assert_refused

MODEL = "sky130_fd_pr__cap_mim_m3_1"


# bad input: the error names the parameter and nothing is written
@pytest.mark.parametrize("name, parameter", [
    ("mim_4x4_w1p995_l2", "w"),
    ("mim_4x4_w2_l1p995", "l"),
    ("mim_1_w30p005_l12", "w"),
    ("mim_1_w12_l30p005", "l"),
    ("mim_1_w12p002_l12", "w"),
    ("mim_0_w12_l12", "units"),
    ("mim_4x0_w2_l2_ring", "units"),
    ("mim_0x4_w2_l2_ring", "units"),
    ("mim_4x6_w2_l2_ring", "units"),
    ("mim_6x4_w2_l2_ring", "units"),
    ("mim_3x3_w2_l2_ring", "units"),
    ("mim_5x5_w2_l2", "units"),
    ("mim_4x4x4_w2_l2", "units"),
    ("mim_4x4_w2", "name"),
])
def test_bad_input_names_parameter_and_writes_nothing(tmp_path, name, parameter):
    assert_refused(name, parameter, tmp_path)


def test_bad_python_arguments():
    with pytest.raises(ParameterError, match="^units:"):
        mim([], 2, 2)
    with pytest.raises(ParameterError, match="^units:"):
        mim(4.0, 2, 2)
    with pytest.raises(ParameterError, match="^units:"):
        mim([True, True], 2, 2)
    with pytest.raises(ParameterError, match="^units:"):
        mim("4x4", 2, 2)
    with pytest.raises(ParameterError, match="^w:"):
        mim([4, 4], "wide", 2)
    with pytest.raises(ParameterError, match="^ring:"):
        mim([4, 4], 2, 2, ring="yes")


def test_just_inside_the_limits():
    mim([2, 2], 2, 2)
    mim([4, 4], 2, 2, ring=True)
    mim(1, 30, 30)
    mim([1], 2, 30, ring=True)


# array shapes, the pair's order and its straps
@pytest.mark.parametrize("total, shape", [
    (1, (1, 1)), (6, (2, 3)), (7, (1, 7)), (8, (2, 4)), (12, (3, 4)), (16, (4, 4)), (20, (4, 5)), (36, (6, 6)),
])
def test_array_shape(total, shape):
    assert array_shape(total) == shape


@pytest.mark.parametrize("units", [2, 4, 6, 8, 10, 12, 14, 18])
def test_pair_order_is_point_symmetric(units):
    rows, columns, order = assignment([units, units])
    assert Counter(order.values()) == {0: units, 1: units}
    for (row, column), cap in order.items():
        assert order[rows - 1 - row, columns - 1 - column] == cap
    # every row and every column holds both capacitors
    assert all({order[row, column] for column in range(columns)} == {0, 1} for row in range(rows))
    assert all({order[row, column] for row in range(rows)} == {0, 1} for column in range(columns))


@pytest.mark.parametrize("count", [1, 2, 3, 4, 5, 6, 7, 8])
@pytest.mark.parametrize("offset", [0, 1])
def test_pair_straps_split_evenly(count, offset):
    side = axis(count, offset, 5000, 1480, 440, 400, 2)
    caps = Counter(cap for pairs in side.straps.values() for cap, _ in pairs)
    assert caps[0] == caps[1]
    # the two edge gaps go to different capacitors
    assert {cap for cap, _ in side.straps[-1]} | {cap for cap, _ in side.straps[count - 1]} == {0, 1}
    # every unit of either capacitor reaches a strap of its own in a gap next to it
    for index in range(count):
        for cap in (0, 1):
            gap, edge = side.reaches(index, cap)
            assert gap in (index - 1, index)
            low = side.unit(index)
            assert edge >= low + side.size if gap == index else edge + GRIDS["mim_strap"] <= low
    # units sit symmetrically about the array's centre
    middle = side.starts[0] + side.starts[-1]
    assert all(start + end == middle for start, end in zip(side.starts, reversed(side.starts)))


def test_two_units_that_share_a_gap_reach_different_straps_in_it():
    side = axis(4, 1, 2000, 1480, 440, 400, 2)
    assert side.centre == 1
    assert [cap for cap, _ in side.straps[1]] == [1, 0]
    assert side.reaches(1, 1) == (1, side.straps[1][0][1])
    assert side.reaches(2, 0) == (1, side.straps[1][1][1])
    assert side.straps[1][1][1] - side.straps[1][0][1] == GRIDS["mim_strap"] + 400


# schematic and layout views agree
def _units(cell):
    return [line.split() for line in cell.spice().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("name, caps, units, dummies", [
    ("mim_4x4_w2_l2_ring", ["C1", "C2"], 4, 16),
    ("mim_8x8_w24p85_l24p85_ring", ["C1", "C2"], 8, 20),
    ("mim_6x6_w2_l3", ["C1", "C2"], 6, 0),
    ("mim_1_w12_l12", ["C"], 1, 0),
    ("mim_3_w8_l5_ring", ["C"], 3, 12),
])
def test_spice_lists_every_unit_top_plate_first(name, caps, units, dummies):
    cell = primitives.from_name(name)
    lines = _units(cell)
    params = primitives.parse_name(name)[1]
    assert cell.spice().splitlines()[1] == f".subckt {name} {' '.join(cell.ports)}"
    assert len(lines) == len(caps) * units + dummies
    assert all(line[3:] == [MODEL, f"w={params['w']:g}", f"l={params['l']:g}"] for line in lines)
    for cap in caps:
        members = [line for line in lines if line[0].startswith(f"X{cap}_")]
        assert len(members) == units
        assert {tuple(line[1:3]) for line in members} == {("T" + cap[1:], "B" + cap[1:])}
    assert all(line[1:3] == ["VSS", "VSS"] for line in lines if line[0].startswith("XD"))


def _read(cell, tmp_path):
    path = gds.write(cell.design, tmp_path / f"{cell.name}.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def _region(layout, top, name, purpose="drawing"):
    index = layout.find_layer(*LAYERS[name][purpose])
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))


def _texts(layout, top, name):
    index = layout.find_layer(*LAYERS[name]["label"])
    return kdb.Texts() if index is None else kdb.Texts(top.begin_shapes_rec(index))


def plates_from_gds(layout, top):
    """(top net, bottom net, centre x um, centre y um) of every capm, traced through the drawn layers.

    via3 over capm lands on the top plate and via3 elsewhere joins met3 to met4,
    which is how Magic reads the device.
    """
    capm = _region(layout, top, "capm")
    via3 = _region(layout, top, "via3")
    layers = {"capm": capm, "met3": _region(layout, top, "met3"), "met4": _region(layout, top, "met4"),
              "via3_top": via3 & capm, "via3": via3 - capm}
    l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
    for name, region in layers.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, via, upper in (("capm", "via3_top", "met4"), ("met3", "via3", "met4")):
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    for name in ("met3", "met4"):
        texts = _texts(layout, top, name)
        l2n.register(texts, name + "_label")
        l2n.connect(layers[name], texts)
    l2n.extract_netlist()

    def net_name(region, layer):
        nets = {l2n.probe_net(layers[layer], polygon.bbox().center()) for polygon in region.each()}
        names = {net.name if net is not None and net.name else "?" for net in nets}
        assert len(names) == 1, names
        return names.pop()

    plates = []
    for polygon in capm.each():
        box = polygon.bbox()
        inside = kdb.Region(box)
        centre = box.center().to_dtype(layout.dbu)
        plates.append((net_name(inside, "capm"), net_name(layers["met3"] & inside, "met3"), centre.x, centre.y))
    return plates


@pytest.mark.parametrize("name", ["mim_4x4_w2_l2_ring", "mim_6x6_w2_l3", "mim_3_w8_l5_ring", "mim_1_w10_l10"])
def test_gds_plates_match_the_spice(tmp_path, name):
    cell = primitives.from_name(name)
    layout, top = _read(cell, tmp_path)
    plates = plates_from_gds(layout, top)
    assert Counter((top_net, bottom) for top_net, bottom, _, _ in plates) == \
        Counter(tuple(line[1:3]) for line in _units(cell))


def test_gds_has_every_port_labelled_on_metal(tmp_path):
    for name in ["mim_4x4_w2_l2_ring", "mim_1_w10_l10"]:
        cell = primitives.from_name(name)
        layout, top = _read(cell, tmp_path)
        found = []
        for metal in ("met3", "met4"):
            drawn = _region(layout, top, metal)
            for text in _texts(layout, top, metal).each():
                spot = kdb.Region(kdb.Box(text.position(), text.position()).enlarged(1))
                assert not drawn.interacting(spot).is_empty()
                found.append(text.string)
        assert sorted(found) == sorted(cell.ports)


def test_names_round_trip():
    assert mim_name([8, 8], 24.85, 24.85, True) == "mim_8x8_w24p85_l24p85_ring"
    assert mim_name(1, 12, 12) == "mim_1_w12_l12"
    assert primitives.parse_name("mim_8x8_w24p85_l24p85_ring") == (
        "mim", {"units": [8, 8], "w": 24.85, "l": 24.85, "ring": True})
    assert primitives.parse_name("mim_1_w12_l12") == ("mim", {"units": [1], "w": 12.0, "l": 12.0, "ring": False})
    for name in ["mim_4x4_w2_l2_ring", "mim_1_w15p65_l15p65", "mim_3_w8_l5"]:
        assert primitives.from_name(name).name == name


@pytest.mark.parametrize("name", ["mim_2x2_w2_l2", "mim_4x4_w2_l2_ring", "mim_6x6_w2_l3",
                                  "mim_8x8_w24p85_l24p85_ring"])
def test_generator_centroids_coincide_and_agree_with_the_gds(tmp_path, name):
    cell = primitives.from_name(name)
    (x1, y1), (x2, y2) = cell.centroids["C1"], cell.centroids["C2"]
    assert abs(x1 - x2) < 1e-9 and abs(y1 - y2) < 1e-9
    if "24p85" in name:
        return
    layout, top = _read(cell, tmp_path)
    plates = plates_from_gds(layout, top)
    for cap, (x, y) in cell.centroids.items():
        members = [(px, py) for top_net, _, px, py in plates if top_net == "T" + cap[1:]]
        assert abs(sum(px for px, _ in members) / len(members) - x) < 1e-6
        assert abs(sum(py for _, py in members) / len(members) - y) < 1e-6


def test_single_capacitor_centroid_is_its_plate():
    cell = mim(1, 12, 10)
    assert list(cell.centroids) == ["C"]
    unit = cell.devices[0]
    assert cell.centroids["C"] == (unit.x_nm / 1000, unit.y_nm / 1000)


# capacitance from the kit's constants
def test_capacitance_by_hand():
    # 2 fF/um^2 over the plate grown by 0.15 um in each direction
    assert capacitance_ff(12, 12) == pytest.approx(2 * 12.15 * 12.15, rel=1e-12)
    assert capacitance_ff(12, 8) == pytest.approx(2 * 12.15 * 8.15, rel=1e-12)
    assert capacitance_ff(8, 12) == pytest.approx(2 * 8.15 * 12.15, rel=1e-12)
    assert capacitance_ff(24.85, 24.85, 8) == pytest.approx(10000, rel=1e-12)
    assert capacitance_ff(12, 12) != pytest.approx(2 * 12 * 12, rel=1e-3)


def _ngspice(tmp_path, body, spice_files):
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    title, rest = body.split("\n", 1)
    includes = "".join(f'.include "{path}"\n' for path in spice_files)
    deck = tmp_path / "deck.sp"
    deck.write_text(f'{title}\n.lib "{library}" tt\n{includes}{rest}')
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stderr
    assert not re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M), run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def test_capacitance_in_ngspice(tmp_path):
    cell = mim(1, 12, 12)
    (tmp_path / "cell.spice").write_text(cell.spice())
    figures = _ngspice(tmp_path, f"""* mim_1_w12_l12 capacitance
Xdut t b {cell.name}
Vt t 0 dc 0 ac 1
Vb b 0 0
.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance = imag(-i(Vt)) / (2 * pi * 1e6) * 1e15
echo capacitance_ff = $&capacitance
.endc
.end
""", [tmp_path / "cell.spice"])
    assert figures["capacitance_ff"] == pytest.approx(capacitance_ff(12, 12), rel=1e-4)


def _bench():
    path = Path(__file__).parent.parent / "benches/primitives/mim.py"
    spec = importlib.util.spec_from_file_location("mim_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_reads_the_schematic_values_and_a_short_capacitor(tmp_path):
    # C2 of the first pair and C1 of the second lose a unit each
    shorts = {"mim_4x4_w2_l2_ring": "XC2_3 T2 B2", "mim_2x2_w2_l2": "XC1_1 T1 B1"}
    names = ["mim_4x4_w2_l2_ring", "mim_2x2_w2_l2", "mim_1_w10_l10"]
    files = []
    for name in names:
        text = primitives.from_name(name).spice()
        if name in shorts:
            assert shorts[name] in text
            text = text.replace(shorts[name], "* " + shorts[name])
        files.append(tmp_path / f"{name}.spice")
        files[-1].write_text(text)
    deck = _bench().deck([(name, primitives.parse_name(name)[1]) for name in names])
    figures = _ngspice(tmp_path, deck, files)
    assert figures["extra_pct_mim_4x4_w2_l2_ring_C1"] == pytest.approx(0, abs=1e-6)
    assert figures["extra_pct_mim_4x4_w2_l2_ring_C2"] == pytest.approx(-25, abs=1e-4)
    assert figures["ratio_error_pct_mim_4x4_w2_l2_ring"] == pytest.approx(100 / 3, rel=1e-5)
    assert figures["extra_pct_mim_2x2_w2_l2_C1"] == pytest.approx(-50, abs=1e-4)
    assert figures["ratio_error_pct_mim_2x2_w2_l2"] == pytest.approx(50, rel=1e-5)
    assert figures["extra_pct_mim_1_w10_l10_C"] == pytest.approx(0, abs=1e-6)
