"""Biquad netlist: pins, the Fig. 2 connection, the taps and the ideal-matrix form."""

from dataclasses import replace

import pytest

from barnacle import blocks, build
from barnacle.blocks import biquad, fdccii
from barnacle.primitives import ParameterError

PIN_TABLE = ["IN", "LP", "BP", "HP", "VCM", "IBIAS", "VDD", "VSS"]
# node of each conveyor pin in the rebuilt Fig. 2 (the filter's own document, "Connection")
FIG2 = {"Y1": "b", "Y2": "a", "Y3": "a", "Y4": "b", "XA": "IN", "XB": "xb",
        "ZAN": "a", "ZBP": "b", "ZBN": "a", "ZBPC": "BP", "ZANC": "HP", "ZBNC": "HP"}


def top(design):
    text = biquad.subckt(design)
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "biquad"] and lines[-1] == [".ends"]
    return lines[0][2:], {words[0]: words[1:] for words in lines[1:-1] if not words[0].startswith(".")}


def conveyor_pins(design):
    _, parts = top(design)
    words = parts["Xconveyor"]
    return dict(zip(fdccii.ports(biquad.conveyor_design()), words[:-1])), words[-1]


def test_ports_follow_the_pin_table():
    ports, _ = top(biquad.Filter())
    assert ports == PIN_TABLE


def test_conveyor_is_wired_as_fig2():
    pins, cell = conveyor_pins(biquad.Filter())
    assert cell == "fdccii_nozap"
    for pin, node in FIG2.items():
        assert pins[pin] == node, pin
    assert {pins[name] for name in ("IBIAS", "VDD", "VSS")} == {"IBIAS", "VDD", "VSS"}


def test_passives_sit_where_the_filter_needs_them():
    design = biquad.Filter()
    _, parts = top(design)
    assert parts["Xresistors"] == ["IN", "LP", "xb", "VCM", "VSS", design.resistors]
    # C1 on node b and C2 on node a, each through its lead resistor, bottom plates on VSS
    assert parts["Xcapacitors"] == ["c1_top", "VSS", "c2_top", "VSS", "VSS", design.capacitors]
    assert parts["Xnode_b_lead"][:2] == ["b", "c1_top"]
    assert parts["Xnode_a_lead"][:2] == ["a", "c2_top"]
    assert parts["Xnode_a_cap"][:2] == ["a", "VSS"]
    assert parts["Xlp_hold"][:2] == ["LP", "VCM"]


def test_lp_hold_is_near_one_megohm():
    # 10 bars of 13.5 um at 0.35 um; one bar measured 123.7 kOhm at 16.8 um (tt), about 7.2 kOhm/um plus ends
    name = biquad.Filter().lp_hold
    bars, length = 10, 13.5
    assert name == "res_w0p35_l13p5_s10_n1"
    estimate = bars * (2.7e3 + (123.7e3 - 2.7e3) / 16.8 * length)
    assert 0.95e6 < estimate < 1.05e6


def test_a_tap_left_off_hp_is_held_at_vcm():
    _, parts = top(replace(biquad.Filter(), hp_taps=("ZANC",)))
    assert parts["Vzbnc"] == ["hp_bnc", "VCM", "0"]
    pins, _ = conveyor_pins(replace(biquad.Filter(), hp_taps=("ZANC",)))
    assert pins["ZBNC"] == "hp_bnc" and pins["ZANC"] == "HP"


@pytest.mark.parametrize("taps", [(), ("ZANC", "ZANC"), ("ZAP",), "ZANC", None])
def test_bad_tap_sets_are_refused(taps):
    with pytest.raises(ParameterError) as error:
        biquad.subckt(replace(biquad.Filter(), hp_taps=taps))
    assert error.value.parameter == "hp_taps"


def test_unknown_conveyor_is_refused():
    with pytest.raises(ParameterError) as error:
        biquad.subckt(replace(biquad.Filter(), conveyor="nokit_conveyor"))
    assert error.value.parameter == "conveyor"


def test_ideal_form_swaps_the_conveyor_and_drops_the_leads():
    text = biquad.subckt(biquad.Filter().ideal())
    lines = [line.split() for line in text.splitlines()]
    conveyor = next(words for words in lines if words and words[0] == "Nconveyor")
    order = fdccii.INPUTS + fdccii.OUTPUTS + ["IBIAS", "VDD", "VSS"]
    pins = dict(zip(order, conveyor[1:-1]))
    assert conveyor[-1] == "fdccii_ideal_matrix"
    assert pins["ZAP"] == "VCM"
    for pin, node in FIG2.items():
        expected = {"a": "a", "b": "b"}.get(node, node)
        assert pins[pin] == expected, pin
    assert [".model", "fdccii_ideal_matrix", "fdccii_ideal"] in lines
    for name in ("Xnode_a_lead", "Xnode_b_lead", "Xnode_a_cap", "Xconveyor"):
        assert not any(words and words[0] == name for words in lines)
    assert any(words[:3] == ["Xcapacitors", "b", "VSS"] for words in lines)


def test_schematic_defines_every_cell_once_and_no_multiplier():
    text = blocks.schematic("biquad")
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(names) == len(set(names))
    assert names[-1] == "biquad"
    for cell in biquad.cells(biquad.Filter()) + ["fdccii_nozap"]:
        assert cell in names
    assert " m=" not in text.lower()


def test_build_writes_the_ideal_form_apart(tmp_path):
    build.build("biquad", tmp_path, "ideal")
    build.build("biquad", tmp_path)
    assert "Nconveyor" in (tmp_path / "spice" / "ideal" / "biquad.spice").read_text()
    assert "Xconveyor" in (tmp_path / "spice" / "biquad.spice").read_text()


def test_ideal_form_of_a_conveyor_alone_is_refused():
    with pytest.raises(ParameterError):
        blocks.schematic("fdccii", ideal=True)


def test_configuration_conveyor_is_checked(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[vars]\nconveyor = "behavioural"\n')
    with pytest.raises(ParameterError):
        build.conveyor_of(config)
    config.write_text('[vars]\nconveyor = "ideal"\n')
    assert build.conveyor_of(config) == "ideal"
