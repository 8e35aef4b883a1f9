"""The hand estimate of the biquad's noise at f0, against the noise bench and on written numbers."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from barnacle.blocks import biquad

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "biquad"))
import noise_estimate  # noqa: E402

CONFIG = """include = ["signoff/biquad.limits.toml"]

[library]
layout = ""
schematic = "{schematic}"
cells = ["biquad"]

[[bench]]
name = "noise"
deck = "benches/biquad/noise.sp"

[[bench]]
name = "noise_op"
deck = "benches/biquad/noise_op.sp"
"""
K4T = 4 * 1.380649e-23 * 300.15


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, flags=re.M)
    if not found:
        pytest.fail(f"no {name} in:\n{text[-2000:]}")
    return float(found[-1])


def log_figure(log, name):
    if not log.is_file():
        pytest.fail(f"{log} is missing")
    return figure(log.read_text(), name)


# Both decks at tt 1.2 V 27 C, through signoff. The netlist is written from the generator here, because
# make test runs the unit tests before any view is built.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for tool in ("signoff", "ngspice"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("noise")
    (folder / "biquad.spice").write_text(biquad.schematic(biquad.Filter()))
    config = folder / "biquad.toml"
    config.write_text(CONFIG.format(schematic=folder / "{cell}.spice"))

    command = ["signoff", "sim", str(config), "noise", "noise_op", "--schematic", "--corner", "tt_1v20",
               "-j", "2", "--out", str(folder / "run")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode:
        pytest.fail(f"signoff sim exited {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    spec = folder / "run" / "spec"
    return spec / "noise" / "tt_1v20", spec / "noise_op" / "tt_1v20"


def test_estimate_against_the_noise_bench(runs, capsys):
    noise, op = runs
    assert log_figure(noise / "run.log", "op_physical") == 1
    assert log_figure(op / "run.log", "op_physical") == 1
    simulated = log_figure(noise / "run.log", "inoise_f0_pa")

    assert noise_estimate.main([str(op / "run.log"), str(op / "cells.spice")]) == 0
    estimated = figure(capsys.readouterr().out, "inoise_f0_estimate_pa")
    assert estimated == pytest.approx(simulated, rel=0.25)


# written numbers
def written_point():
    """Both ports alike: feedback side 20 uS, cascode share 0.8, followers of unit gain."""
    values = {}
    for port in "ab":
        values |= {f"pair_{port}_gm": 80e-6, f"feedback_{port}_gm": 20e-6, f"fold_{port}_gm": 40e-6,
                   f"load_{port}_gm": 20e-6, f"cascode_{port}_gm": 9e-6, f"cascode_{port}_gmbs": 1e-6,
                   f"cascode_{port}_gds": 0.0, f"fold_node_{port}_gds": 2.5e-6}
    for pin in ("y1", "y2", "y3", "y4", "xa", "xb"):
        values |= {f"follower_{pin}_gm": 25e-6, f"follower_{pin}_gmbs": 0.0, f"follower_{pin}_gds": 0.0,
                   f"sink_{pin}_gm": 16e-6, f"sink_{pin}_gds": 0.0}
    return values


def log_text(values, skip=(), extra=()):
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", "No. of Data Rows : 1", "op_physical = 1"]
    lines += [f"{name} = {value:g}" for name, value in values.items() if name not in skip]
    return "\n".join([*lines, *extra, "Total elapsed time (seconds) = 3.392"]) + "\n"


@pytest.fixture
def unit_gamma(monkeypatch):
    for name in ("GAMMA_NFET", "GAMMA_PFET", "GAMMA_NATIVE"):
        monkeypatch.setattr(noise_estimate, name, 1.0)


def test_written_case_by_hand(unit_gamma):
    op = noise_estimate.read_operating_point(log_text(written_point()))
    # node a's capacitance chosen so that w0 C = 1/R1, both ports then reach IN through 1e-4 S
    farad = 1 / (2 * math.pi * noise_estimate.F0 * noise_estimate.R1)
    parts = noise_estimate.estimate(op, farad)

    # a port: pairs 80 uS, fold sources 40 uS and the load's 20 uS over 0.8^2, all over (20 uS)^2, and four
    # followers of (25 + 16) uS over (25 uS)^2
    port = K4T * ((80e-6 + 40e-6 + 20e-6 / 0.64) / 20e-6 ** 2 + 4 * 41e-6 / 25e-6 ** 2)
    expected = math.sqrt(2 * port * 1e-8)
    assert noise_estimate.total(parts) == pytest.approx(expected, rel=1e-12)
    assert noise_estimate.total(parts) == pytest.approx(14.57e-12, rel=1e-3)

    # Y1 feeds both ports, Y3 only port A
    assert parts["follower Y1"] == pytest.approx(2 * K4T * 41e-6 / 25e-6 ** 2 * 1e-8)
    assert parts["follower Y3"] == pytest.approx(K4T * 41e-6 / 25e-6 ** 2 * 1e-8)
    assert parts["port B fold load"] == pytest.approx(K4T * 20e-6 / 0.64 / 20e-6 ** 2 * 1e-8)


def test_missing_device_fails():
    with pytest.raises(noise_estimate.EstimateError, match="load_b_gm"):
        noise_estimate.read_operating_point(log_text(written_point(), skip={"load_b_gm"}))


@pytest.mark.parametrize("line", ["pair_a_gm = 7.6e-0S", "pair_a_gm =", "pair_a_gm = nan"])
def test_garbled_line_fails(line):
    values = written_point()
    with pytest.raises(noise_estimate.EstimateError, match="pair_a_gm"):
        noise_estimate.read_operating_point(log_text(values, skip={"pair_a_gm"}, extra=[line]))


def test_ngspice_error_fails():
    error = "Error: no such device or model name m.x1.xconveyor.x37.xm9.msky130_fd_pr__nfet_01v8_lvt"
    with pytest.raises(noise_estimate.EstimateError, match="no such device"):
        noise_estimate.read_operating_point(log_text(written_point(), extra=[error]))


def test_device_that_is_off_fails():
    values = written_point() | {"feedback_b_gm": 0.0}
    with pytest.raises(noise_estimate.EstimateError, match="feedback_b_gm"):
        noise_estimate.estimate(noise_estimate.read_operating_point(log_text(values)), 11e-12)


def test_node_a_capacitance_from_the_netlist():
    netlist = "\n".join([
        ".subckt biquad IN LP BP HP VCM IBIAS VDD VSS",
        "* C1 and C2",
        "Xcapacitors c1_top VSS c2_top VSS VSS mim_8x8_w24p85_l24p85_ring",
        "* f0 centring",
        "Xnode_a_cap a VSS mim_2_w17p85_l17p85",
        ".ends",
    ])
    # 2 fF/um^2 on plates grown by 0.15 um: 8 of 25 x 25 um and 2 of 18 x 18 um
    assert noise_estimate.node_a_capacitance(netlist) == pytest.approx((10000 + 1296) * 1e-15)
    with pytest.raises(noise_estimate.EstimateError, match="no biquad"):
        noise_estimate.node_a_capacitance(netlist.replace("biquad", "filter"))


def test_command_line_names_a_missing_log(tmp_path, capsys):
    assert noise_estimate.main([str(tmp_path / "run.log"), str(tmp_path / "cells.spice")]) == 2
    assert "run.log is missing" in capsys.readouterr().out
