import sys
from pathlib import Path

import pytest

from barnacle import primitives
from barnacle.checks import centroid
from barnacle.layout import gds
from barnacle.primitives import ParameterError
from barnacle.primitives.bank import bank, name as bank_name
from barnacle.tech import GRIDS
from helpers import assert_refused

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "primitives"))
import bank as bank_bench  # noqa: E402

MODEL = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}


# bad input: the error names the parameter and nothing is written
@pytest.mark.parametrize("name, parameter", [
    ("bank_n_1_w0p415_l0p5_f2", "w"),
    ("bank_p_1x1x1_w0p415_l0p5_f4", "w"),
    ("bank_n_1_w1_l0p34_f2", "l"),
    ("bank_p_1_w1_l0p34_f2", "l"),
    ("bank_n_1_w1_l0p505_f2", "l"),
    ("bank_n_1_w1_l1_f0", "fingers"),
    ("bank_n_1_w1_l1_f3", "fingers"),
    ("bank_x_1_w1_l1_f2", "type"),
    ("bank_n_0_w1_l1_f2", "ratios"),
    ("bank_n_1x0_w1_l1_f2", "ratios"),
    ("bank_n_1x1_w1_l1_f2", "ratios"),
    ("bank_n_1x1x1_w2_l1_f2", "ratios"),
    ("bank_p_1x3_w1_l1_f2", "ratios"),
    ("bank_n_1_w1_l1_f2_d0", "dummies"),
    ("bank_n__w1_l1_f2", "name"),
])
def test_bad_input_names_parameter_and_writes_nothing(tmp_path, name, parameter):
    assert_refused(name, parameter, tmp_path)


def test_bad_python_arguments():
    for ratios in ([], "1x1", None, [1, 1.5], [2, True]):
        with pytest.raises(ParameterError, match="^ratios:"):
            bank("n", 1, 1, ratios, 2)
    with pytest.raises(ParameterError, match="^fingers:"):
        bank("n", 1, 1, [1], 2.0)
    with pytest.raises(ParameterError, match="^dummies:"):
        bank("n", 1, 1, [1], 2, dummies=-1)
    with pytest.raises(ParameterError, match="^w:"):
        bank("p", "wide", 1, [1], 2)
    with pytest.raises(ParameterError, match="^type:"):
        bank("nokit", 1, 1, [1], 2)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_just_inside_the_limits(kind):
    bank(kind, 0.42, 0.35, [1], 2)
    bank(kind, 0.42, 0.35, [1, 2], 2)


def test_names_round_trip():
    cases = [("n", 0.42, 0.35, [1], 2, 1, "bank_n_1_w0p42_l0p35_f2"),
             ("n", 1, 4, [1, 4, 4], 2, 1, "bank_n_1x4x4_w1_l4_f2"),
             ("p", 2.5, 0.5, [2, 1], 4, 2, "bank_p_2x1_w2p5_l0p5_f4_d2")]
    for kind, w, l, ratios, fingers, dummies, text in cases:
        assert bank_name(kind, w, l, ratios, fingers, dummies) == text
        assert primitives.parse_name(text) == ("bank", {"kind": kind, "w": w, "l": l, "ratios": ratios,
                                                        "fingers": fingers, "dummies": dummies})
        assert primitives.from_name(text).name == text


# schematic view
@pytest.mark.parametrize("name, ports", [
    ("bank_n_1_w0p42_l0p35_f2", ["G", "S", "D1", "VSS"]),
    ("bank_n_1x4x4_w1_l4_f2", ["G", "S", "D1", "D2", "D3", "VSS"]),
    ("bank_p_1x1x1_w4_l2_f4", ["G", "S", "D1", "D2", "D3", "VDD"]),
    ("bank_p_4x1_w2_l4_f4_d2", ["G", "S", "D1", "D2", "VDD"]),
])
def test_spice_ports_and_devices(name, ports):
    cell = primitives.from_name(name)
    _, params = primitives.parse_name(name)
    lines = cell.spice().splitlines()
    assert cell.ports == ports
    assert lines[1] == f".subckt {name} {' '.join(ports)}"
    assert lines[-1] == ".ends"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 2 * params["dummies"] + sum(params["ratios"]) * params["fingers"]
    rail = ports[-1]
    drains = {}
    for fields in devices:
        drain, gate, source, body, model, w, l = fields[1:]
        assert (body, model, w, l) == (rail, MODEL[params["kind"]], f"w={params['w']:g}", f"l={params['l']:g}")
        if gate == "G":
            assert "S" in (drain, source)
            net = drain if source == "S" else source
            drains[net] = drains.get(net, 0) + 1
    assert drains == {f"D{index}": ratio * params["fingers"] for index, ratio in enumerate(params["ratios"], 1)}


def test_dummies_are_shorted_to_the_source():
    for kind, rail in (("n", "VSS"), ("p", "VDD")):
        cell = bank(kind, 1, 1, [1, 2], 2, dummies=3)
        dummies = [device for device in cell.devices if not device.group]
        assert len(dummies) == 6
        assert all((device.drain, device.source, device.gate) == ("S", "S", rail) for device in dummies)
        assert all(device.gate == "G" for device in cell.devices if device.group)


# matching
@pytest.mark.parametrize("name", ["bank_n_1x1x1_w2_l1_f4", "bank_n_1x4x4_w1_l4_f2", "bank_p_4x1_w2_l4_f4",
                                  "bank_p_1x4x4_w2_l4_f4"])
def test_generator_centroids_coincide(name):
    cell = primitives.from_name(name)
    centroids = list(cell.centroids.values())
    assert len(centroids) == len(primitives.parse_name(name)[1]["ratios"])
    assert all(abs(x - centroids[0][0]) < 1e-9 and abs(y - centroids[0][1]) < 1e-9 for x, y in centroids)
    assert cell.common_centroid


def test_single_device_centroid_by_hand():
    # dummy, two fingers of D1, dummy: the gate centroid sits two finger pitches from the first strip
    cell = bank("n", 1, 1, [1], 2)
    pitch = (1000 + GRIDS["sd_strip"]) / 1000
    assert cell.centroids == {"D1": pytest.approx((2 * pitch, 0.5), abs=1e-12)}
    assert GRIDS["sd_strip"] == 290 and 2 * pitch == pytest.approx(2.58)
    assert not cell.common_centroid


@pytest.mark.parametrize("name", ["bank_n_1x4x4_w1_l4_f2", "bank_p_1x1x1_w4_l2_f4"])
def test_gds_agrees_with_generator(tmp_path, name):
    import klayout.db as kdb
    cell = primitives.from_name(name)
    path = gds.write(cell.design, tmp_path / f"{name}.gds")
    result = centroid.check(path)
    assert result.passed
    found = {}
    for group in result.groups:
        drain = [net for net in group.nets if net != "S"]
        assert len(drain) == 1
        found[drain[0]] = result.centroid_um(group)
    assert found.keys() == cell.centroids.keys()
    for net, (x, y) in cell.centroids.items():
        assert found[net] == pytest.approx((x, y), abs=1e-6)

    layout = kdb.Layout()
    layout.read(str(path))
    texts = set()
    for info in (kdb.LayerInfo(68, 5), kdb.LayerInfo(69, 5)):
        index = layout.find_layer(info)
        if index is not None:
            texts |= {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert texts == set(cell.ports)


# testbench deck
def _cells(*names):
    return [(name, primitives.parse_name(name)[1]) for name in names]


def test_deck_compares_each_drain_with_d1_in_both_orders():
    text = bank_bench.deck(_cells("bank_n_1x4_w1_l1_f2", "bank_p_4x1_w1_l1_f2", "bank_n_1_w1_l1_f2"))
    assert "X1 g1 0 d1_1 d1_2 0 bank_n_1x4_w1_l1_f2" in text
    assert "X2 g2 vdd d2_1 d2_2 vdd bank_p_4x1_w1_l1_f2" in text
    assert "let err = abs(i(Vm1_2) / i(Vm1_1) / 4 - 1) * 100" in text
    assert "let err = abs(i(Vm2_2) / i(Vm2_1) / 0.25 - 1) * 100" in text
    assert "bank_n_1_w1_l1_f2" not in text
    assert "Iref1 vdd g1 2u" in text and "Iref2 g2 0 2u" in text
    assert text.count("Xd1_") == 2 and text.count("Xd2_") == 2
    assert "Vm1_1 half d1_1 0" in text
    assert text.count("echo ratio_error_pct = ") == 2


def test_deck_refuses_a_sweep_without_a_bank_to_compare():
    with pytest.raises(ValueError):
        bank_bench.deck([])
    with pytest.raises(ValueError):
        bank_bench.deck(_cells("bank_n_1_w1_l1_f2"))


def test_committed_deck_matches_the_generator():
    from barnacle.build import cells_of

    root = Path(__file__).resolve().parent.parent
    committed = root / "benches" / "primitives" / "bank.sp"
    sweep = ["bank_n_1_w0p42_l0p35_f2", "bank_n_1x1x1_w2_l1_f4", "bank_n_1x4x4_w1_l4_f2", "bank_p_1_w1_l1_f2",
             "bank_p_1x1x1_w4_l2_f4", "bank_p_1x4x4_w2_l4_f4"]
    names = [name for name in cells_of(str(root / "signoff" / "primitives.toml")) if name.startswith("bank_")]
    assert set(sweep) <= set(names)
    assert committed.read_text() == bank_bench.deck(_cells(*names))
