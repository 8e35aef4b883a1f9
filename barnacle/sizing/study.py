"""Runs the FDCCII benches on every sizing candidate through signoff sim."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from barnacle.blocks import fdccii
from barnacle.sizing import conveyor

CONFIG = "signoff/fdccii.toml"
BENCHES = ["supply", "xport", "gains", "zout"]


def config_text(folder, config_path=CONFIG):
    """A configuration of the FDCCII's own decks and limits, reading the candidate's netlist from folder."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    decks = {bench["name"]: bench["deck"] for bench in config.get("bench", [])}
    missing = [bench for bench in BENCHES if bench not in decks]
    if missing:
        raise SystemExit(f"{config_path} has no bench {', '.join(missing)}")
    lines = [f'include = "{config["include"]}"', "", "[library]", 'layout = ""',
             f'schematic = "{folder}/{{cell}}.spice"', 'cells = ["fdccii"]', ""]
    for bench in BENCHES:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{decks[bench]}"', ""]
    return "\n".join(lines)


def run(command, bench, log):
    """signoff sim exits 1 when a row misses, which a study expects; a run that printed no figure failed."""
    result = subprocess.run(command, capture_output=True, text=True)
    log.write(result.stdout)
    # a figure line reads "BENCH CORNER: name=number, ..."; a voided run prints "BENCH CORNER: ngspice: Error ..."
    figure = re.compile(rf"{re.escape(bench)} [^:]+: \w+=[-+0-9.]")
    printed = any(figure.match(line) for line in result.stdout.splitlines())
    if result.returncode not in (0, 1) or not printed:
        log.write(result.stderr)
        raise SystemExit(f"{' '.join(command)} printed no figure, exit {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--samples", type=int, default=40)
    args = parser.parse_args(argv)
    for number, budget in enumerate(conveyor.CANDIDATES, 1):
        folder = Path(args.out) / f"attempt{number}"
        folder.mkdir(parents=True, exist_ok=True)
        design = conveyor.size(budget)
        (folder / "fdccii.spice").write_text(fdccii.schematic(design))
        config = folder / f"attempt{number}.toml"
        config.write_text(config_text(folder))
        with open(folder / "study.txt", "w") as log:
            conveyor.report(budget, out=log)
            for bench in BENCHES:
                run(["signoff", "sim", str(config), bench], bench, log)
            for bench in ("gains", "supply", "xport"):
                run(["signoff", "sim", str(config), bench, "--corner", "ss_1v08", "--samples", str(args.samples)], bench, log)
        print(f"{budget.name}: {folder / 'study.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
