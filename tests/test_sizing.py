"""Sizing of the conveyor from the budget."""

import math
from dataclasses import replace

import pytest

from barnacle.primitives.base import ParameterError
from barnacle.sizing import conveyor as sizing


@pytest.fixture(scope="module")
def chosen():
    return sizing.size(sizing.CHOSEN)


@pytest.fixture(scope="module")
def first():
    return sizing.size(sizing.FIRST)


def test_first_sizes(first):
    assert (first.nout.width, first.nout.l) == (4.0, 2.0)
    assert (first.pout.width, first.pout.l) == (19.0, 2.0)
    assert first.pair.w * first.pair.fingers == 8.0
    assert first.fold_n == first.nout and first.fold_p == first.pout
    # the replica carries one 1 uA unit at the outputs' density: 19 um at 2 uA is 9.5 um at 1 uA
    assert first.iq_replica.width == pytest.approx(9.5)
    assert (first.input_stage, first.bp_direct, first.nout_b) == ("mirror", False, None)


def test_chosen_sizes(chosen, first):
    # the first version's W/L at L 1 um, both ports alike
    assert (chosen.nout.width, chosen.nout.l) == (2.0, 1.0)
    assert (chosen.pout.width, chosen.pout.l) == (9.5, 1.0)
    assert chosen.nout_b is None and chosen.pout_b is None
    assert chosen.fold_n == chosen.nout and chosen.fold_p == chosen.pout
    assert (chosen.nq_replica.w, chosen.nq_replica.l) == (first.nq_replica.w / 2, 1.0)
    assert (chosen.input_stage, chosen.bp_direct, chosen.iq_source) == ("folded", True, "servo")
    assert chosen.pair == first.pair and chosen.iq_replica == first.iq_replica


def test_port_b_idles_at_its_own_current(chosen):
    wider = sizing.size(replace(sizing.CHOSEN, port_b_iq=2.5e-6))
    assert (wider.nout_b.width, wider.nout_b.l) == (2.5, 1.0)
    assert (wider.pout_b.width, wider.pout_b.l) == pytest.approx((11.88, 1.0))
    assert sizing.port_iq(sizing.CHOSEN, wider, "B") == pytest.approx(2.5e-6)
    assert sizing.port_iq(sizing.CHOSEN, wider, "A") == pytest.approx(2e-6)
    assert sizing.port_iq(sizing.CHOSEN, chosen, "B") == pytest.approx(2e-6)


def test_l_x_against_hand_calculation(first):
    chosen = first
    # ss 1.08 V, 27 C, read off the tables: NMOS 4/2 at 2 uA gm 33.2 uS, cgg 41.0 fF; PMOS 19/2 at
    # 2 uA gm 27.6 uS, cgg 116.6 fF; pair side 8/4 at 1 uA gm 19.64 uS; follower gain 0.869;
    # servo pair side 2/1 at 0.5 uA cgg 9.84 fF
    c_loop = 3 * 41.0e-15 + 9.84e-15 + 30e-15
    cc = 4 * (15.65e-6) ** 2 * 2e-3
    coupling = 0.869 * cc / (cc + 3 * 116.6e-15 + 20e-15)
    gm_out = 33.2e-6 + coupling * 27.6e-6
    l_x = c_loop / (gm_out * 19.64e-6 * 0.869)
    assert l_x == pytest.approx(179e-6, rel=0.01)
    estimate = sizing.estimate(sizing.FIRST, chosen, sizing.SIDE)
    assert estimate.l_x == pytest.approx(l_x, rel=0.02)
    assert estimate.c_loop == pytest.approx(c_loop, rel=0.02)
    # port A without ZAP carries two output-type gates, not three
    nozap = chosen.with_outputs([name for name in chosen.outputs if name != "ZAP"])
    port_a = sizing.estimate(sizing.FIRST, nozap, sizing.SIDE, "A")
    assert port_a.c_loop == pytest.approx(2 * 41.0e-15 + 9.84e-15 + 30e-15, rel=0.02)
    assert sizing.estimate(sizing.FIRST, chosen, sizing.SIDE, "A").l_x == pytest.approx(estimate.l_x)


def test_first_supply_count_by_hand(first):
    chosen = first
    # IBIAS 1, cascode bias 1, replica diode and copy 2, six followers 6, four tails 8, two buffers 4,
    # two servos 2, and 2 uA for each of 15 class-AB branches: port A output, ZAP and two fold inputs, ZAN, ZANC (6); port B
    # output, ZBP, two fold inputs, ZBN, ZBNC, the BP tap's diode and ZBPC (8), and the fold diode
    # of the BP tap's second mirror (1)
    branches = sizing.count(sizing.FIRST, chosen)
    assert sum(branches.values()) == pytest.approx(54e-6)
    assert branches["folds"] == pytest.approx(14e-6)


def test_supply_count_by_hand(chosen):
    # IBIAS 1, cascode bias 1, replica 2, followers 6, tails 8, buffers 4, servos 2, fold sources 1 + 4 x 1,
    # port A's output, ZAP and fold inputs 3 x 2, port B's output, ZBP, ZBPC and fold inputs 4 x 2,
    # folds 3 x 2 + 3 x 2, no BP tap
    branches = sizing.count(sizing.CHOSEN, chosen)
    assert sum(branches.values()) == pytest.approx(55e-6)
    assert branches["folds"] == pytest.approx(12e-6)
    assert branches["class-AB outputs and copies"] == pytest.approx(14e-6)
    assert branches["fold sources"] == pytest.approx(5e-6)
    assert branches["BP tap"] == 0


def test_count_follows_outputs(chosen, first):
    for design, budget, total in ((first, sizing.FIRST, 52e-6), (chosen, sizing.CHOSEN, 53e-6)):
        without = design.with_outputs([name for name in design.outputs if name != "ZAP"])
        assert sum(sizing.count(budget, without).values()) == pytest.approx(total)


@pytest.mark.parametrize("version", ["first", "chosen"])
def test_peak_gates_held(version, request):
    gn, gn_max, gp, gp_min = sizing.peak_gates(sizing.FIRST if version == "first" else sizing.CHOSEN,
                                               request.getfixturevalue(version))
    assert gn <= gn_max
    assert gp >= gp_min


def test_pmos_one_step_narrower_misses_the_floor(first):
    narrower = replace(first, pout=replace(first.pout, w=first.pout.w - sizing.FINGER_STEP))
    _, _, gp, gp_min = sizing.peak_gates(sizing.FIRST, narrower)
    assert gp < gp_min


@pytest.mark.parametrize("total, finger", [(3.99, 1.0), (4.0, 1.0), (4.01, 1.25)])
def test_finger_width_rounds_up(total, finger):
    assert sizing.finger_width(total) == finger


def test_mismatch_of_a_half_by_hand(chosen, first):
    sigma = sizing.sigmas(sizing.FIRST, first)
    # gm/ID 16.6 at 2 uA in 4/2 um: 16.6 * 5.456 mV um * sqrt(2 / 8 um^2)
    assert sigma["half_n"] == pytest.approx(16.6 * 5.456e-3 * math.sqrt(2 / 8), rel=0.02)
    assert sigma["copy"] == pytest.approx(math.hypot(sigma["half_n"], sigma["half_p"]) / 2)
    # the same W/L at a quarter of the area: gm/ID 16.8 in 2/1 um, twice the spread
    sigma = sizing.sigmas(sizing.CHOSEN, chosen)
    assert sigma["half_n"] == pytest.approx(16.8 * 5.456e-3 * math.sqrt(2 / 2), rel=0.02)


@pytest.mark.parametrize("change, parameter", [
    ({"sigma_n": 0.0}, "sigma"),
    ({"tail": 2.5e-6}, "tail"),
    ({"buffer": 0.0}, "buffer"),
])
def test_bad_budget_refused(change, parameter):
    with pytest.raises(ParameterError) as error:
        sizing.size(replace(sizing.CHOSEN, **change))
    assert error.value.parameter == parameter


def test_unreachable_gate_floor_refused(monkeypatch):
    monkeypatch.setattr(sizing, "PMOS_GATE_FLOOR", 0.9)
    with pytest.raises(ParameterError) as error:
        sizing.size(sizing.CHOSEN)
    assert error.value.parameter == "out_l"


def test_report_prints_both_corners(capsys):
    sizing.report(sizing.CHOSEN)
    text = capsys.readouterr().out
    assert "ss 1.08 V" in text and "ff 1.2 V" in text and "total 55.0 uA" in text
    sizing.report(sizing.FIRST)
    assert "total 54.0 uA" in capsys.readouterr().out


def test_every_cell_of_the_chosen_conveyor_is_swept(chosen):
    import tomllib

    from barnacle.blocks import fdccii

    with open("signoff/primitives.toml", "rb") as handle:
        swept = set(tomllib.load(handle)["library"]["cells"])
    without = chosen.with_outputs([name for name in chosen.outputs if name != "ZAP"])
    missing = [name for name in fdccii.cells(chosen) + fdccii.cells(without) if name not in swept]
    assert not missing


@pytest.mark.parametrize("corner, sign", [(("ss", 1.08, -40), -1), (("ff", 1.2, 85), 1)])
def test_gate_gap_changes_sign_across_the_range(chosen, corner, sign):
    from barnacle.sizing.table import Table

    gap = sizing.gate_gap(sizing.CHOSEN, chosen, corner)
    assert gap * sign > 0.15
    # by hand from the same tables: gn at Iq in the NMOS output, VDD less the PMOS Vsg at Iq
    process, vdd, temp = corner
    nmos, pmos = Table.load(sizing.NMOS, process, vdd, temp), Table.load(sizing.PMOS, process, vdd, temp)
    gn = nmos.gate_voltage(2e-6 / 2.0, 1.0, vdd / 2)
    gp = vdd - pmos.gate_voltage(2e-6 / 9.5, 1.0, vdd / 2)
    assert gap == pytest.approx(gp - gn, abs=1e-9)
