import pytest

from barnacle import build, primitives
from barnacle.layout import gds, matching
from barnacle.primitives.mirror import mirror, name as mirror_name
from barnacle.primitives.pair import name as pair_name, pair
from barnacle.primitives import ParameterError
from helpers import assert_refused


# bad input: the error names the parameter and nothing is written
@pytest.mark.parametrize("name, parameter", [
    ("mirror_n_1x1_w0p415_l0p5_f4", "w"),
    ("mirror_p_1x1_w0p415_l0p5_f4", "w"),
    ("mirror_n_1x1_w1_l0p14_f4", "l"),
    ("mirror_n_1x1_w1_l0p34_f4", "l"),
    ("mirror_p_1x1_w1_l0p34_f4", "l"),
    ("pair_n_w1_l0p34_f4", "l"),
    ("mirror_n_1x1_w1_l0p5_f0", "fingers"),
    ("pair_n_w1_l0p5_f0", "fingers"),
    ("mirror_n_1x1_w1_l0p5_f3", "fingers"),
    ("pair_n_w1_l0p5_f6", "fingers"),
    ("mirror_x_1x1_w1_l0p5_f4", "type"),
    ("pair_q_w1_l0p5_f4", "type"),
    ("mirror_n_1x1_w1_l0p5_f2", "ratios"),
    ("mirror_n_1x1x1x1_w1_l0p5_f2", "ratios"),
    ("mirror_n_1x3_w1_l0p5_f2", "ratios"),
    ("mirror_n_1x1_w1_l0p5_f4_d0", "dummies"),
    ("mirror_n_1x1_w1_l0p505_f4", "l"),
    ("resistor_w1", "name"),
])
def test_bad_input_names_parameter_and_writes_nothing(tmp_path, name, parameter):
    assert_refused(name, parameter, tmp_path)


def test_cli_fails_on_bad_input(tmp_path, capsys):
    assert build.main(["unused.toml", "--out", str(tmp_path), "--cell", "mirror_n_1x1_w0p4_l0p5_f4"]) == 1
    assert "w:" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind", ["n", "p"])
def test_just_inside_the_limits(kind):
    mirror(kind, 0.42, 0.35, [1, 1], 4)
    pair(kind, 0.42, 0.35, 4)


def test_bad_python_arguments():
    with pytest.raises(ParameterError, match="^ratios:"):
        mirror("n", 1, 0.5, [1], 4)
    with pytest.raises(ParameterError, match="^ratios:"):
        mirror("n", 1, 0.5, "1:1", 4)
    with pytest.raises(ParameterError, match="^ratios:"):
        mirror("n", 1, 0.5, [1, 0], 4)
    with pytest.raises(ParameterError, match="^fingers:"):
        mirror("n", 1, 0.5, [1, 1], 4.0)
    with pytest.raises(ParameterError, match="^w:"):
        pair("n", "wide", 0.5, 4)


# schematic and layout views agree
@pytest.mark.parametrize("name, fingers", [
    ("mirror_n_1x1_w0p42_l0p35_f4", 2 + 8),
    ("mirror_p_1x2_w2_l1_f2", 2 + 6),
    ("mirror_n_1x1x1x1_w2p5_l1_f4", 2 + 16),
    ("pair_n_w2_l0p5_f4", 2 + 8),
    ("pair_p_w4_l1_f8_d2", 4 + 16),
])
def test_spice_lists_every_finger(name, fingers):
    cell = primitives.from_name(name)
    lines = [line for line in cell.spice().splitlines() if line.startswith("X")]
    assert len(lines) == fingers
    assert cell.spice().splitlines()[1] == f".subckt {name} {' '.join(cell.ports)}"
    primitive, params = primitives.parse_name(name)
    model = "sky130_fd_pr__nfet_01v8_lvt" if params["kind"] == "n" else "sky130_fd_pr__pfet_01v8_lvt"
    assert all(f" {model} w={params['w']:g} l={params['l']:g}" in line for line in lines)


def test_mirror_outputs_carry_their_ratio():
    cell = mirror("n", 1, 0.5, [1, 2, 4], 2, dummies=2)
    drains = {}
    for device in cell.devices:
        if device.group:
            net = device.drain if device.drain != "VSS" else device.source
            drains[net] = drains.get(net, 0) + 1
    assert drains == {"IN": 2, "OUT1": 4, "OUT2": 8}
    assert sum(1 for device in cell.devices if not device.group) == 4


def test_generator_centroids_coincide():
    for name in ["mirror_n_1x2_w1_l0p5_f2", "mirror_p_1x1x1x1_w5_l2_f4", "pair_n_w4_l1_f8"]:
        centroids = list(primitives.from_name(name).centroids.values())
        assert len(centroids) >= 2
        assert all(abs(x - centroids[0][0]) < 1e-9 and abs(y - centroids[0][1]) < 1e-9 for x, y in centroids)


def test_gds_has_labels_on_metal(tmp_path):
    import klayout.db as kdb
    cell = primitives.from_name("pair_n_w2_l0p5_f4")
    path = gds.write(cell.design, tmp_path / "pair.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    texts = set()
    for info in (kdb.LayerInfo(68, 5), kdb.LayerInfo(69, 5)):
        index = layout.find_layer(info)
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert texts == set(cell.ports)


def test_names_round_trip():
    assert mirror_name("n", 0.42, 0.35, [1, 1, 1, 1], 4) == "mirror_n_1x1x1x1_w0p42_l0p35_f4"
    assert pair_name("p", 4, 1, 8, 2) == "pair_p_w4_l1_f8_d2"
    assert primitives.parse_name("pair_p_w4_l1_f8_d2") == (
        "pair", {"kind": "p", "w": 4.0, "l": 1.0, "fingers": 8, "dummies": 2})


# common-centroid orders
@pytest.mark.parametrize("counts", [[2, 2], [1, 2], [2, 1], [2, 2, 2, 2], [1, 4], [4, 1], [2, 4, 6], [3, 2, 4]])
def test_order_is_symmetric_with_the_right_counts(counts):
    order = matching.common_centroid(counts)
    assert order == order[::-1]
    assert [order.count(index) for index in range(len(counts))] == counts


def test_order_rejects_two_odd_counts_in_either_order():
    for counts in ([1, 1], [1, 3], [3, 1], [3, 1, 2], [2, 1, 3]):
        with pytest.raises(matching.PlacementError):
            matching.common_centroid(counts)
    with pytest.raises(matching.PlacementError):
        matching.common_centroid([0, 2])


def test_interleave_in_both_orders():
    # ties go to the lower index
    assert matching.interleave([1, 3]) == [1, 0, 1, 1]
    assert matching.interleave([3, 1]) == [0, 0, 1, 0]
    assert matching.interleave([2, 2]) == [0, 1, 0, 1]
