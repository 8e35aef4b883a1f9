"""The conveyor's levers in the biquad: every attempt through the same study benches, a table line each."""

import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from barnacle.blocks import biquad, fdccii
from barnacle.blocks.fdccii import Mos
from barnacle.primitives.base import ParameterError
from barnacle.sizing.conveyor import chosen, first, port_b_scaled, scaled, short_outputs

OUT = "build/conveyor_study"
RESULTS = "doc/conveyor_study.csv"
SAMPLES = 40
HOT, COLD = 85, -40
SIX = ["tt_1v20", "tt_1v08", "ss_1v20", "ss_1v08", "ff_1v20", "ff_1v08"]
CROSSINGS = [("tt_1v20", HOT), ("ff_1v20", HOT), ("ff_1v08", HOT), ("ss_1v08", COLD)]


@dataclass(frozen=True)
class Attempt:
    name: str
    title: str
    conveyor: fdccii.Conveyor
    # biquad.Filter fields that the attempt sets, as (name, value) pairs
    filter: tuple = ()
    # the compensation is centred over the six corners before the runs; the baseline keeps its own
    tuned: bool = True

    def biquad(self):
        return replace(biquad.Filter(), design=self.conveyor, **dict(self.filter))


@dataclass(frozen=True)
class Run:
    """One signoff sim call: a bench of the biquad (or the FDCCII) at some corners."""
    key: str
    bench: str
    corners: tuple
    temp: int = None
    cell: str = "biquad"


RUNS = [
    Run("ac", "ac", tuple(SIX)),
    *[Run(f"ac_{corner}_{'hot' if temp > 0 else 'cold'}", "ac", (corner,), temp) for corner, temp in CROSSINGS],
    Run("sat", "sat", tuple(SIX)),
    *[Run(f"sat_{corner}_{'hot' if temp > 0 else 'cold'}", "sat", (corner,), temp) for corner, temp in CROSSINGS],
    Run("startup_cold", "startup", ("ss_1v08",), COLD),
    Run("startup_hot", "startup", ("ff_1v20",), HOT),
    Run("thd", "thd", ("tt_1v20", "ss_1v08", "ff_1v20")),
    Run("mc", "mc", ("ss_1v08",)),
    Run("lx_mc", "xport_mc", ("ss_1v08",), cell="fdccii"),
    Run("lx", "xport", ("ss_1v08", "ff_1v20"), cell="fdccii"),
    Run("supply", "supply", ("tt_1v20", "ss_1v20", "ff_1v20")),
    Run("supply_mc", "supply_mc", ("tt_1v20", "ss_1v20", "ff_1v20")),
    Run("pm", "pm", ("tt_1v20", "ss_1v08", "ff_1v20")),
    Run("noise", "noise", ("tt_1v20",)),
    Run("zout", "zout", tuple(SIX)),
]


def pmos_wider(c, factor):
    """PMOS outputs, copies and folds wider by factor, both ports."""
    return replace(c, pout=scaled(c.pout, factor), fold_p=scaled(c.fold_p, factor),
                   pout_b=scaled(c.pout_b, factor) if c.pout_b else None)


def pmos_from(c, other):
    """c with the PMOS outputs, copies and folds of another design."""
    return replace(c, pout=other.pout, pout_b=other.pout_b, fold_p=other.fold_p)


def replica_biased(c):
    """Iq from a PMOS diode at the outputs' density in place of the servo; port A idles at two units."""
    return replace(c, iq_source="replica", pq_replica=Mos(c.pout.w, c.pout.l, c.pout.fingers // 2))


def attempts():
    base = first()
    bp = port_b_scaled(replace(base, bp_direct=True), 1.5)
    folded_short_bp = short_outputs(replace(bp, input_stage="folded"), 1)
    bp25 = short_outputs(replace(port_b_scaled(replace(base, bp_direct=True), 1.25), input_stage="folded"), 1)
    return [
        Attempt("baseline", "first version", base, filter=compensation(1.0, 22.3), tuned=False),
        Attempt("bp_direct", "BP from port B's output gates, port B at 3 uA", bp),
        Attempt("short", "outputs, copies and folds at L 1 um", short_outputs(base, 1)),
        Attempt("drive", "gate buffer at 4 uA, coupling doubled", replace(base, buffer_units=4, shift_c=(8, 15.65))),
        Attempt("servo", "servo pair of 1/4 um a finger for a smaller offset", replace(base, servo_pair=Mos(1, 4, 4))),
        Attempt("short_bp", "outputs at L 1 um, BP from port B's output gates, port B at 3 uA", short_outputs(bp, 1)),
        Attempt("folded", "input stage folded into an NMOS mirror", replace(base, input_stage="folded")),
        Attempt("folded_short", "folded input stage, outputs at L 1 um", short_outputs(replace(base, input_stage="folded"), 1)),
        Attempt("folded_short_bp", "folded input stage, outputs at L 1 um, BP from port B's gates", folded_short_bp),
        Attempt("folded_short_bp_ahuja", "as folded_short_bp, Ahuja capacitors of 392 fF",
                replace(folded_short_bp, ahuja_c=(1, 14))),
        Attempt("folded_short_bp_ahuja11", "as folded_short_bp, Ahuja capacitors of 242 fF",
                replace(folded_short_bp, ahuja_c=(1, 11))),
        Attempt("folded_short_bp25", "as folded_short_bp, port B at 2.5 uA", bp25),
        Attempt("folded_short_bp_wide", "as folded_short_bp, PMOS outputs twice as wide", pmos_wider(folded_short_bp, 2)),
        Attempt("replica", "as folded_short_bp, Iq from a PMOS replica in place of the servo",
                replica_biased(folded_short_bp)),
        Attempt("replica_plong", "as replica, PMOS outputs, copies, folds and replica back at L 2 um",
                replica_biased(pmos_from(folded_short_bp, bp))),
        Attempt("combined", "folded input stage, outputs at L 1 um, BP from port B's gates, Ahuja capacitors "
                "of 392 fF, Iq from a PMOS replica", replica_biased(replace(folded_short_bp, ahuja_c=(1, 14)))),
        # output impedance: port B back at 2 uA
        Attempt("folded_short_bp20", "as folded_short_bp, port B at 2 uA (the chosen second version)",
                short_outputs(replace(base, bp_direct=True, input_stage="folded"), 1)),
        Attempt("folded_short_bp20_servo_wide", "as folded_short_bp20, servo pair four times as wide",
                replace(short_outputs(replace(base, bp_direct=True, input_stage="folded"), 1),
                        servo_pair=Mos(2, 1, 4))),
        # saturation margin: servo tails and the input tails at the cold trough
        Attempt("servo_wide", "as folded_short_bp25, servo pair four times as wide",
                replace(bp25, servo_pair=Mos(2, 1, 4))),
        Attempt("native_narrow", "as folded_short_bp25, native followers of 4/0.5 um",
                replace(bp25, native=Mos(4, 0.5, 1))),
        Attempt("servo_wide_native_narrow", "as folded_short_bp25, both",
                replace(bp25, servo_pair=Mos(2, 1, 4), native=Mos(4, 0.5, 1))),
    ]


# study configuration

BIQUAD_BENCHES = {
    "ac": ("benches/biquad/ac.sp", {"may_fail": ["f0", "f_low", "f_high"]}),
    "mc": ("benches/biquad/ac.sp", {"may_fail": ["f0", "f_low", "f_high"]}),
    "thd": ("benches/biquad/thd.sp", {}),
    "supply": ("benches/biquad/supply.sp", {}),
    "supply_mc": ("benches/biquad/supply.sp", {}),
    "pm": ("benches/biquad/pm.sp", {}),
    # signoff drops the netlist's comments, so the post script reads the roles from the attempt's own netlist
    "sat": ("benches/biquad/sat.sp", {"post": "python3 benches/biquad/sat_margin.py {folder}/biquad.spice"}),
    "startup": ("benches/biquad/startup.sp", {}),
    "noise": ("benches/biquad/noise.sp", {}),
    "zout": ("benches/biquad/zout.sp", {}),
}


def toml_list(values):
    return "[" + ", ".join(f'"{value}"' for value in values) + "]"


def bench_lines(name, deck, options, may_fail_from=None, folder=""):
    lines = ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"']
    for key, value in options.items():
        if key == "post":
            lines.append(f'post = "{value.format(folder=folder)}"')
        elif key == "may_fail":
            lines.append(f"may_fail = {toml_list(value)}")
    if name == "pm" and may_fail_from:
        lines.append(f"may_fail = {toml_list(may_fail_from)}")
    return lines + [""]


def pm_may_fail(config="signoff/biquad.toml"):
    import tomllib

    with open(config, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    found = [bench.get("may_fail", []) for bench in benches if bench["name"] == "pm"]
    if not found:
        raise ParameterError("config", f"{config} has no pm bench")
    return found[0]


def config_text(folder, cell, pm_names=()):
    """A configuration of the study's own benches, reading the attempt's netlist from folder."""
    if cell == "biquad":
        lines = ['include = ["signoff/biquad.limits.toml"]']
    elif cell == "fdccii":
        lines = ['include = ["signoff/fdccii.limits.toml"]']
    else:
        raise ParameterError("cell", f"{cell!r} is neither biquad nor fdccii")
    lines += ["", "[library]", 'layout = ""', f'schematic = "{folder}/{{cell}}.spice"', f'cells = ["{cell}"]', ""]
    if cell == "biquad":
        for name, (deck, options) in BIQUAD_BENCHES.items():
            lines += bench_lines(name, deck, options, pm_names, folder)
        lines += ["[[spec]]", 'name = "study_supply_spread"', 'figure = "supply_mc.idd_ua"', "max = 60",
                  'unit = "uA"', f"samples = {SAMPLES}", 'corners = ["tt_1v20", "ss_1v20", "ff_1v20"]',
                  'reason = "the supply spread of the study"', "stretch = true", ""]
    else:
        lines += bench_lines("xport", "benches/fdccii/xport.sp", {})
        lines += bench_lines("xport_mc", "benches/fdccii/xport.sp", {})
        lines += ["[[spec]]", 'name = "study_lx_spread"', 'figure = "xport_mc.lx_b_uh"', "min = 0",
                  'unit = "uH"', f"samples = {SAMPLES}", 'corners = ["ss_1v08"]',
                  'reason = "the L_X spread of the study"', "stretch = true", ""]
    return "\n".join(lines)


# reading the runs

# ngspice's meas drops the space before "=" after a long name
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)")


def figures(log_text):
    """Every "name = number" line of an ngspice log, in order; a line of that form without a number fails."""
    found = []
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ParameterError("log", f"unparsed figure line {line.strip()!r}") from None
        found.append((match.group(1), value))
    return found


def read_runs(folder, bench):
    """{run folder name: {figure: [values]}} for every run of a bench under a signoff output folder."""
    runs = {}
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        raise ParameterError("folder", f"{root} holds no runs")
    for log in sorted(root.glob("*/run.log")):
        values = {}
        # a bench's post script prints into post.log beside the deck's own log
        texts = [log.read_text(errors="replace")]
        if (log.parent / "post.log").is_file():
            texts.append((log.parent / "post.log").read_text(errors="replace"))
        for text in texts:
            for name, value in figures(text):
                values.setdefault(name, []).append(value)
        runs[log.parent.name] = values
    if not runs:
        raise ParameterError("folder", f"{root} holds no run.log")
    return runs


def one(runs, run, name):
    """The last value of a figure in a run; a run that did not print it fails."""
    if run not in runs:
        raise ParameterError("run", f"no run {run!r} (have {sorted(runs)})")
    values = runs[run].get(name)
    if not values:
        raise ParameterError("figure", f"run {run} printed no {name}")
    return values[-1]


def samples(runs, corner):
    names = [run for run in runs if run.startswith(f"{corner}_sample_")]
    if not names:
        raise ParameterError("samples", f"no samples at {corner}")
    return sorted(names, key=lambda run: int(run.rsplit("_", 1)[1]))


def mean_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise ParameterError("values", f"{len(values)} values give no sigma")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def nominal(runs, corner):
    """The corner's own run; a sampled bench also runs the nominal point under the corner's name."""
    names = [run for run in runs if run == corner or run.startswith(f"{corner}_") and "sample" not in run]
    if len(names) != 1:
        raise ParameterError("run", f"{len(names)} nominal runs at {corner}: {names}")
    return names[0]


# gate area

def gate_area(netlist, top):
    """Sum of W L over every kit transistor under subcircuit top, in um^2."""
    cells, current = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current].append(words)
    if top not in cells:
        raise ParameterError("top", f"no subcircuit {top}")

    def area(cell, depth=0):
        if depth > 20:
            raise ParameterError("netlist", f"{cell} nests too deep")
        total = 0.0
        for words in cells[cell]:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            names = [word for word in words if "=" not in word]
            if "m" in params or "mult" in params:
                raise ParameterError("netlist", f"{' '.join(words)} has a multiplier")
            target = names[-1]
            if target.startswith("sky130_fd_pr__") and ("fet" in target):
                if "w" not in params or "l" not in params:
                    raise ParameterError("netlist", f"{' '.join(words)} has no W or L")
                total += float(params["w"]) * float(params["l"])
            elif target in cells:
                total += area(target, depth + 1)
            elif not target.startswith("sky130_fd_pr__"):
                raise ParameterError("netlist", f"{target} is not defined")
        return total

    return area(top)


# building and running

def build(attempt, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    filter_design = attempt.biquad()
    (folder / "biquad.spice").write_text(biquad.schematic(filter_design))
    (folder / "fdccii.spice").write_text(fdccii.schematic(attempt.conveyor.with_outputs(fdccii.OUTPUTS)))
    for cell in ("biquad", "fdccii"):
        (folder / f"{cell}.toml").write_text(config_text(folder, cell, pm_may_fail()))
    return folder


def simulate(folder, run, jobs, log):
    out = Path(folder) / "runs" / run.key
    command = ["signoff", "sim", str(Path(folder) / f"{run.cell}.toml"), run.bench, "--schematic",
               "--corner", ",".join(run.corners), "-j", str(jobs), "--out", str(out)]
    if run.temp is not None:
        command += ["--at", f"temp={run.temp}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
    log.flush()
    # signoff sim exits 1 when a row misses, which a study expects; a run that failed otherwise shows up
    # as a part not measured when the line is read
    if result.returncode not in (0, 1):
        log.write(f"exit {result.returncode}\n")
    return out


# the study line of an attempt

def corner_of(run):
    """The corner name at the head of a run folder's name (tt_1v20_sample_3, ff_1v20_temp_85)."""
    match = re.match(r"(tt|ss|ff)_1v(08|20)", run)
    if not match:
        raise ParameterError("run", f"{run!r} names no corner")
    return match.group(0)


def least(pairs):
    """(value, label) with the least value."""
    if not pairs:
        raise ParameterError("values", "nothing to compare")
    return min(pairs, key=lambda pair: pair[0])


def greatest(pairs):
    if not pairs:
        raise ParameterError("values", "nothing to compare")
    return max(pairs, key=lambda pair: pair[0])


def crossing_line(runs_folder, key):
    runs = read_runs(Path(runs_folder) / key, "ac")
    (run,) = runs
    return {"op": one(runs, run, "op_physical"), "f0": one(runs, run, "f0_ratio"), "q": one(runs, run, "q")}


def ac_line(folder):
    runs = read_runs(folder, "ac")
    f0 = [one(runs, run, "f0_ratio") for run in runs]
    q = [one(runs, run, "q") for run in runs]
    return {"f0_min": min(f0), "f0_max": max(f0), "q_min": min(q), "q_max": max(q)}


def mc_line(folder):
    runs = read_runs(folder, "mc")
    names = samples(runs, "ss_1v08")
    f0 = [one(runs, run, "f0_ratio") for run in names]
    q = [one(runs, run, "q") for run in names]
    passed = sum(one(runs, run, "f0_q_pass") for run in names)
    physical = sum(one(runs, run, "op_physical") for run in names)
    f0_mean, f0_sigma = mean_sigma(f0)
    q_mean, q_sigma = mean_sigma(q)
    return {"mc_pass": passed, "mc_samples": len(names), "mc_physical": physical, "f0_mean": f0_mean,
            "f0_sigma_pct": 100 * f0_sigma / f0_mean, "q_mean": q_mean, "q_sigma_pct": 100 * q_sigma / q_mean}


def lx_nominal_line(folder):
    runs = read_runs(folder, "xport")
    return {f"lx_b_{corner[:2]}_uh": one(runs, nominal(runs, corner), "lx_b_uh") for corner in ("ss_1v08", "ff_1v20")}


def lx_line(folder):
    runs = read_runs(folder, "xport_mc")
    names = samples(runs, "ss_1v08")
    line = {}
    for port in "ab":
        mean, sigma = mean_sigma([one(runs, run, f"lx_{port}_uh") for run in names])
        line[f"lx_{port}_uh"], line[f"lx_{port}_sigma_pct"] = mean, 100 * sigma / mean
    return line


UNSETTLED = "supply not settled"


def supply(runs, run, folder, unsettled):
    """The supply bench's current after 20 us of power-up. Where it still moved by more than 0.01 uA from
    10 us, the bench voids its run after printing it, and the run is counted as unsettled."""
    if UNSETTLED in (Path(folder) / run / "run.log").read_text(errors="replace"):
        unsettled.append(run)
    return one(runs, run, "idd_ua")


def supply_line(folder, mc_folder):
    runs = read_runs(folder, "supply")
    unsettled = []
    nominal_values = [supply(runs, run, Path(folder) / "spec" / "supply", unsettled) for run in runs]
    mc_runs = read_runs(mc_folder, "supply_mc")
    spread = []
    for corner in ("tt_1v20", "ss_1v20", "ff_1v20"):
        spread += [supply(mc_runs, run, Path(mc_folder) / "spec" / "supply_mc", unsettled)
                   for run in samples(mc_runs, corner)]
    mean, sigma = mean_sigma(spread)
    return {"idd_max": max(nominal_values), "idd_min": min(nominal_values), "idd_mc_min": min(spread),
            "idd_mc_max": max(spread), "idd_mc_sigma": sigma, "idd_unsettled": len(unsettled)}


PM_CASES = {"held_0p5": "{port}_held", "held_0p": "{port}_held_0p", "held_2p": "{port}_held_2p",
            "open_0p5": "{port}_open", "open_0p": "{port}_open_0p", "open_2p": "{port}_open_2p"}


def pm_line(folder):
    runs = read_runs(folder, "pm")
    line = {}
    for case, pattern in PM_CASES.items():
        line[f"pm_{case}"] = min(one(runs, run, f"pm_{pattern.format(port=port)}_deg") for run in runs for port in "ab")
    line["pm_worst"] = min(one(runs, run, "pm_deg") for run in runs)
    return line


def thd_line(folder):
    runs = read_runs(folder, "thd")
    return {f"thd_{corner_of(run)[:2]}": one(runs, run, "thd_bp_pct") for run in runs}


def startup_line(cold_folder, hot_folder):
    cold = read_runs(cold_folder, "startup")
    hot = read_runs(hot_folder, "startup")
    (cold_run,), (hot_run,) = cold, hot
    line = {f"ramp_{ramp}": one(cold, cold_run, f"recover_ramp_{ramp}_mv") for ramp in ("30u", "100u", "300u", "1m")}
    for label, runs, run in (("cold", cold, cold_run), ("hot", hot, hot_run)):
        line[f"release_{label}"] = max(one(runs, run, f"recover_release_{pair}_mv") for pair in ("00", "0v", "v0", "vv"))
    return line


LEAST_AT = re.compile(r"least margin at (quiescent|trough): \S+, instance (\S+) \(([^)]*)\)")


def sat_line(folders):
    """Least margin over the runs, with the run, the conveyor instance and its role, and the worst loop error."""
    found, errors = [], []
    for folder in folders:
        runs = read_runs(folder, "sat")
        for run in runs:
            post = Path(folder) / "spec" / "sat" / run / "post.log"
            named = {m.group(1): m for m in LEAST_AT.finditer(post.read_text())} if post.is_file() else {}
            if set(named) != {"quiescent", "trough"}:
                raise ParameterError("sat", f"{post} names no device at {'the quiescent point' if 'quiescent' not in named else 'the trough'}")
            for point, match in named.items():
                instance = match.group(2).split(".")
                where = f"{run} {point} {instance[2] if len(instance) > 2 else match.group(2)} ({match.group(3)})"
                found.append((one(runs, run, f"sat_margin_{point}_mv"), where))
            errors.append((one(runs, run, "quiescent_error_mv"), run))
    value, where = least(found)
    error, error_where = greatest(errors)
    return {"sat_mv": value, "sat_where": where, "loop_error_mv": error, "loop_error_where": error_where}


def crossing_errors(folder):
    """The X loops' error at each crossing's operating point, from the sat runs there."""
    line = {}
    for corner, temp in CROSSINGS:
        key = f"sat_{corner}_{'hot' if temp > 0 else 'cold'}"
        runs = read_runs(Path(folder) / key, "sat")
        (run,) = runs
        line[f"{key}_error_mv"] = one(runs, run, "quiescent_error_mv")
        line[f"{key}_gap_mv"] = min(one(runs, run, f"gate_gap_{port}_mv") for port in "ab")
    return line


def noise_line(folder):
    runs = read_runs(folder, "noise")
    (run,) = runs
    return {"inoise_pa": one(runs, run, "inoise_f0_pa"), "bp_noise_na": one(runs, run, "bp_noise_na"),
            "dr_db": one(runs, run, "dynamic_range_db")}


def model_line(conveyor_design):
    """The sizing code's L_X of port B at ss 1.08 V and its supply count, for the comparison with the runs."""
    from barnacle.sizing import conveyor

    budget = conveyor.CHOSEN
    estimate = conveyor.estimate(budget, conveyor_design.with_outputs(fdccii.OUTPUTS), conveyor.SIDE, "B")
    nozap = conveyor_design.with_outputs([name for name in fdccii.OUTPUTS if name != "ZAP"])
    return {"lx_b_model_uh": estimate.l_x * 1e6,
            "idd_model_ua": sum(conveyor.count(budget, nozap).values()) * 1e6}


def study_line(folder, conveyor_design=None):
    """Every figure of an attempt's runs; a part whose runs are missing or garbled is named in errors."""
    runs = Path(folder) / "runs"
    line, errors = {}, []
    parts = [
        ("ac", lambda: ac_line(runs / "ac")),
        *[(f"ac_{corner}_{'hot' if temp > 0 else 'cold'}",
           lambda key=f"ac_{corner}_{'hot' if temp > 0 else 'cold'}": {
               f"{key}_{name}": value for name, value in crossing_line(runs, key).items()})
          for corner, temp in CROSSINGS],
        ("thd", lambda: thd_line(runs / "thd")),
        ("mc", lambda: mc_line(runs / "mc")),
        ("lx_mc", lambda: lx_line(runs / "lx_mc")),
        ("lx", lambda: lx_nominal_line(runs / "lx")),
        ("supply", lambda: supply_line(runs / "supply", runs / "supply_mc")),
        ("pm", lambda: pm_line(runs / "pm")),
        ("startup", lambda: startup_line(runs / "startup_cold", runs / "startup_hot")),
        ("sat", lambda: sat_line([runs / "sat"] + [runs / f"sat_{c}_{'hot' if t > 0 else 'cold'}" for c, t in CROSSINGS])),
        ("noise", lambda: noise_line(runs / "noise")),
        ("crossing errors", lambda: crossing_errors(runs)),
    ]
    for name, part in parts:
        try:
            line.update(part())
        except (ParameterError, ValueError, OSError) as error:
            errors.append(f"{name}: {error}")
    if conveyor_design is not None:
        try:
            line.update(model_line(conveyor_design))
        except (ParameterError, ValueError) as error:
            errors.append(f"model: {error}")
    netlist = Path(folder) / "biquad.spice"
    try:
        line["area_um2"] = gate_area(netlist.read_text(), "fdccii_nozap")
    except (ParameterError, OSError) as error:
        errors.append(f"area: {error}")
    return line, errors


# results

COLUMNS = [
    "attempt", "f0_min", "f0_max", "q_min", "q_max",
    *[f"ac_{corner}_{'hot' if temp > 0 else 'cold'}_{name}" for corner, temp in CROSSINGS for name in ("op", "f0", "q")],
    *[f"sat_{corner}_{'hot' if temp > 0 else 'cold'}_{name}" for corner, temp in CROSSINGS for name in ("error_mv", "gap_mv")],
    "sat_mv", "sat_where", "loop_error_mv", "loop_error_where", "ramp_30u", "ramp_100u", "ramp_300u", "ramp_1m", "release_cold", "release_hot",
    "thd_tt", "thd_ss", "thd_ff", "mc_pass", "mc_samples", "mc_physical", "f0_mean", "f0_sigma_pct", "q_mean",
    "q_sigma_pct", "lx_a_uh", "lx_a_sigma_pct", "lx_b_uh", "lx_b_sigma_pct",
    *[f"pm_{case}" for case in PM_CASES], "pm_worst",
    "idd_min", "idd_max", "idd_mc_min", "idd_mc_max", "idd_mc_sigma", "idd_unsettled", "inoise_pa", "bp_noise_na", "dr_db", "area_um2",
    "lx_b_ss_uh", "lx_b_ff_uh", "lx_b_model_uh", "idd_model_ua",
]


def write_results(lines, path):
    """One row an attempt; a figure that was not measured is written as "none"."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for name, line in lines:
            row = [name]
            for column in COLUMNS[1:]:
                value = line.get(column)
                row.append("none" if value is None else value if isinstance(value, str) else f"{value:.6g}")
            writer.writerow(row)


def read_results(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ParameterError("results", f"{path} does not start with the study's columns")
    lines = []
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise ParameterError("results", f"{path}: a row of {len(row)} fields, not {len(COLUMNS)}")
        lines.append(dict(zip(COLUMNS, row)))
    return lines


# tables of the study document, in the plan's order of rows

TABLES = [
    ("Operating point at the crossings (X loop error in mV, then f0_ratio and Q from the ac bench)",
     [("tt 1.2 V 85 C", "sat_tt_1v20_hot_error_mv"), ("f0", "ac_tt_1v20_hot_f0"), ("Q", "ac_tt_1v20_hot_q"),
      ("ff 1.2 V 85 C", "sat_ff_1v20_hot_error_mv"), ("f0", "ac_ff_1v20_hot_f0"), ("Q", "ac_ff_1v20_hot_q"),
      ("ff 1.08 V 85 C", "sat_ff_1v08_hot_error_mv"), ("f0", "ac_ff_1v08_hot_f0"), ("Q", "ac_ff_1v08_hot_q"),
      ("ss 1.08 V -40 C", "sat_ss_1v08_cold_error_mv"), ("f0", "ac_ss_1v08_cold_f0"),
      ("Q", "ac_ss_1v08_cold_q")]),
    ("PMOS gate less NMOS gate at the quiescent point, the lesser port (mV)",
     [("tt 1.2 V 85 C", "sat_tt_1v20_hot_gap_mv"), ("ff 1.2 V 85 C", "sat_ff_1v20_hot_gap_mv"),
      ("ff 1.08 V 85 C", "sat_ff_1v08_hot_gap_mv"), ("ss 1.08 V -40 C", "sat_ss_1v08_cold_gap_mv")]),
    ("Recovery at the crossings (mV off the quiescent point 5 us after the event)",
     [("ramp 30 us", "ramp_30u"), ("ramp 100 us", "ramp_100u"), ("ramp 300 us", "ramp_300u"),
      ("ramp 1 ms", "ramp_1m"), ("release, ss -40 C", "release_cold"), ("release, ff 1.2 V 85 C", "release_hot"),
      ("least Vds - Vdsat (mV)", "sat_mv"), ("at", "sat_where")]),
    ("f0 and Q at the six 27 C corners, and THD",
     [("f0_ratio", "f0_min..f0_max"), ("Q", "q_min..q_max"), ("THD tt 1.2 V (%)", "thd_tt"),
      ("THD ss 1.08 V (%)", "thd_ss"), ("THD ff 1.2 V (%)", "thd_ff")]),
    ("Monte Carlo, 40 samples at ss 1.08 V",
     [("pass", "mc_pass"), ("f0 mean", "f0_mean"), ("f0 sigma (%)", "f0_sigma_pct"), ("Q mean", "q_mean"),
      ("Q sigma (%)", "q_sigma_pct"), ("L_X A (uH)", "lx_a_uh"), ("sigma (%)", "lx_a_sigma_pct"),
      ("L_X B (uH)", "lx_b_uh"), ("sigma (%)", "lx_b_sigma_pct")]),
    ("X loop margin, worst of both ports at tt 1.2 V, ss 1.08 V and ff 1.2 V (degrees)",
     [("held 0 pF", "pm_held_0p"), ("held 0.5 pF", "pm_held_0p5"), ("held 2 pF", "pm_held_2p"),
      ("open 0 pF", "pm_open_0p"), ("open 0.5 pF", "pm_open_0p5"), ("open 2 pF", "pm_open_2p"),
      ("with +-10 uA", "pm_worst")]),
    ("Supply, noise and area",
     [("supply, 1.2 V corners (uA)", "idd_min..idd_max"), ("over 120 samples", "idd_mc_min..idd_mc_max"),
      ("sigma", "idd_mc_sigma"), ("runs not settled in 20 us", "idd_unsettled"), ("noise at f0 (pA/rtHz)", "inoise_pa"), ("BP noise (nA rms)", "bp_noise_na"),
      ("range (dB)", "dr_db"), ("gate area (um^2)", "area_um2")]),
]


def cell(line, key):
    if ".." in key:
        low, high = (cell(line, part) for part in key.split(".."))
        return low if low == high else f"{low} to {high}"
    value = line.get(key, "none")
    try:
        number = float(value)
    except ValueError:
        return value
    return f"{number:.3g}" if abs(number) < 100 else f"{number:.0f}"


def tables(lines):
    """Markdown tables, an attempt a row, from the results file's lines."""
    text = []
    for title, columns in TABLES:
        expanded = []
        for label, key in columns:
            if "{}" in key:
                expanded += [(f"{label} {name}", key.format(name)) for name in ("op", "f0", "q")]
            else:
                expanded.append((label, key))
        text.append(f"{title}:\n")
        text.append("| attempt | " + " | ".join(label for label, _ in expanded) + " |")
        text.append("|---" * (len(expanded) + 1) + "|")
        for line in lines:
            text.append(f"| {line['attempt']} | " + " | ".join(cell(line, key) for _, key in expanded) + " |")
        text.append("")
    return "\n".join(text)


# one machine-notes point against an own deck and the sizing tables: a 1:1 pfet_01v8_lvt mirror of 6.4/4 um
# at 2 uA lags by 8.7 degrees at f0

MIRROR_DECK = "benches/study/mirror_lag.sp"
MIRROR = (6.4, 4.0, 2e-6)


def mirror_lag_simulated(folder, process="tt"):
    """(lag in degrees, gain) of the deck at tt 1.2 V 27 C, run by ngspice on the kit's combined library."""
    import os

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("PDK_ROOT", "is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ParameterError("PDK_ROOT", f"{library} is missing")
    title, *body = Path(MIRROR_DECK).read_text().splitlines()
    deck = Path(folder) / "mirror_lag.sp"
    deck.write_text("\n".join([title, f".lib {library} {process}", *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    values = dict(figures(result.stdout))
    if result.returncode or "mirror_lag_deg" not in values or "mirror_gain" not in values:
        raise ParameterError("ngspice", f"the mirror deck printed no lag (exit {result.returncode})")
    return values["mirror_lag_deg"], values["mirror_gain"]


def mirror_lag_model():
    """The same lag from the gm/ID tables: both gates' capacitance against the diode's gm."""
    from barnacle.sizing.conveyor import OMEGA, PMOS
    from barnacle.sizing.table import Table

    w, l, current = MIRROR
    table = Table.load(PMOS, "tt", 1.2, 27)
    vsg = table.gate_voltage(current / w, l, 0.6)
    gm = table.lookup("gm", l, vsg, 0.6) * w
    cgg = table.lookup("cgg", l, vsg, 0.6) * w
    return math.degrees(math.atan(OMEGA * 2 * cgg / gm))


# compensation of each attempt: the leads' length and node a's capacitor, set for the middle of the six corners

LEAD_W = 2.85
LEAD_A, LEAD_B = 3.25, 2.0
LEAD_MIN = 0.6
AREA_STEP = 150.0
# a smaller capacitor is left out
SIDE_MIN = 5.0
SIDE_MAX = 29.9


def compensation(scale, side):
    """Filter fields for lead lengths scale times the first version's and node a's capacitor of that side."""
    from barnacle.primitives import mim, resistor

    # two MiM units up to the kit's 30 um side, more units beyond
    units = 2
    while side * math.sqrt(2 / units) > SIDE_MAX:
        units += 1
    unit_side = snap(side * math.sqrt(2 / units))
    fields = {"node_a_lead": resistor.name(LEAD_W, snap(max(LEAD_A * scale, LEAD_MIN)), 1),
              "node_b_lead": resistor.name(LEAD_W, snap(max(LEAD_B * scale, LEAD_MIN)), 1),
              "node_a_cap": mim.name(units, unit_side, unit_side) if side >= SIDE_MIN else None}
    return tuple(fields.items())


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def middle(values):
    if not values:
        raise ParameterError("values", "no values")
    return (max(values) + min(values)) / 2


def centre(folder):
    """(f0_ratio, q) at the middle of their spread over the ac runs in folder."""
    runs = read_runs(folder, "ac")
    return (middle([one(runs, run, "f0_ratio") for run in runs]), middle([one(runs, run, "q") for run in runs]))


def conveyor_key(attempt):
    """A digest of the attempt's conveyor netlist, so that a kept compensation is used for that conveyor only."""
    import hashlib

    design = attempt.conveyor.with_outputs([name for name in fdccii.OUTPUTS if name != "ZAP"])
    return hashlib.sha256(fdccii.subckt(design).encode()).hexdigest()[:16]


COMPENSATION = ("node_a_lead", "node_b_lead", "node_a_cap")


def kept_compensation(attempt, folder):
    """The filter fields of an earlier tuning of the same conveyor, or None."""
    path = Path(folder) / "tuned.txt"
    if not path.is_file():
        return None
    words = path.read_text().split()
    if len(words) != 1 + len(COMPENSATION) or words[0] != conveyor_key(attempt):
        return None
    return tuple((name, None if value == "none" else value) for name, value in zip(COMPENSATION, words[1:]))


def keep_compensation(attempt, folder):
    fields = dict(attempt.filter)
    values = [fields.get(name) or "none" for name in COMPENSATION]
    (Path(folder) / "tuned.txt").write_text(" ".join([conveyor_key(attempt)] + values) + "\n")


def newton(scale, area, results):
    """The next (lead scale, capacitor area) from (f0, q) at the point, at 1.2 times the scale and at
    AREA_STEP more area, for f0 and q of 1; held to 0.05 to 3 and 0 to 3600 um^2."""
    (f0, q), (f0_s, q_s), (f0_c, q_c) = results
    # Jacobian columns: d/d scale and d/d area
    a11, a12 = (f0_s - f0) / (0.2 * scale), (f0_c - f0) / AREA_STEP
    a21, a22 = (q_s - q) / (0.2 * scale), (q_c - q) / AREA_STEP
    det = a11 * a22 - a12 * a21
    if abs(det) < 1e-12:
        raise ParameterError("tune", f"no step from {results}")
    d_scale = ((1 - f0) * a22 - a12 * (1 - q)) / det
    d_area = (a11 * (1 - q) - a21 * (1 - f0)) / det
    return min(max(scale + d_scale, 0.05), 3.0), min(max(area + d_area, 0.0), 3600.0)


def ac_trials(attempt, prefix, points, jobs, log, temps=None):
    """[(folder, ac output)] of the attempt at each (lead scale, capacitor area), the ac runs side by side."""
    runs = []
    for index, (scale, area) in enumerate(points):
        trial = replace(attempt, filter=compensation(scale, math.sqrt(max(area, 0))))
        sub = build(trial, Path(f"{prefix}_{index}"))
        out = sub / "runs" / "ac"
        command = ["signoff", "sim", str(sub / "biquad.toml"), "ac", "--schematic", "--corner", ",".join(SIX),
                   "-j", str(max(1, jobs // len(points))), "--out", str(out)]
        if temps:
            command += ["--at", "temp=" + ",".join(str(temp) for temp in temps)]
        runs.append((sub, out, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    for _, _, process in runs:
        log.write(process.communicate()[0])
    return [(sub, out) for sub, out, _ in runs]


def tune(attempt, folder, jobs, log, rounds=2):
    """Newton steps on (lead scale, capacitor area) for f0_ratio and q centred at 1 over the six corners."""
    kept = kept_compensation(attempt, folder)
    if kept:
        log.write(f"kept compensation: {dict(kept)}\n")
        return replace(attempt, filter=kept)
    scale, area = 1.0, 22.3 ** 2
    for number in range(rounds):
        points = [(scale, area), (scale * 1.2, area), (scale, area + AREA_STEP)]
        results = [centre(out) for _, out in ac_trials(attempt, Path(folder) / f"tune{number}", points, jobs, log)]
        log.write(f"round {number}: scale {scale:.3f} area {area:.0f}: f0 {results[0][0]:.4f} q {results[0][1]:.4f}\n")
        scale, area = newton(scale, area, results)
    log.write(f"tuned: scale {scale:.3f} area {area:.0f}\n")
    tuned = replace(attempt, filter=compensation(scale, math.sqrt(area)))
    keep_compensation(tuned, folder)
    return tuned


TEMPS = (COLD, 27, HOT)
MC_CORNERS = ("tt_1v08", "ss_1v08", "ff_1v08")


def spread_values(folder, mc_folder=None, mc_shift=None):
    """f0_ratio and q of every ac run in folder, with each 1.08 V corner's Monte Carlo mean beside them.

    The means come from mc_folder's samples, or else from the corner's own value plus mc_shift[corner], the
    (f0, q) that mismatch moved the mean by at the last point where the samples ran. Returns (f0s, qs, shift).
    """
    runs = read_runs(folder, "ac")
    f0s = [one(runs, run, "f0_ratio") for run in runs]
    qs = [one(runs, run, "q") for run in runs]
    at_27 = {corner_of(run): run for run in runs if run.endswith("temp_27.0") or run in SIX}
    shift = {}
    if mc_folder is not None:
        mc = read_runs(mc_folder, "mc")
        for corner in MC_CORNERS:
            names = samples(mc, corner)
            f0_mean = mean_sigma([one(mc, run, "f0_ratio") for run in names])[0]
            q_mean = mean_sigma([one(mc, run, "q") for run in names])[0]
            base = at_27.get(corner)
            if base is None:
                raise ParameterError("runs", f"no 27 C ac run at {corner} in {folder}")
            shift[corner] = (f0_mean - one(runs, base, "f0_ratio"), q_mean - one(runs, base, "q"))
    elif mc_shift is not None:
        shift = mc_shift
    for corner, (df0, dq) in shift.items():
        if corner not in at_27:
            raise ParameterError("runs", f"no 27 C ac run at {corner} in {folder}")
        f0s.append(one(runs, at_27[corner], "f0_ratio") + df0)
        qs.append(one(runs, at_27[corner], "q") + dq)
    return f0s, qs, shift


def tune_spread(attempt, folder, jobs, log, rounds=2, start=None):
    """Newton steps on (lead scale, capacitor area) that put the middle of f0_ratio's and q's spread at 1.

    The spread is over the six corners at -40, 27 and 85 C and the 40-sample mean at each 1.08 V corner.
    The samples run at each round's own point; the two trial points borrow its mismatch shift.
    """
    scale, area = start or (1.0, 22.3 ** 2)

    def run_mc(sub):
        out = sub / "runs" / "mc"
        command = ["signoff", "sim", str(sub / "biquad.toml"), "mc", "--schematic", "--corner", ",".join(MC_CORNERS),
                   "-j", str(jobs), "--out", str(out)]
        result = subprocess.run(command, capture_output=True, text=True)
        log.write(result.stdout + result.stderr)
        return out

    history = []
    for number in range(rounds + 1):
        points = [(scale, area)] if number == rounds else [(scale, area), (scale * 1.2, area), (scale, area + AREA_STEP)]
        trials = ac_trials(attempt, Path(folder) / f"spread{number}", points, jobs, log, TEMPS)
        mc_out = run_mc(trials[0][0])
        f0s, qs, shift = spread_values(trials[0][1], mc_out)
        results = [(middle(f0s), middle(qs))]
        for _, out in trials[1:]:
            f0s_t, qs_t, _ = spread_values(out, mc_shift=shift)
            results.append((middle(f0s_t), middle(qs_t)))
        (f0, q) = results[0]
        history.append((scale, area, f0, q, min(f0s), max(f0s), min(qs), max(qs)))
        log.write(f"spread round {number}: scale {scale:.3f} area {area:.0f}: f0 {min(f0s):.4f} to {max(f0s):.4f} "
                  f"(middle {f0:.4f}), q {min(qs):.4f} to {max(qs):.4f} (middle {q:.4f})\n")
        log.flush()
        if number == rounds:
            break
        scale, area = newton(scale, area, results)
    tuned = replace(attempt, filter=compensation(scale, math.sqrt(area)))
    return tuned, history


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--results", default=RESULTS)
    parser.add_argument("--attempt", action="append", help="only these attempts")
    parser.add_argument("--run", action="append", help="only these runs")
    parser.add_argument("--read", action="store_true", help="read the runs already in --out, simulate nothing")
    parser.add_argument("--untuned", action="store_true", help="keep the first version's compensation")
    parser.add_argument("--tables", action="store_true", help="print the results file as tables, simulate nothing")
    parser.add_argument("--spread", action="store_true", help="centre the chosen design's compensation over the "
                        "corners at -40, 27 and 85 C and the Monte Carlo means, and print the filter fields")
    parser.add_argument("-j", "--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    if args.tables:
        print(tables(read_results(args.results)))
        return 0
    if args.spread:
        attempt = Attempt("chosen", "the chosen conveyor", chosen())
        folder = Path(args.out) / "spread"
        folder.mkdir(parents=True, exist_ok=True)
        current = biquad.Filter()
        start = (float(re.search(r"_l(\d+p?\d*)_", current.node_a_lead).group(1).replace("p", ".")) / LEAD_A,
                 (float(re.search(r"_w(\d+p?\d*)_", current.node_a_cap).group(1).replace("p", ".")) ** 2)
                 if current.node_a_cap else 0.0)
        with open(folder / "spread.log", "a") as log:
            tuned, history = tune_spread(attempt, folder, args.jobs, log, start=start)
        for scale, area, f0, q, f0_lo, f0_hi, q_lo, q_hi in history:
            print(f"scale {scale:.3f} area {area:.0f} um2: f0 {f0_lo:.4f} to {f0_hi:.4f}, q {q_lo:.4f} to {q_hi:.4f}")
        print("filter fields: " + ", ".join(f"{name} = {value}" for name, value in tuned.filter))
        return 0
    picked = [a for a in attempts() if not args.attempt or a.name in args.attempt]
    runs = [r for r in RUNS if not args.run or r.key in args.run]
    if not picked or not runs:
        raise SystemExit("no attempt or no run chosen")

    lines, failed = [], []
    for attempt in picked:
        folder = Path(args.out) / attempt.name
        folder.mkdir(parents=True, exist_ok=True)
        if not args.read:
            with open(folder / "study.log", "a") as log:
                if attempt.tuned and not args.untuned:
                    try:
                        attempt = tune(attempt, folder, args.jobs, log)
                    except ParameterError as error:
                        failed.append(f"{attempt.name} compensation not centred: {error}")
                    print(f"{attempt.name}: {dict(attempt.filter)}", flush=True)
                build(attempt, folder)
                for run in runs:
                    simulate(folder, run, args.jobs, log)
                    print(f"{attempt.name} {run.key}: done", flush=True)
        line, errors = study_line(folder, attempt.conveyor)
        lines.append((attempt.name, line))
        failed += [f"{attempt.name} {error}" for error in errors]

    lag, gain = mirror_lag_simulated(Path(args.out))
    print(f"1:1 PMOS mirror 6.4/4 um at 2 uA, tt 1.2 V, f0: {lag:.2f} degrees and {gain:.3f} simulated, "
          f"{mirror_lag_model():.2f} degrees from the gm/ID tables (machine notes: 8.7 degrees)")
    if not args.attempt and not args.run:
        write_results(lines, args.results)
        print(f"results: {args.results}")
    for name, line in lines:
        print(name + ": " + ", ".join(f"{key}={value if isinstance(value, str) else f'{value:.4g}'}"
                                      for key, value in line.items()))
    for error in failed:
        print(f"not measured: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
