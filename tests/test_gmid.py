import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from barnacle.primitives import ParameterError
from barnacle.sizing import sweep
from barnacle.sizing.table import TABLES, Table, TableError, current_mismatch

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "gmid_small.csv"


@pytest.fixture(scope="module")
def small():
    return Table(SMALL)


def edited(tmp_path, change, name="gmid_case.csv"):
    path = tmp_path / name
    path.write_text(change(SMALL.read_text()))
    return path


# interpolation on the hand-made table

def test_grid_point_is_returned_exactly(small):
    assert small.lookup("id", 0.5, 0.2, 0.2) == pytest.approx(4e-6, rel=1e-12)
    assert small.lookup("gm", 1.0, 0.3, 0.4) == pytest.approx(60e-6, rel=1e-12)
    assert small.lookup("cgg", 1.0, 0.0, 0.2) == pytest.approx(2e-15, rel=1e-12)
    assert small.lookup("vth", 1.0, 0.1, 0.4) == pytest.approx(0.5, rel=1e-12)
    assert small.lookup("vdsat", 0.5, 0.3, 0.2) == pytest.approx(0.2, rel=1e-12)


def test_between_points(small):
    # linear quantities: half way along VGS, and a quarter of the way along VDS
    assert small.lookup("cgg", 0.5, 0.15, 0.2) == pytest.approx(1.15e-15)
    assert small.lookup("cgg", 0.5, 0.0, 0.25) == pytest.approx(1.1e-15)
    # currents are interpolated in their logarithm: the geometric mean half way
    assert small.lookup("id", 0.5, 0.15, 0.2) == pytest.approx(math.sqrt(2 * 4) * 1e-6)
    # L runs on log L: sqrt(0.5) um is half way between 0.5 and 1 um
    assert small.lookup("cgg", math.sqrt(0.5), 0.0, 0.2) == pytest.approx(1.5e-15)
    assert small.lookup("id", math.sqrt(0.5), 0.0, 0.2) == pytest.approx(math.sqrt(0.5) * 1e-6)
    assert small.gm_id(0.5, 0.1, 0.2) == pytest.approx(15.0)


@pytest.mark.parametrize("axis, point", [
    ("l", (0.499, 0.1, 0.2, 0.0)), ("l", (1.001, 0.1, 0.2, 0.0)),
    ("vgs", (0.5, -0.001, 0.2, 0.0)), ("vgs", (0.5, 0.301, 0.2, 0.0)),
    ("vds", (0.5, 0.1, 0.199, 0.0)), ("vds", (0.5, 0.1, 0.401, 0.0)),
    ("vsb", (0.5, 0.1, 0.2, -0.001)), ("vsb", (0.5, 0.1, 0.2, 0.001)),
    ("vgs", (0.5, "high", 0.2, 0.0)),
])
def test_point_past_an_edge_is_refused(small, axis, point):
    with pytest.raises(ParameterError) as error:
        small.lookup("id", *point)
    assert error.value.parameter == axis


def test_edges_themselves_are_inside(small):
    for l in (0.5, 1.0):
        for vgs in (0.0, 0.3):
            for vds in (0.2, 0.4):
                assert small.lookup("id", l, vgs, vds, 0.0) > 0


def test_unknown_quantity_is_refused(small):
    with pytest.raises(ParameterError, match="^quantity:"):
        small.lookup("ft", 0.5, 0.1, 0.2)


# gm/ID inversion: gm/ID rises then falls at VDS 0.2 V (10, 15, 10, 5 /V)
# and falls then rises at VDS 0.4 V (20, 5, 10, 15 /V)

def test_bias_takes_the_highest_crossing_in_both_orders(small):
    vgs, density = small.bias(12, 0.5, 0.2)
    fraction = math.log(12 / 15) / math.log(10 / 15)
    assert vgs == pytest.approx(0.1 + 0.1 * fraction)
    assert density == pytest.approx(2e-6 * 2 ** fraction)

    vgs, density = small.bias(12, 0.5, 0.4)
    fraction = math.log(12 / 10) / math.log(15 / 10)
    assert vgs == pytest.approx(0.2 + 0.1 * fraction)
    assert density == pytest.approx(4e-6 * 2 ** fraction)
    assert small.gm_id(0.5, vgs, 0.4) == pytest.approx(12)


@pytest.mark.parametrize("vds, lowest, highest", [(0.2, 5, 15), (0.4, 5, 20)])
def test_bias_reaches_exactly_the_column_range(small, vds, lowest, highest):
    for target in (lowest, highest):
        vgs, _ = small.bias(target, 0.5, vds)
        assert small.gm_id(0.5, vgs, vds) == pytest.approx(target)
    for target in (lowest * 0.999, highest * 1.001):
        with pytest.raises(ParameterError, match="^gm_id:"):
            small.bias(target, 0.5, vds)


@pytest.mark.parametrize("target", [0, -3, "ten", float("inf"), True])
def test_bias_refuses_a_bad_target(small, target):
    with pytest.raises(ParameterError, match="^gm_id:"):
        small.bias(target, 0.5, 0.2)


def test_gate_voltage_and_width(small):
    assert small.gate_voltage(3e-6, 0.5, 0.2) == pytest.approx(0.1 + 0.1 * math.log2(1.5))
    for density in (0.999e-6, 8.001e-6):
        with pytest.raises(ParameterError, match="^density:"):
            small.gate_voltage(density, 0.5, 0.2)
    _, density = small.bias(12, 0.5, 0.2)
    assert small.width(1e-6, 12, 0.5, 0.2) == pytest.approx(1e-6 / density)
    with pytest.raises(ParameterError, match="^current:"):
        small.width(0, 12, 0.5, 0.2)


# mismatch

def test_mismatch_against_hand_calculation(small):
    # 10 /V * 5.456 mV um * sqrt(2 / (2 um * 1 um)) = 5.456 %
    assert current_mismatch(10, 5.456e-3, 2, 1) == pytest.approx(0.05456)
    # four times the area halves it
    assert small.mismatch(10, 4, 2) == pytest.approx(0.02728)
    for parameter, arguments in (("gm_id", (0, 5e-3, 1, 1)), ("a_vt", (10, -1, 1, 1)),
                                 ("w", (10, 5e-3, "wide", 1)), ("l", (10, 5e-3, 1, 0))):
        with pytest.raises(ParameterError, match=f"^{parameter}:"):
            current_mismatch(*arguments)


def kit_constant(name):
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    return float(re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*(\S+)", text, re.M).group(1))


@pytest.mark.parametrize("device, constant", [
    ("nfet_01v8_lvt", "nfet_01v8_lvt"), ("pfet_01v8_lvt", "pfet_01v8_lvt"), ("nfet_03v3_nvt", "nfet_01v8_nat")])
def test_tables_carry_the_kit_matching_constant(device, constant):
    table = Table.load(device, "tt", 1.2, 27)
    assert table.a_vt == pytest.approx(kit_constant(constant), rel=1e-4)
    library = sweep.kit_library()
    assert sweep.matching_constant(table.device, library) == pytest.approx(kit_constant(constant), rel=1e-12)


def test_matching_constant_of_an_unknown_model_is_refused():
    with pytest.raises(sweep.SweepError, match="no subcircuit"):
        sweep.matching_constant("sky130_fd_pr__nokit", sweep.kit_library())


# table files

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="no table"):
        Table.load("nfet_01v8_lvt", "tt", 1.2, 27, folder=tmp_path)
    with pytest.raises(TableError, match="no table"):
        Table(tmp_path / "gmid_none.csv")


@pytest.mark.parametrize("arguments, parameter", [
    (("nfet 01v8", "tt", 1.2, 27), "device"),
    (("nfet_01v8_lvt", "t t", 1.2, 27), "process"),
    (("nfet_01v8_lvt", "tt", 1.205, 27), "vdd"),
    (("nfet_01v8_lvt", "tt", 0, 27), "vdd"),
    (("nfet_01v8_lvt", "tt", "high", 27), "vdd"),
    (("nfet_01v8_lvt", "tt", 1.2, 27.5), "temp"),
    (("nfet_01v8_lvt", "tt", 1.2, float("nan")), "temp"),
])
def test_bad_table_names_are_refused(arguments, parameter):
    with pytest.raises(ParameterError) as error:
        Table.load(*arguments)
    assert error.value.parameter == parameter


def test_unknown_device_or_corner_has_no_table():
    for arguments in (("nokit", "tt", 1.2, 27), ("nfet_01v8_lvt", "sf", 1.2, 27), ("nfet_01v8_lvt", "tt", 1.8, 27)):
        with pytest.raises(TableError, match="no table"):
            Table.load(*arguments)


def test_table_that_is_not_the_one_asked_for_is_refused(tmp_path):
    (tmp_path / "nfet_01v8_lvt_ss_0v30_27c.csv").write_text(SMALL.read_text())
    with pytest.raises(TableError, match="process tt, not ss"):
        Table.load("nfet_01v8_lvt", "ss", 0.3, 27, folder=tmp_path)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("0.5,0.2,0.2,0,4,", "0.5,0.2,0.2,0,four,"), "not a number"),
    (lambda text: text.replace("0.5,0.2,0.2,0,4,40,", "0.5,0.2,0.2,0,4,"), "fields"),
    (lambda text: text.replace("0.5,0.2,0.2,0,4,", "0.5,0.2,0.2,0,nan,"), "not finite"),
    (lambda text: text.replace("0.5,0.2,0.2,0,4,", "0.5,0.2,0.2,0,-4,"), "positive"),
    (lambda text: text.replace("gmb_us_um", "gmbs_us_um"), "column gmb_us_um"),
    (lambda text: text.replace("# w_um 2\n", ""), "metadata missing: w_um"),
    (lambda text: text.replace("# w_um 2", "# w_um two"), "w_um is not a number"),
    (lambda text: text.replace("# w_um 2", "# width 2"), "not a metadata line"),
    (lambda text: text.replace("0.5,0,0.2,0,1,10,0.1,0.2,1,0.7,0.3,0.4,0.05\n", ""), "do not fill the grid"),
    (lambda text: text.replace("0.5,0,0.2,0,1,", "0.5,0.1,0.2,0,1,"), "grid point given twice"),
    (lambda text: text.split("\n", 1)[1], "title"),
    (lambda text: text.split("l_um")[0], "no column header"),
    (lambda text: "", "title"),
])
def test_garbled_table_is_refused(tmp_path, change, reason):
    with pytest.raises(TableError, match=reason):
        Table(edited(tmp_path, change))


def test_every_table_is_present_and_loads():
    names = set()
    for device, entry in sweep.DEVICES.items():
        for process in sweep.PROCESSES:
            for vdd in sweep.SUPPLIES:
                for temp in sweep.TEMPERATURES:
                    table = Table.load(device, process, vdd, temp)
                    assert table.w == entry.w
                    assert list(table.axes["l"]) == list(entry.lengths)
                    assert table.axes["vgs"][0] == entry.gate_start_mv / 1000
                    assert table.axes["vgs"][-1] == vdd and table.axes["vds"][-1] == vdd
                    names.add(table.path.name)
    assert names == {path.name for path in TABLES.glob("*.csv")}


# the sweep's own failures

def test_clean_log_passes_and_anything_else_fails():
    clean = ("Note: No compatibility mode selected!\n\nCircuit: * deck\nDoing analysis at TEMP = 27.000000 and "
             "TNOM = 27.000000\nUsing SPARSE 1.3 as Direct Linear Solver\n Reference value :  0.00000e+00\r\n"
             "No. of Data Rows : 3\nNote: Simulation executed from .control section \n")
    sweep.check_log(clean, 0, 3)
    for log, status, rows in ((clean, 1, 3), (clean, 0, 4), (clean.replace("No. of Data Rows : 3\n", ""), 0, 3),
                              (clean + "Warning: singular matrix\n", 0, 3),
                              (clean + "Error: no such vector\n", 0, 3)):
        with pytest.raises(sweep.SweepError):
            sweep.check_log(log, status, rows)


def test_garbled_output_is_refused(tmp_path):
    device = sweep.DEVICES["nfet_01v8_lvt"]
    header = " ".join(["v-sweep"] + [sweep.vector(device, 0, parameter) for parameter in sweep.PARAMETERS])
    row = lambda volts: " ".join(f"{value:e}" for value in [volts] + [1e-6] * len(sweep.PARAMETERS))
    path = tmp_path / "out0.txt"
    path.write_text("\n".join([header, row(0), row(0.005)]) + "\n")
    assert sorted(sweep.read_output(path, device, 0, [0, 5])) == [0, 5]
    for text, reason in (("\n".join([header, row(0)]), "rows"),
                         ("\n".join([header, row(0), row(0.010)]), "sweep at"),
                         ("\n".join([header, row(0), row(0.005)[:-20]]), "garbled"),
                         ("\n".join([header, row(0), row(0.005).replace("1.000000e-06", "nan", 1)]), "garbled"),
                         ("\n".join([header.replace("[gm]", "[gmbs]"), row(0), row(0.005)]), "header")):
        path.write_text(text + "\n")
        with pytest.raises(sweep.SweepError, match=reason):
            sweep.read_output(path, device, 0, [0, 5])
    with pytest.raises(sweep.SweepError, match="no ngspice output"):
        sweep.read_output(tmp_path / "out1.txt", device, 1, [0, 5])


@pytest.mark.parametrize("script, reason", [
    ("exit 1", "status 1"),
    ("echo 'Error: unknown subckt'", "ngspice said"),
    ("echo 'No. of Data Rows : {rows}'", "no ngspice output"),
    ("echo 'No. of Data Rows : {rows}'; echo garbage > out0.txt", "unexpected header"),
    ("echo 'No. of Data Rows : {rows}'; echo 'Warning: Eta0 is negative.' > bsim4v5.out", "model check"),
])
def test_failed_run_writes_no_table(tmp_path, capsys, script, reason):
    rows = len(sweep.sweep_voltages(sweep.DEVICES["nfet_03v3_nvt"], 1.2))
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\n" + script.format(rows=rows) + "\n")
    fake.chmod(0o755)
    out = tmp_path / "tables"
    status = sweep.main(["--out", str(out), "--work", str(tmp_path / "work"), "--ngspice", str(fake),
                         "--device", "nfet_03v3_nvt", "--process", "tt", "--vdd", "1.2", "--temp", "27",
                         "--jobs", "1"])
    assert status == 1
    assert reason in capsys.readouterr().err
    assert not out.exists()


def test_missing_simulator_writes_no_table(tmp_path, capsys):
    out = tmp_path / "tables"
    assert sweep.main(["--out", str(out), "--work", str(tmp_path / "work"), "--ngspice", str(tmp_path / "none")]) == 1
    assert "no simulator" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("jobs", ["0", "7"])
def test_job_count_is_held_to_six(tmp_path, jobs):
    with pytest.raises(SystemExit):
        sweep.main(["--out", str(tmp_path), "--jobs", jobs])


# one point of each device against its own ngspice run: currents and their
# derivatives from terminal currents, capacitances from AC gate currents

STEP = 2e-3
OMEGA = 2 * math.pi * 1e6
CHECKS = {
    "n": ("nfet_01v8_lvt", 1.0, 0.5, 0.4, 0.0),
    "p": ("pfet_01v8_lvt", 1.0, 0.5, 0.4, 0.0),
    "x": ("nfet_03v3_nvt", 0.5, -0.2, 0.4, 0.5),
}


def check_deck(library):
    lines = ["* gm/ID table check", f".lib {library} tt", ".option num_threads=1 reltol=1e-6 abstol=1e-16",
             ".temp 27"]
    measures = []
    for key, (name, l, vgs, vds, vsb) in CHECKS.items():
        device = sweep.DEVICES[name]
        model = device.model
        polarity = device.polarity == "n"

        def source(label, node, value, ac=False):
            tail = f"dc {value}" + (" ac 1" if ac else "")
            return f"{label} {node} 0 {tail}" if polarity else f"{label} 0 {node} {tail}"

        def body(label, node, value):
            return f"{label} 0 {node} dc {value}" if polarity else f"{label} {node} 0 dc {value}"

        # copies: a the operating point and gate drive, c drain drive, s source drive,
        # and one pair of copies for each finite difference
        copies = {"a": (vgs, vds, vsb, "g"), "c": (vgs, vds, vsb, "d"), "s": (vgs, vds, vsb, "s"),
                  "g1": (vgs + STEP, vds, vsb, ""), "g2": (vgs - STEP, vds, vsb, ""),
                  "d1": (vgs, vds + STEP, vsb, ""), "d2": (vgs, vds - STEP, vsb, ""),
                  "b1": (vgs, vds, vsb - STEP, ""), "b2": (vgs, vds, vsb + STEP, "")}
        for copy, (gate, drain, bulk, driven) in copies.items():
            tag = key + copy
            lines += [source(f"vg{tag}", f"g{tag}", gate, driven == "g"),
                      source(f"vd{tag}", f"d{tag}", drain, driven == "d"),
                      source(f"vs{tag}", f"s{tag}", 0, driven == "s"),
                      body(f"vb{tag}", f"b{tag}", bulk),
                      f"x{tag} d{tag} g{tag} s{tag} b{tag} {model} w={device.w} l={l}"]
        measures += [
            f"let {key}_id = -i(vd{key}a)",
            f"let {key}_gm = (i(vd{key}g2) - i(vd{key}g1)) / {2 * STEP}",
            f"let {key}_gds = (i(vd{key}d2) - i(vd{key}d1)) / {2 * STEP}",
            f"let {key}_gmb = (i(vd{key}b2) - i(vd{key}b1)) / {2 * STEP}",
            f"let {key}_vth = @m.x{key}a.m{model}[vth]",
            f"let {key}_vdsat = @m.x{key}a.m{model}[vdsat]",
            f"print {key}_id {key}_gm {key}_gds {key}_gmb {key}_vth {key}_vdsat",
        ]
        capacitances = [f"let {key}_cgg = abs(imag(i(vg{key}a))) / {OMEGA}",
                        f"let {key}_cgd = abs(imag(i(vg{key}c))) / {OMEGA}",
                        f"let {key}_cgs = abs(imag(i(vg{key}s))) / {OMEGA}",
                        f"print {key}_cgg {key}_cgd {key}_cgs"]
        measures.append(("ac", capacitances))
    control = ["op"] + [line for line in measures if isinstance(line, str)]
    control += [f"ac lin 1 {OMEGA / 2 / math.pi} {OMEGA / 2 / math.pi}"]
    control += [line for entry in measures if not isinstance(entry, str) for line in entry[1]]
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid_check")
    (folder / "check.sp").write_text(check_deck(sweep.kit_library()))
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict((name, float(value)) for name, value in
                  re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return values


@pytest.mark.parametrize("key", CHECKS)
@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat"])
def test_table_point_matches_a_direct_ngspice_run(direct, key, quantity):
    name, l, vgs, vds, vsb = CHECKS[key]
    table = Table.load(name, "tt", 1.2, 27)
    scale = 1.0 if quantity in ("vth", "vdsat") else table.w
    assert table.lookup(quantity, l, vgs, vds, vsb) * scale == pytest.approx(direct[f"{key}_{quantity}"], rel=0.01)
