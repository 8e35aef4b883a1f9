"""Runs the FDCCII benches on every sizing candidate through signoff sim."""

import argparse
import subprocess
import sys
from pathlib import Path

from barnacle.blocks import fdccii
from barnacle.sizing import conveyor

BENCHES = ["supply", "xport", "gains", "zout"]


def config_text(folder):
    lines = ['include = "signoff/fdccii.limits.toml"', "", "[library]", 'layout = ""',
             f'schematic = "{folder}/{{cell}}.spice"', 'cells = ["fdccii"]', ""]
    for bench in BENCHES:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "benches/fdccii/{bench}.sp"', ""]
    return "\n".join(lines)


def run(command, bench, log):
    """signoff sim exits 1 when a row misses, which a study expects; a run that printed no figure failed."""
    result = subprocess.run(command, capture_output=True, text=True)
    log.write(result.stdout)
    printed = any(line.startswith(f"{bench} ") and "=" in line for line in result.stdout.splitlines())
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
