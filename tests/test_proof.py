"""Proof of equations (2) to (7): limits, refused outputs, worst points, and hand-worked values."""

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from barnacle.proof import benches, compare, equations, run
from barnacle.proof.benches import BENCHES, FIG2, PASSIVES, POINTS, SKEWED, deck, frequencies
from barnacle.proof.compare import PHASE_LIMIT_DEG, ProofError, check_log, errors, fit_poles, read_response
from barnacle.proof.equations import IDEAL

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "proof"
GRID = np.array(frequencies())
W0 = 2 * math.pi * PASSIVES.f0
AT_F0 = 3 * benches.POINTS_PER_DECADE
FIG2_BENCH = next(bench for bench in BENCHES if bench.name == "fig2")


def write_response(folder, name, vector, grid, values):
    rows = [f" frequency {vector} {vector}"]
    rows += [f" {f:.12e} {value.real:.12e} {value.imag:.12e}" for f, value in zip(grid, values)]
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def write_fig2(folder, change=None):
    """Fig. 2 outputs exactly as equation (2), with change(name, values) applied to each."""
    expected = equations.equation_2(2j * math.pi * GRID, PASSIVES)
    for response in FIG2.responses:
        values = expected[response.name].copy()
        if change:
            values = change(response.name, values)
        write_response(folder, response.name, f"i({response.meter.lower()})", GRID, values)


def judged(folder):
    return {result.response: result for result in run.judge(FIG2_BENCH, folder)}


def off_at_one_point(factor, name="bp1", index=150):
    def change(response, values):
        if response == name:
            values[index] *= factor
        return values
    return change


# limits, through the same path as make proof

@pytest.mark.parametrize("factor, passes", [(1.006, False), (0.994, False), (1.004, True), (0.996, True)])
def test_magnitude_off_at_one_point(tmp_path, factor, passes):
    write_fig2(tmp_path, off_at_one_point(factor))
    result = judged(tmp_path)["bp1"]
    assert not result.failure
    assert result.passed is passes
    assert result.magnitude == pytest.approx((factor - 1, GRID[150]), rel=1e-6)


@pytest.mark.parametrize("degrees, passes", [(0.35, False), (-0.35, False), (0.25, True), (-0.25, True)])
def test_phase_off_at_one_point(tmp_path, degrees, passes):
    write_fig2(tmp_path, off_at_one_point(cmath.exp(1j * math.radians(degrees)), "hp_tap", 40))
    result = judged(tmp_path)["hp_tap"]
    assert result.passed is passes
    assert result.phase == pytest.approx((degrees, GRID[40]), rel=1e-6)


def test_phase_limit_is_the_angle_of_half_a_percent():
    assert PHASE_LIMIT_DEG == pytest.approx(0.2865, abs=1e-4)


def test_every_equation_passes_against_itself(tmp_path):
    write_fig2(tmp_path)
    results = judged(tmp_path)
    assert sorted(results) == sorted(response.name for response in FIG2.responses)
    assert all(result.passed for result in results.values())


# outputs that can't be judged

def refused(tmp_path, reason, edit):
    write_fig2(tmp_path)
    path = tmp_path / "lp.txt"
    edit(path)
    result = judged(tmp_path)["lp"]
    assert not result.passed
    assert re.search(reason, result.failure)


def test_missing_file_fails(tmp_path):
    refused(tmp_path, "no ngspice output lp.txt", lambda path: path.unlink())


def test_empty_file_fails(tmp_path):
    refused(tmp_path, "empty", lambda path: path.write_text(""))


def test_file_with_fewer_rows_fails(tmp_path):
    refused(tmp_path, "200 rows, expected 201", lambda path: path.write_text(
        "\n".join(path.read_text().splitlines()[:-1]) + "\n"))


def test_file_cut_inside_a_row_fails(tmp_path):
    def cut(path):
        text = path.read_text().rstrip("\n")
        path.write_text(text[: text.rindex(" ")])
    refused(tmp_path, r":202: garbled row", cut)


def test_unparsed_line_fails(tmp_path):
    def edit(path):
        lines = path.read_text().splitlines()
        lines[100] = " 1.000e+06 nan? 0"
        path.write_text("\n".join(lines) + "\n")
    refused(tmp_path, r":101: not a number", edit)


def test_other_header_fails(tmp_path):
    refused(tmp_path, "unexpected header", lambda path: path.write_text(
        path.read_text().replace("i(vlp)", "i(vbp1)", 1)))


def test_other_frequency_fails(tmp_path):
    def edit(path):
        lines = path.read_text().splitlines()
        fields = lines[5].split()
        fields[0] = f"{float(fields[0]) * 1.001:.12e}"
        lines[5] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    refused(tmp_path, r":6: point at .* expected", edit)


def test_zero_in_the_equation_is_refused():
    with pytest.raises(ProofError, match="zero"):
        errors([1.0, 2.0], [1.0, 1.0], [1.0, 0.0])


def test_clean_log_passes():
    check_log((CASES / "ngspice_clean_log.txt").read_text(), 0, POINTS, 7)


@pytest.mark.parametrize("case, returncode, runs, reason", [
    ("ngspice_unknown_parameter_log.txt", 0, 1, "Model issue"),
    ("ngspice_no_model_log.txt", 1, 1, "exited with status 1"),
    ("ngspice_no_model_log.txt", 0, 1, "Error opening osdi lib"),
    ("ngspice_clean_log.txt", 0, 6, "expected"),
])
def test_log_that_is_not_clean_fails(case, returncode, runs, reason):
    with pytest.raises(ProofError, match=reason):
        check_log((CASES / case).read_text(), returncode, POINTS, runs)


# the worst point, in both orders

@pytest.mark.parametrize("first, second, worst, at", [
    (1.002, 0.997, -0.003, 20.0), (0.997, 1.002, -0.003, 10.0), (1.001, 1.004, 0.004, 20.0),
    (1.004, 1.001, 0.004, 10.0)])
def test_worst_magnitude_in_both_orders(first, second, worst, at):
    found = errors([10.0, 20.0], [first, second], [1.0, 1.0])
    assert found.worst_magnitude == pytest.approx((worst, at))


@pytest.mark.parametrize("first, second, worst, at", [(0.1, -0.2, -0.2, 20.0), (-0.2, 0.1, -0.2, 10.0)])
def test_worst_phase_in_both_orders(first, second, worst, at):
    simulated = [cmath.exp(1j * math.radians(first)), cmath.exp(1j * math.radians(second))]
    assert errors([10.0, 20.0], simulated, [1.0, 1.0]).worst_phase == pytest.approx((worst, at))


# hand-worked values

def test_equation_2_at_f0():
    # s = j w0 leaves D = j w0 C1 G2, so |BP| = 1 and |LP| = |HP| = Q = 1
    h = equations.equation_2(1j * W0, PASSIVES)
    assert W0 == pytest.approx(1e7)
    assert h["bp1"] == pytest.approx(1)
    assert h["lp"] == pytest.approx(-1j)
    assert h["hp"] == pytest.approx(1j)


def test_equation_4_at_its_own_f0():
    # w02 = sqrt(2) w0, where D = j sqrt(2) w0 C1 G2 and |HP| = Q2 = sqrt(2)
    h = equations.equation_4(1j * math.sqrt(2) * W0, PASSIVES)
    assert h["hp"] == pytest.approx(math.sqrt(2) * 1j)
    assert h["bp_i1"] == pytest.approx(-1)
    assert equations.equation_5(PASSIVES) == pytest.approx((math.sqrt(2) * W0, math.sqrt(2)))


def test_equation_6_at_half_f0():
    # s = j w0 / 2: D / G^2 = 3/4 + j/2, so AP = (3/4 - j/2) / (3/4 + j/2) = 0.384615 - 0.923077j
    h = equations.equation_6(0.5j * W0, PASSIVES)
    assert h["ap"] == pytest.approx(0.3125 / 0.8125 - 0.75j / 0.8125)
    assert h["lp"] == pytest.approx(1 / (0.75 + 0.5j))
    assert h["bs"] == pytest.approx(0.75 / (0.75 + 0.5j))


def test_equation_9_by_hand():
    # with the skewed gains and equal passives, (9a) and (9b) in units of w0
    w0, q = equations.equation_9(PASSIVES, SKEWED)
    b1, b2, b3, b4 = 0.97, 1.02, 0.95, 1.04
    an, bp, bn = 1.06, 0.96, 1.05
    assert w0 / W0 == pytest.approx(math.sqrt(an * bp * (b1 * b3 + (b2 - b3) * b4)))
    assert (w0 / W0) / q == pytest.approx(bp * (b1 - b4) + an * (b3 - b2) + bn * b2)


def test_non_ideal_forms_at_unit_gains_are_the_equations():
    s = 2j * math.pi * GRID
    pairs = [(equations.fig2_nonideal(s, PASSIVES, IDEAL), equations.equation_2(s, PASSIVES)),
             (equations.fig3a_nonideal(s, PASSIVES, IDEAL), equations.equation_4(s, PASSIVES)),
             (equations.fig3b_nonideal(s, PASSIVES, IDEAL), equations.equation_6(s, PASSIVES))]
    for nonideal, ideal in pairs:
        assert nonideal.keys() == ideal.keys()
        for name in ideal:
            # the HP tap is I_IN - LP - BP1, which loses digits well below f0
            assert np.allclose(nonideal[name], ideal[name], rtol=1e-8, atol=0)
    assert equations.equation_9(PASSIVES, IDEAL) == pytest.approx(equations.equation_3(PASSIVES))
    assert equations.equation_11(PASSIVES, IDEAL) == pytest.approx(equations.equation_5(PASSIVES))


def test_fitted_poles_of_an_equation():
    h = equations.fig2_nonideal(2j * math.pi * GRID, PASSIVES, SKEWED)["hp_tap"]
    assert fit_poles(GRID, h, PASSIVES.f0) == pytest.approx(equations.equation_9(PASSIVES, SKEWED), rel=1e-9)


# decks

def test_committed_decks_are_what_the_generator_writes():
    run.check_decks()


def test_decks_have_a_title_and_no_multiplier():
    for bench in BENCHES:
        text = deck(bench)
        assert text.startswith("* ") and "generated by benches/proof/generate.py" in text.splitlines()[0]
        assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
        assert "num_threads=1" in text


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """Decks and a freshly compiled model laid out as in the project, under tmp_path."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    decks = tmp_path / "benches" / "proof"
    decks.mkdir(parents=True)
    for bench in BENCHES:
        (decks / f"{bench.name}.sp").write_text(deck(bench))
    model = tmp_path / "build" / "osdi" / "fdccii_ideal.osdi"
    model.parent.mkdir(parents=True)
    subprocess.run(["openvaf", str(ROOT / "models" / "fdccii_ideal.va"), "-o", str(model)], check=True,
                   capture_output=True)
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(run, "DECKS", decks)
    monkeypatch.setattr(run, "MODEL", model)
    return tmp_path


def test_whole_proof_passes(tree, capsys):
    assert run.main(["--out", str(tree / "runs")]) == 0
    assert "proof: 36 of 36 responses pass" in capsys.readouterr().out


def test_whole_proof_fails_on_other_passives(tree, capsys, monkeypatch):
    # the decks keep 10 kOhm, so every response is about 1 % from what the equations now expect
    monkeypatch.setattr(benches, "PASSIVES", equations.Passives(r1=10.1e3))
    assert run.main(["--out", str(tree / "runs")]) == 1
    output = capsys.readouterr().out
    assert "fig2          lp" in output and "FAIL" in output


def test_whole_proof_fails_without_model(tree, capsys):
    run.MODEL.unlink()
    assert run.main(["--out", str(tree / "runs")]) == 1
    assert "ERROR, not checked: no compiled model" in capsys.readouterr().out


def test_whole_proof_fails_on_a_stale_deck(tree, capsys):
    path = run.DECKS / "fig3b.sp"
    path.write_text(path.read_text().replace("10k", "10.1k"))
    assert run.main(["--out", str(tree / "runs")]) == 1
    assert "fig3b.sp differs from what benches/proof/generate.py writes" in capsys.readouterr().out


def test_whole_proof_fails_without_simulator(tree, capsys):
    assert run.main(["--out", str(tree / "runs"), "--ngspice", "nokit-ngspice"]) == 1
    assert "ERROR, not checked: no simulator" in capsys.readouterr().out


def test_fig2_simulated_at_f0_against_hand_values(tree):
    """The compiled model in the Fig. 2 deck: |BP| = 1, LP = -j and HP = +j at f0, all in the right sense."""
    folder = run.simulate(FIG2_BENCH, tree / "runs", shutil.which("ngspice"))
    assert GRID[AT_F0] == pytest.approx(PASSIVES.f0, rel=1e-6)
    at_f0 = {name: read_response(folder / f"{name}.txt", f"i({meter})", GRID)[AT_F0]
             for name, meter in (("bp1", "vbp1"), ("lp", "vlp"), ("hp", "vhp"), ("bp_tap", "vbptap"),
                                 ("hp_tap", "vhptap"))}
    assert at_f0["bp1"] == pytest.approx(1, abs=1e-5)
    assert at_f0["bp_tap"] == pytest.approx(1, abs=1e-5)
    assert at_f0["lp"] == pytest.approx(-1j, abs=1e-5)
    assert at_f0["hp"] == pytest.approx(1j, abs=1e-5)
    assert at_f0["hp_tap"] == pytest.approx(1j, abs=1e-5)


def test_skewed_gains_are_all_different_and_near_one():
    values = list(SKEWED.values())
    assert len(set(values)) == len(values) == len(equations.GAINS)
    assert all(0.93 <= value <= 1.07 and value != 1 for value in values)
    assert compare.MAGNITUDE_LIMIT == 0.005
