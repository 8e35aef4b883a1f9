"""ngspice operating-point sweeps of the sizing devices, written as gm/ID tables."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

from barnacle import ngspice_log
from barnacle.sizing.table import COLUMNS, corner_name, number_text, table_name


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    w: float
    lengths: tuple
    drain: tuple
    source_bulk: tuple
    gate_start_mv: int = 0

    @property
    def model(self):
        return "sky130_fd_pr__" + self.name


# Drain voltages are listed without the supply, which every table adds as its last.
# The native follower sits at one length inside bin ntvnative_model.2, with its body at
# VSS and its source about 0.2 V above its gate, so its grid reaches negative VGS and
# source-bulk voltages of up to 1 V.
DEVICES = {device.name: device for device in (
    Device("nfet_01v8_lvt", "n", 2.0, (0.35, 0.5, 1.0, 2.0, 4.0), (0.1, 0.2, 0.4, 0.6), (0.0,)),
    Device("pfet_01v8_lvt", "p", 2.0, (0.35, 0.5, 1.0, 2.0, 4.0), (0.1, 0.2, 0.4, 0.6), (0.0,)),
    Device("nfet_03v3_nvt", "n", 10.0, (0.5,), (0.2, 0.4, 0.6), (0.0, 0.25, 0.5, 0.75, 1.0), gate_start_mv=-600),
)}
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.2, 1.08)
TEMPERATURES = (-40, 27, 85)
GATE_STEP_MV = 50
SWEEP_STEP_MV = 5

# BSIM4 operating-point parameters read from the instance inside the kit's subcircuit
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")

# the operating point prints its reference values too
CLEAN_LOG = ngspice_log.CLEAN + (r"Reference value : +[-+0-9.e]+",)

NOTE = ("id, gm, gds, gmb, cgg, cgs and cgd are per um of W, and cgg, cgs and cgd include overlap. "
        "For a pfet every voltage is a magnitude (vgs is VSG, vds is VSD, vsb is VBS, and vth and vdsat "
        "are magnitudes).")


class SweepError(RuntimeError):
    """An ngspice run that failed or gave output that can't be read."""


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SweepError(f"no combined model library at {library}")
    return library


def matching_constant(model, library):
    """A_VT in V um: the sw_mm_vth0 constant that the model's own subcircuit uses."""
    folder = library.parent / "continuous"
    try:
        models = (folder / "models_fet.spice").read_text()
        constants = (folder / "models_global.spice").read_text()
    except OSError as error:
        raise SweepError(f"can't read the kit's models: {error}") from None
    block = re.search(rf"^\.subckt\s+{model}\s(.*?)^\.ends\s+{model}\b", models, re.S | re.M)
    if not block:
        raise SweepError(f"no subcircuit {model} in {folder / 'models_fet.spice'}")
    names = {name for line in block.group(1).splitlines() if not line.startswith("*")
             for name in re.findall(r"sw_mm_vth0_\w+", line)}
    if len(names) != 1:
        raise SweepError(f"{model} uses {len(names)} sw_mm_vth0 constants, not one: {sorted(names)}")
    name = names.pop()
    values = re.findall(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", constants, re.M)
    if len(values) != 1:
        raise SweepError(f"{name} is set {len(values)} times in {folder / 'models_global.spice'}")
    return float(values[0])


def gate_voltages(device, vdd):
    """VGS grid in mV: GATE_STEP_MV steps from the device's start, ending on the supply."""
    top = round(vdd * 1000)
    points = list(range(device.gate_start_mv, top + 1, GATE_STEP_MV))
    if points[-1] != top:
        points.append(top)
    return points


def sweep_voltages(device, vdd):
    return list(range(device.gate_start_mv, round(vdd * 1000) + 1, SWEEP_STEP_MV))


def drain_voltages(device, vdd):
    return device.drain + (vdd,)


def bias_points(device, vdd):
    return [(l, vds, vsb) for l in device.lengths for vds in drain_voltages(device, vdd)
            for vsb in device.source_bulk]


def vector(device, index, parameter):
    return f"@m.xm{index}.m{device.model}[{parameter}]"


def deck(device, process, vdd, temp, library):
    # a pfet's sources are turned round so that every swept value is a magnitude
    def source(name, node, value):
        return f"{name} {node} 0 dc {value}" if device.polarity == "n" else f"{name} 0 {node} dc {value}"

    def body(name, node, value):
        return f"{name} 0 {node} dc {value}" if device.polarity == "n" else f"{name} {node} 0 dc {value}"

    lines = [f"* gm/ID sweep: {device.model} {process} {vdd} V {temp} C",
             f".lib {library} {process}",
             ".option num_threads=1",
             f".temp {temp}",
             source("vg", "g", 0)]
    points = bias_points(device, vdd)
    for index, (l, vds, vsb) in enumerate(points):
        lines += [source(f"vd{index}", f"d{index}", vds),
                  body(f"vb{index}", f"b{index}", vsb),
                  f"xm{index} d{index} g 0 b{index} {device.model} w={device.w} l={l}"]

    lines.append(".control")
    for index in range(len(points)):
        lines.append("save " + " ".join(vector(device, index, parameter) for parameter in PARAMETERS))
    lines += [f"dc vg {device.gate_start_mv / 1000} {vdd} {SWEEP_STEP_MV / 1000}",
              "set wr_vecnames", "set wr_singlescale", "option numdgt=7"]
    for index in range(len(points)):
        vectors = " ".join(vector(device, index, parameter) for parameter in PARAMETERS)
        lines.append(f"wrdata out{index}.txt {vectors}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(log, returncode, rows):
    ngspice_log.check(log, returncode, [rows], CLEAN_LOG, SweepError)


def read_output(path, device, index, sweep_mv):
    """The sweep's rows as {parameter: value} at each swept gate voltage in mV."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"no ngspice output {path.name}: {error}") from None
    expected = ["v-sweep"] + [vector(device, index, parameter) for parameter in PARAMETERS]
    if not lines or lines[0].split() != expected:
        raise SweepError(f"{path.name}: unexpected header {lines[0][:80] if lines else '(empty)'!r}")
    if len(lines) - 1 != len(sweep_mv):
        raise SweepError(f"{path.name}: {len(lines) - 1} rows, expected {len(sweep_mv)}")
    rows = {}
    for number, (line, millivolts) in enumerate(zip(lines[1:], sweep_mv), start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise SweepError(f"{path.name}:{number}: not a number in {line!r}") from None
        if len(values) != len(expected) or not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path.name}:{number}: garbled row {line!r}")
        if abs(values[0] * 1000 - millivolts) > 1e-6:
            raise SweepError(f"{path.name}:{number}: sweep at {values[0]} V, expected {millivolts} mV")
        rows[millivolts] = dict(zip(PARAMETERS, values[1:]))
    return rows


def table_row(device, l, vgs_mv, vds, vsb, point):
    """One CSV row from BSIM4 operating-point values; SI in, table units out."""
    w = device.w
    values = {
        "l": l, "vgs": vgs_mv / 1000, "vds": vds, "vsb": vsb,
        "id": point["id"] / w * 1e6,
        "gm": point["gm"] / w * 1e6,
        "gds": point["gds"] / w * 1e6,
        "gmb": point["gmbs"] / w * 1e6,
        # ngspice's cgg is intrinsic and its cgs and cgd are the negative intrinsic
        # transcapacitances, so the overlap terms are added here
        "cgg": (point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]) / w * 1e15,
        "cgs": (point["cgso"] - point["cgs"]) / w * 1e15,
        "cgd": (point["cgdo"] - point["cgd"]) / w * 1e15,
        "vth": point["vth"],
        "vdsat": point["vdsat"],
    }
    for name in ("id", "gm", "gds", "gmb", "cgg"):
        if not values[name] > 0:
            raise SweepError(f"{name} = {values[name]:g} at L {l} um, VGS {vgs_mv} mV, VDS {vds} V, VSB {vsb} V "
                             "is not positive")
    return ",".join(number_text(values[name]) for name in COLUMNS)


def grid_title(device, vdd):
    return (f"# generated by barnacle/sizing/sweep.py: ngspice operating points on the grid "
            f"L {' '.join(f'{l:g}' for l in device.lengths)} um, "
            f"VGS {device.gate_start_mv / 1000:g} to {vdd:g} V in {GATE_STEP_MV} mV steps, "
            f"VDS {' '.join(f'{vds:g}' for vds in drain_voltages(device, vdd))} V, "
            f"VSB {' '.join(f'{vsb:g}' for vsb in device.source_bulk)} V")


def table_text(device, process, vdd, temp, a_vt, outputs):
    lines = [grid_title(device, vdd),
             f"# device {device.model}",
             f"# process {process}",
             f"# vdd_v {vdd:g}",
             f"# temp_c {temp:g}",
             f"# w_um {device.w:g}",
             f"# a_vt_mv_um {number_text(a_vt * 1000)}",
             f"# note {NOTE}",
             ",".join(column for column, _ in COLUMNS.values())]
    for index, (l, vds, vsb) in enumerate(bias_points(device, vdd)):
        for vgs_mv in gate_voltages(device, vdd):
            lines.append(table_row(device, l, vgs_mv, vds, vsb, outputs[index][vgs_mv]))
    return "\n".join(lines) + "\n"


def run(job):
    """One ngspice run in its own folder; returns (table file name, table text)."""
    name, process, vdd, temp, library, work, ngspice = job
    device = DEVICES[name]
    folder = Path(work) / f"{name}_{corner_name(process, vdd, temp)}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck(device, process, vdd, temp, library))

    sweep_mv = sweep_voltages(device, vdd)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except OSError as error:
        raise SweepError(f"{folder.name}: can't run {ngspice}: {error}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    try:
        check_log(log, result.returncode, len(sweep_mv))
        # BSIM4 writes its parameter-check warnings to a file in the run folder, not to the log
        reports = sorted(folder.glob("bsim*.out"))
        if reports:
            raise SweepError(f"model check in {reports[0].name}: {' '.join(reports[0].read_text().split())[:200]}")
        outputs = [read_output(folder / f"out{index}.txt", device, index, sweep_mv)
                   for index in range(len(bias_points(device, vdd)))]
        text = table_text(device, process, vdd, temp, matching_constant(device.model, Path(library)), outputs)
    except SweepError as error:
        raise SweepError(f"{folder.name}: {error}") from None
    return table_name(name, process, vdd, temp), text


def jobs_for(devices, processes, supplies, temperatures, library, work, ngspice):
    return [(name, process, vdd, temp, str(library), str(work), ngspice)
            for name in devices for process in processes for vdd in supplies for temp in temperatures]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="folder for the tables")
    parser.add_argument("--jobs", type=int, default=6, help="parallel ngspice runs, 1 to 6")
    parser.add_argument("--work", default="build/gmid", help="run folders")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--device", nargs="+", choices=sorted(DEVICES), default=list(DEVICES))
    parser.add_argument("--process", nargs="+", choices=PROCESSES, default=list(PROCESSES))
    parser.add_argument("--vdd", nargs="+", type=float, choices=SUPPLIES, default=list(SUPPLIES))
    parser.add_argument("--temp", nargs="+", type=int, choices=TEMPERATURES, default=list(TEMPERATURES))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 6:
        parser.error("--jobs must be 1 to 6")

    start = time.monotonic()
    try:
        library = kit_library()
        # each run starts in its own folder, so the simulator's path must not be relative
        ngspice = shutil.which(args.ngspice)
        if not ngspice:
            raise SweepError(f"no simulator {args.ngspice}")
        jobs = jobs_for(args.device, args.process, args.vdd, args.temp, library, Path(args.work).resolve(),
                        str(Path(ngspice).resolve()))
        with Pool(args.jobs) as pool:
            tables = pool.map(run, jobs, chunksize=1)
    except SweepError as error:
        print(f"sweep failed, no table written: {error}", file=sys.stderr)
        return 1

    # tables are written only once every run has been read
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in tables:
        partial = out / (name + ".partial")
        partial.write_text(text)
        partial.replace(out / name)
    size = sum((out / name).stat().st_size for name, _ in tables)
    print(f"{len(tables)} tables, {size / 1e6:.2f} MB, in {out}, {time.monotonic() - start:.0f} s "
          f"with {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
