"""CPU time of every bench of a signoff run, read from its ngspice logs."""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

# the last lines of every deck's .control block
CONTROL_LINES = [
    "* CPU time of this run, for the bench table (ngspice's rusage gives elapsed time only)",
    "rusage totalcputime",
    "shell cat /proc/$$/stat",
]

# A line of stderr without a newline can land in front of the stat line, so it is searched for, not anchored.
STAT = re.compile(r"\d+ \(ngspice\)(.*)")
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = (.*)")


def last_match(path, lines, pattern, what):
    """(line number, match) of the last line of a log that pattern finds."""
    for number in range(len(lines), 0, -1):
        match = pattern.search(lines[number - 1])
        if match:
            return number, match
    raise SystemExit(f"{path}: no {what} line")


def read_log(path):
    """(CPU seconds, elapsed seconds) of one ngspice run."""
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    # utime and stime, fields 14 and 15 of /proc/PID/stat, are fields 12 and 13 after the name
    number, match = last_match(path, lines, STAT, "ngspice stat")
    fields = match[1].split()
    if len(fields) < 13:
        raise SystemExit(f"{path}, line {number}: the stat line has {len(fields) + 2} fields, fewer than 15")
    try:
        ticks = [int(field) for field in fields[11:13]]
    except ValueError:
        raise SystemExit(f"{path}, line {number}: utime and stime {fields[11:13]} are not whole numbers") from None
    if min(ticks) < 0:
        raise SystemExit(f"{path}, line {number}: utime and stime {ticks} include a negative count")
    cpu = sum(ticks) / os.sysconf("SC_CLK_TCK")

    number, match = last_match(path, lines, ELAPSED, "elapsed time")
    try:
        wall = float(match[1])
    except ValueError:
        wall = math.nan
    if not math.isfinite(wall) or wall < 0:
        raise SystemExit(f"{path}, line {number}: the elapsed time {match[1].strip()!r} is not a number of seconds")
    return cpu, wall


def read_runs(folder):
    """{bench: [(run, CPU seconds, elapsed seconds)]} of a signoff output folder, its faults' runs included."""
    folder = Path(folder)
    places = [("", folder / "spec")]
    places += [(f"fault {path.parent.name}: ", path / "spec") for path in sorted(folder.glob("faults/*/run"))]
    benches = {}
    for prefix, spec in places:
        for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            cpu, wall = read_log(run / "run.log")
            benches.setdefault(prefix + run.parent.name, []).append((run.name, cpu, wall))
    if not benches:
        raise SystemExit(f"{folder}: no run folders under spec/ or faults/*/run/spec/")
    return benches


def read_budget(path, configuration):
    """(slowdown, {bench: CPU seconds allowed on the extracted netlist}) of one configuration."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    with open(path, "rb") as handle:
        text = tomllib.load(handle)
    slowdown, budgets = text.get("slowdown"), text.get(configuration)
    if not isinstance(slowdown, (int, float)) or slowdown < 1:
        raise SystemExit(f"{path}: slowdown must be a number of at least 1, not {slowdown!r}")
    if not isinstance(budgets, dict):
        raise SystemExit(f"{path}: no table [{configuration}]")
    for bench, seconds in budgets.items():
        if not isinstance(seconds, (int, float)) or seconds <= 0:
            raise SystemExit(f"{path}: [{configuration}] {bench} must be a positive number of seconds, not {seconds!r}")
    return slowdown, budgets


def largest(runs):
    """The (run, CPU seconds, elapsed seconds) of most CPU; of equals, the first."""
    return max(runs, key=lambda run: run[1])


def over(cpu, slowdown, budget):
    """Whether the projected CPU on the extracted netlist exceeds the budget."""
    return cpu * slowdown > budget


def table(benches, slowdown=None, budgets=None):
    """The markdown lines of the bench table, with the budget columns when budgets are given."""
    header = ["bench", "runs", "CPU s", "share", "wall s", "largest run CPU s"]
    if budgets is not None:
        missing = [bench for bench in benches if bench not in budgets]
        if missing:
            raise SystemExit(f"no CPU budget for {', '.join(missing)}")
        header += ["extracted CPU s", "budget s", "over"]
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]

    every = [run for runs in benches.values() for run in runs]
    total = sum(run[1] for run in every)
    for bench, runs in [*benches.items(), ("total", every)]:
        cpu = sum(run[1] for run in runs)
        share = f"{100 * cpu / total:.1f} %" if total else "n/a"
        name, most, _ = largest(runs)
        cells = [bench, str(len(runs)), f"{cpu:.2f}", share, f"{sum(run[2] for run in runs):.2f}", f"{most:.2f} ({name})"]
        if budgets is not None:
            budget = sum(budgets[entry] for entry in benches) if runs is every else budgets[bench]
            # A bench over its budget is marked, not failed, since CPU seconds depend on the machine.
            cells += [f"{cpu * slowdown:.1f}", f"{budget:g}", "over" if over(cpu, slowdown, budget) else ""]
        lines.append("| " + " | ".join(cells) + " |")

    if budgets is not None:
        lines += ["", f"budgets of this configuration: {sum(budgets.values()):g} CPU s"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m barnacle.cputime")
    parser.add_argument("folder", help="a signoff output folder, such as build/signoff/biquad")
    parser.add_argument("--budget", help="the budget file, such as benches/cpu_budget.toml")
    options = parser.parse_args(argv)

    benches = read_runs(options.folder)
    slowdown, budgets = None, None
    if options.budget:
        slowdown, budgets = read_budget(options.budget, Path(options.folder).resolve().name)
    print("\n".join(table(benches, slowdown, budgets)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
