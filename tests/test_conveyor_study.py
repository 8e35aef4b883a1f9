"""Conveyor study: reading the runs, the study line, the gate area, the attempts and the results file."""

import functools
import math
from dataclasses import replace

import pytest

from barnacle.blocks import biquad, fdccii
from barnacle.primitives import ParameterError, parse_name
from barnacle.sizing import conveyor_study as study


def write_run(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return folder


# log lines

def test_figures_read_echo_and_meas_lines():
    text = "Doing analysis at TEMP = 27\nf0_ratio = 1.0037\npm_a_held_2p_p10_deg= 2.690136e+01\nq = 9.7e-01\n"
    assert study.figures(text) == [("f0_ratio", 1.0037), ("pm_a_held_2p_p10_deg", 26.90136), ("q", 0.97)]


def test_figures_refuse_a_figure_line_without_a_number():
    with pytest.raises(ParameterError, match="unparsed"):
        study.figures("f0_ratio = nan0x\n")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(ParameterError, match="holds no runs"):
        study.read_runs(tmp_path, "ac")
    (tmp_path / "spec" / "ac" / "tt_1v20").mkdir(parents=True)
    with pytest.raises(ParameterError, match="holds no run.log"):
        study.read_runs(tmp_path, "ac")


def test_a_figure_not_printed_fails(tmp_path):
    write_run(tmp_path, "ac", "tt_1v20", "f0_ratio = 1.0\n")
    runs = study.read_runs(tmp_path, "ac")
    assert study.one(runs, "tt_1v20", "f0_ratio") == 1.0
    with pytest.raises(ParameterError, match="printed no q"):
        study.one(runs, "tt_1v20", "q")
    with pytest.raises(ParameterError, match="no run"):
        study.one(runs, "ss_1v08", "f0_ratio")


def test_last_value_of_a_figure_counts():
    runs = {"tt_1v20": {"op_physical": [1.0, 0.0]}}
    assert study.one(runs, "tt_1v20", "op_physical") == 0.0


# picking

@pytest.mark.parametrize("pairs", [[(3.0, "a"), (1.0, "b")], [(1.0, "b"), (3.0, "a")]])
def test_least_and_greatest_in_both_orders(pairs):
    assert study.least(pairs) == (1.0, "b")
    assert study.greatest(pairs) == (3.0, "a")


def test_least_of_nothing_fails():
    with pytest.raises(ParameterError):
        study.least([])


def test_mean_and_sigma_against_a_hand_calculation():
    mean, sigma = study.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(ParameterError):
        study.mean_sigma([1.0])


def test_samples_are_ordered_by_number_and_a_missing_corner_fails():
    runs = {"ss_1v08_sample_10": {}, "ss_1v08_sample_2": {}, "ss_1v08": {}}
    assert study.samples(runs, "ss_1v08") == ["ss_1v08_sample_2", "ss_1v08_sample_10"]
    with pytest.raises(ParameterError):
        study.samples(runs, "tt_1v08")


def test_corner_of_a_run_folder():
    assert study.corner_of("ff_1v20_sample_3") == "ff_1v20"
    with pytest.raises(ParameterError):
        study.corner_of("nokit_1v20")


# study line parts from written logs

def mc_logs(root, values):
    for number, (f0, q, passed) in enumerate(values, 1):
        write_run(root, "mc", f"ss_1v08_sample_{number}",
                  f"op_physical = 1\nf0_ratio = {f0}\nq = {q}\nf0_q_pass = {passed}\n")


def test_mc_line_counts_and_spreads(tmp_path):
    mc_logs(tmp_path, [(1.0, 1.0, 1), (1.02, 1.1, 1), (0.98, 0.9, 0)])
    line = study.mc_line(tmp_path)
    assert line["mc_pass"] == 2 and line["mc_samples"] == 3 and line["mc_physical"] == 3
    assert line["f0_mean"] == pytest.approx(1.0)
    assert line["f0_sigma_pct"] == pytest.approx(2.0)
    assert line["q_sigma_pct"] == pytest.approx(10.0)


def test_mc_line_with_a_sample_that_printed_no_q_fails(tmp_path):
    mc_logs(tmp_path, [(1.0, 1.0, 1), (1.0, 1.0, 1)])
    write_run(tmp_path, "mc", "ss_1v08_sample_3", "op_physical = 1\nf0_ratio = 1.0\n")
    with pytest.raises(ParameterError, match="printed no q"):
        study.mc_line(tmp_path)


@pytest.mark.parametrize("order", [("tt_1v20", "ff_1v20"), ("ff_1v20", "tt_1v20")])
def test_pm_line_takes_the_worst_port_and_corner(tmp_path, order):
    margins = {"tt_1v20": 50.0, "ff_1v20": 30.0}
    for run in order:
        text = ""
        for case, pattern in study.PM_CASES.items():
            for port, offset in (("a", 0.0), ("b", 5.0)):
                text += f"pm_{pattern.format(port=port)}_deg = {margins[run] + offset}\n"
        text += f"pm_deg = {margins[run]}\n"
        write_run(tmp_path, "pm", run, text)
    line = study.pm_line(tmp_path)
    assert all(line[f"pm_{case}"] == 30.0 for case in study.PM_CASES)
    assert line["pm_worst"] == 30.0


def sat_run(root, run, margin, error, instance="x1.xconveyor.x32.xm1", role="input pair", trough=None):
    folder = write_run(root, "sat", run, f"quiescent_error_mv = {error}\n")
    trough = margin + 10 if trough is None else trough
    text = f"sat_margin_mv = {min(margin, trough)}\nsat_devices = 280\n"
    for point, value, name in (("quiescent", margin, instance), ("trough", trough, "x1.xconveyor.x7.xm2")):
        text += (f"sat_margin_{point}_mv = {value}\nleast margin at {point}: m.{name}.msky130, instance {name} "
                 f"({role if point == 'quiescent' else 'tail'}), vds 0.1 V, vdsat 0.05 V\n")
    (folder / "post.log").write_text(text)


@pytest.mark.parametrize("first, second", [(("tt_1v20", 80, 3.0), ("ff_1v20", 49.9, 575.0)),
                                           (("ff_1v20", 49.9, 575.0), ("tt_1v20", 80, 3.0))])
def test_sat_line_names_the_least_margin_and_the_largest_loop_error(tmp_path, first, second):
    sat_run(tmp_path / "one", *first)
    sat_run(tmp_path / "two", *second)
    line = study.sat_line([tmp_path / "one", tmp_path / "two"])
    assert line == {"sat_mv": 49.9, "sat_where": "ff_1v20 quiescent x32 (input pair)", "loop_error_mv": 575.0,
                    "loop_error_where": "ff_1v20"}


@pytest.mark.parametrize("quiescent, trough, where", [(80, 40, "trough x7 (tail)"), (40, 80, "quiescent x32 (input pair)")])
def test_sat_line_takes_the_trough_where_it_is_lower(tmp_path, quiescent, trough, where):
    sat_run(tmp_path, "tt_1v20", quiescent, 1.0, trough=trough)
    line = study.sat_line([tmp_path])
    assert line["sat_mv"] == 40 and line["sat_where"] == f"tt_1v20 {where}"


def test_sat_line_without_the_device_line_fails(tmp_path):
    write_run(tmp_path, "sat", "tt_1v20", "quiescent_error_mv = 1\nsat_margin_mv = 80\n")
    with pytest.raises(ParameterError, match="names no device"):
        study.sat_line([tmp_path])


def test_study_line_names_every_part_not_measured(tmp_path):
    line, errors = study.study_line(tmp_path)
    assert line == {}
    named = {error.split(":")[0] for error in errors}
    assert {"ac", "thd", "mc", "lx_mc", "supply", "pm", "startup", "sat", "noise", "area"} <= named


# gate area

NETLIST = """* test netlist
.subckt unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt w=1 l=4
.ends
.subckt top A B
X1 A A B B unit
X2 A B B B unit
XR A B sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
"""


def test_gate_area_against_a_hand_sum():
    # two units of 2 x 0.5 + 1 x 4 um^2
    assert study.gate_area(NETLIST, "top") == pytest.approx(10.0)


@pytest.mark.parametrize("change, message", [
    (("w=2 l=0.5", "w=2 l=0.5 m=2"), "multiplier"),
    (("X2 A B B B unit", "X2 A B B B nokit_unit"), "not defined"),
    (("w=2 l=0.5", "l=0.5"), "no W or L"),
])
def test_gate_area_refuses_a_bad_netlist(change, message):
    with pytest.raises(ParameterError, match=message):
        study.gate_area(NETLIST.replace(*change), "top")
    with pytest.raises(ParameterError, match="no subcircuit"):
        study.gate_area(NETLIST, "nokit_top")


def test_gate_area_of_a_generated_pair_by_hand():
    from barnacle.primitives import from_name

    # eight fingers of 2 x 4 um^2 and a dummy at each end
    text = from_name("pair_n_w2_l4_f4").spice()
    assert study.gate_area(text, "pair_n_w2_l4_f4") == pytest.approx(10 * 2 * 4)


# attempts and compensation

def test_baseline_is_the_first_version_and_the_chosen_attempt_the_default():
    from barnacle.sizing import conveyor

    (base,) = [attempt for attempt in study.attempts() if attempt.name == "baseline"]
    first = replace(biquad.Filter(), design=conveyor.first(), **dict(study.compensation(1.0, 22.3)))
    assert biquad.schematic(base.biquad()) == biquad.schematic(first)
    (chosen,) = [attempt for attempt in study.attempts() if attempt.name == "folded_short_bp20"]
    assert chosen.conveyor == conveyor.chosen()
    default = biquad.schematic(biquad.Filter())
    assert biquad.schematic(replace(biquad.Filter(), design=chosen.conveyor)) == default


def test_every_attempt_builds(monkeypatch):
    from barnacle import primitives

    # the attempts share most cells, and drawing a cell is the slow part
    monkeypatch.setattr(primitives, "from_name", functools.lru_cache(maxsize=None)(primitives.from_name))
    names = [attempt.name for attempt in study.attempts()]
    assert len(names) == len(set(names)) and len(names) >= 4
    for attempt in study.attempts():
        text = biquad.schematic(attempt.biquad())
        assert ".subckt fdccii_nozap" in text


def test_at_length_keeps_w_over_l():
    from barnacle.sizing.conveyor import at_length

    mos = at_length(fdccii.Mos(4.75, 2, 4), 1)
    assert mos == fdccii.Mos(2.375, 1, 4)


def test_compensation_keeps_the_leads_above_their_least_length_and_drops_a_small_capacitor():
    fields = dict(study.compensation(0.01, study.SIDE_MIN - 1))
    assert parse_name(fields["node_a_lead"])[1]["l"] == study.LEAD_MIN
    assert parse_name(fields["node_b_lead"])[1]["l"] == study.LEAD_MIN
    assert fields["node_a_cap"] is None
    # the first version's compensation
    fields = dict(study.compensation(1.0, 22.3))
    assert fields == {"node_a_lead": "res_w2p85_l3p25_s1_n1", "node_b_lead": "res_w2p85_l2_s1_n1",
                      "node_a_cap": "mim_2_w22p3_l22p3"}


def test_config_text_names_every_bench_and_refuses_another_cell(tmp_path):
    text = study.config_text(tmp_path, "biquad", ["unity_a_held_hz"])
    for bench in study.BIQUAD_BENCHES:
        assert f'name = "{bench}"' in text
    assert "study_supply_spread" in text
    assert "xport_mc" in study.config_text(tmp_path, "fdccii")
    with pytest.raises(ParameterError):
        study.config_text(tmp_path, "nokit")


# results file

def test_results_round_trip_and_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "results.csv"
    study.write_results([("baseline", {"thd_tt": 8.05, "sat_where": "ff_1v20"})], path)
    (line,) = study.read_results(path)
    assert line["thd_tt"] == "8.05" and line["sat_where"] == "ff_1v20" and line["mc_pass"] == "none"
    path.write_text(path.read_text().replace("thd_tt", "thd_nokit"))
    with pytest.raises(ParameterError):
        study.read_results(path)
    study.write_results([("baseline", {})], path)
    path.write_text(path.read_text().rstrip() + ",extra\n")
    with pytest.raises(ParameterError):
        study.read_results(path)


# model against simulation at one point

def test_mirror_lag_of_the_tables_against_ngspice(tmp_path):
    lag, gain = study.mirror_lag_simulated(tmp_path)
    assert lag == pytest.approx(8.7, abs=0.2)
    assert 0.97 < gain < 1.0
    assert study.mirror_lag_model() == pytest.approx(lag, rel=0.10)


def test_mirror_lag_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ParameterError, match="missing"):
        study.mirror_lag_simulated(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ParameterError, match="not set"):
        study.mirror_lag_simulated(tmp_path)


def test_tables_show_ranges_and_every_attempt(tmp_path):
    path = tmp_path / "results.csv"
    study.write_results([("baseline", {"f0_min": 0.989, "f0_max": 1.011, "thd_tt": 8.05}),
                         ("folded", {"f0_min": 1.0, "f0_max": 1.0})], path)
    text = study.tables(study.read_results(path))
    assert "| baseline | 0.989 to 1.01 |" in text
    assert "| folded | 1 |" in text
    assert text.count("| baseline |") == len(study.TABLES)
    assert "none" in text


def test_crossing_errors_take_the_lesser_port_gap(tmp_path):
    for corner, temp in study.CROSSINGS:
        key = f"sat_{corner}_{'hot' if temp > 0 else 'cold'}"
        write_run(tmp_path / key, "sat", f"{corner}_temp_{temp}.0",
                  "quiescent_error_mv = 2\ngate_gap_a_mv = -100\ngate_gap_b_mv = 150\n")
    line = study.crossing_errors(tmp_path)
    assert line["sat_ss_1v08_cold_error_mv"] == 2 and line["sat_tt_1v20_hot_gap_mv"] == -100
    assert len(line) == 2 * len(study.CROSSINGS)


def test_supply_of_a_run_that_did_not_settle_is_counted(tmp_path):
    write_run(tmp_path / "nominal", "supply", "tt_1v20", "op_idd_ua = 55\nidd_ua = 55.5\n")
    write_run(tmp_path / "nominal", "supply", "ss_1v20",
              "op_idd_ua = 49\nsupply not settled: 2 uA between 10 us and 20 us of power-up\nidd_ua = 51\n")
    for corner in ("tt_1v20", "ss_1v20", "ff_1v20"):
        for number in (1, 2):
            write_run(tmp_path / "mc", "supply_mc", f"{corner}_sample_{number}", f"op_idd_ua = 50\nidd_ua = {50 + number}\n")
    line = study.supply_line(tmp_path / "nominal", tmp_path / "mc")
    assert line["idd_max"] == 55.5 and line["idd_min"] == 51 and line["idd_unsettled"] == 1
    assert line["idd_mc_min"] == 51 and line["idd_mc_max"] == 52
    write_run(tmp_path / "nominal", "supply", "ff_1v20", "supply not settled: 5 uA\n")
    with pytest.raises(ParameterError, match="idd_ua"):
        study.supply_line(tmp_path / "nominal", tmp_path / "mc")


def test_a_kept_compensation_serves_only_the_same_conveyor(tmp_path):
    attempts = {attempt.name: attempt for attempt in study.attempts()}
    tuned = replace(attempts["short"], filter=study.compensation(0.5, 10.0))
    study.keep_compensation(tuned, tmp_path)
    assert study.kept_compensation(attempts["short"], tmp_path) == tuned.filter
    assert study.kept_compensation(attempts["folded"], tmp_path) is None
    (tmp_path / "tuned.txt").write_text("garbled\n")
    assert study.kept_compensation(attempts["short"], tmp_path) is None


def test_plot_of_supply_against_thd_and_count(tmp_path):
    import importlib.util

    spec = importlib.util.spec_from_file_location("conveyor_study_plot", "doc/conveyor_study_plot.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    results = tmp_path / "results.csv"
    study.write_results([("baseline", {"idd_max": 55.3, "thd_tt": 8.1, "thd_ss": 9.5, "thd_ff": 15.3, "mc_pass": 32}),
                         ("folded", {"idd_max": 62.3, "thd_tt": 1.2, "thd_ss": 3.0, "thd_ff": 1.0, "mc_pass": 26})],
                        results)
    png = tmp_path / "plot.png"
    assert plot.main(["--results", str(results), "--out", str(png)]) == 0
    assert png.read_bytes()[:4] == b"\x89PNG"
    study.write_results([("baseline", {})], results)
    with pytest.raises(SystemExit):
        plot.main(["--results", str(results), "--out", str(png)])


def test_a_large_node_capacitor_takes_more_units():
    # side is that of each of two units, so 2 x 1500 um^2 needs four units of 27.4 um
    fields = dict(study.compensation(1.0, math.sqrt(1500)))
    kind, params = parse_name(fields["node_a_cap"])
    assert kind == "mim" and params["units"] == [4]
    assert params["w"] <= study.SIDE_MAX
    assert sum(params["units"]) * params["w"] ** 2 == pytest.approx(3000, rel=0.01)
    assert parse_name(dict(study.compensation(1.0, 29.0))["node_a_cap"])[1]["units"] == [2]


# compensation centred over the spread

def spread_runs(root, values, samples=None):
    """ac runs named as signoff names them with --at temp=..., and mc samples beside them."""
    for run, (f0, q) in values.items():
        write_run(root / "ac", "ac", run, f"f0_ratio = {f0}\nq = {q}\n")
    for corner, pairs in (samples or {}).items():
        for number, (f0, q) in enumerate(pairs, 1):
            write_run(root / "mc", "mc", f"{corner}_sample_{number}", f"f0_ratio = {f0}\nq = {q}\n")


SPREAD = {"tt_1v08_temp_27.0": (1.00, 1.00), "ss_1v08_temp_27.0": (0.98, 1.02), "ff_1v08_temp_27.0": (1.02, 0.98),
          "ss_1v08_temp_-40.0": (0.96, 1.05), "ff_1v20_temp_85.0": (1.04, 0.95)}


def test_spread_adds_each_corner_mean_and_keeps_its_shift(tmp_path):
    samples = {"tt_1v08": [(0.99, 1.05), (1.01, 1.07)], "ss_1v08": [(0.97, 1.08), (0.99, 1.10)],
               "ff_1v08": [(1.01, 1.00), (1.03, 1.02)]}
    spread_runs(tmp_path, SPREAD, samples)
    f0s, qs, shift = study.spread_values(tmp_path / "ac", tmp_path / "mc")
    assert len(f0s) == len(qs) == len(SPREAD) + 3
    # means against the 27 C runs: tt q 1.06 - 1.00, ss q 1.09 - 1.02
    assert shift["tt_1v08"] == pytest.approx((0.0, 0.06))
    assert shift["ss_1v08"] == pytest.approx((0.0, 0.07))
    assert max(qs) == pytest.approx(1.09) and min(qs) == pytest.approx(0.95)
    # a trial point borrows the shift
    spread_runs(tmp_path / "trial", {run: (f0 + 0.01, q) for run, (f0, q) in SPREAD.items()})
    f0s, qs, again = study.spread_values(tmp_path / "trial" / "ac", mc_shift=shift)
    assert again == shift and max(qs) == pytest.approx(1.09) and max(f0s) == pytest.approx(1.05)


def test_spread_without_a_27_c_run_fails(tmp_path):
    spread_runs(tmp_path, {"ss_1v08_temp_-40.0": (0.96, 1.05)}, {"ss_1v08": [(0.97, 1.08), (0.99, 1.10)]})
    with pytest.raises(ParameterError, match="no 27 C ac run"):
        study.spread_values(tmp_path / "ac", mc_shift={"ss_1v08": (0.0, 0.05)})


def test_spread_with_a_garbled_or_missing_figure_fails(tmp_path):
    spread_runs(tmp_path, SPREAD)
    (tmp_path / "ac" / "spec" / "ac" / "tt_1v08_temp_27.0" / "run.log").write_text("f0_ratio = 1.0\nq = abc\n")
    with pytest.raises(ParameterError, match="unparsed"):
        study.spread_values(tmp_path / "ac")
    (tmp_path / "ac" / "spec" / "ac" / "tt_1v08_temp_27.0" / "run.log").write_text("f0_ratio = 1.0\n")
    with pytest.raises(ParameterError, match="printed no q"):
        study.spread_values(tmp_path / "ac")


@pytest.mark.parametrize("values", [[0.95, 1.05, 1.0], [1.05, 0.95, 1.0]])
def test_middle_of_the_spread_in_either_order(values):
    assert study.middle(values) == pytest.approx(1.0)


def linear(scale, area):
    """A made-up linear filter: f0 falls with the capacitor, q rises with the leads."""
    return 1 + 0.1 * (scale - 0.5) - 2e-4 * (area - 300), 1 - 0.3 * (scale - 0.5) + 1e-4 * (area - 300)


def test_newton_reaches_the_root_of_a_linear_filter_in_one_step():
    scale, area = 0.8, 200.0
    results = [linear(scale, area), linear(scale * 1.2, area), linear(scale, area + study.AREA_STEP)]
    assert study.newton(scale, area, results) == pytest.approx((0.5, 300.0))


def test_newton_holds_its_range_and_refuses_a_flat_filter():
    scale, area = 0.06, 5.0
    steep = [(1.5, 1.0), (1.5 + 0.012, 1.0), (1.5, 1.0 + 1e-3)]
    assert study.newton(scale, area, steep)[0] == 0.05
    with pytest.raises(ParameterError, match="no step"):
        study.newton(0.5, 300.0, [(1.0, 1.0)] * 3)
