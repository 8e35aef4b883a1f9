"""Runs every proof deck through ngspice and holds each response against its equation.

    python -m barnacle.proof [--out build/proof]
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from barnacle.proof.benches import BENCHES, PASSIVES, POINTS, deck, frequencies, runs_of
from barnacle.proof.compare import (MAGNITUDE_LIMIT, PHASE_LIMIT_DEG, POLE_LIMIT, ProofError, check_log, errors,
                                    fit_poles, read_response)

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "proof"
MODEL = ROOT / "build" / "osdi" / "fdccii_ideal.osdi"


@dataclass
class Result:
    bench: str
    response: str
    magnitude: tuple = None  # (worst error, frequency)
    phase: tuple = None
    f0_error: float = None
    q_error: float = None
    cited: str = ""
    failure: str = ""

    @property
    def passed(self):
        return bool(not self.failure and abs(self.magnitude[0]) <= MAGNITUDE_LIMIT
                    and abs(self.phase[0]) <= PHASE_LIMIT_DEG
                    and abs(self.f0_error) <= POLE_LIMIT and abs(self.q_error) <= POLE_LIMIT)


def check_decks():
    """The committed decks must be what the generator writes today."""
    for bench in BENCHES:
        path = DECKS / f"{bench.name}.sp"
        if not path.is_file():
            raise ProofError(f"no deck {path.relative_to(ROOT)}")
        if path.read_text() != deck(bench):
            raise ProofError(f"{path.relative_to(ROOT)} differs from what benches/proof/generate.py writes")


def simulate(bench, out, ngspice, decks=None):
    decks = decks or DECKS
    folder = out / bench.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", str(decks / f"{bench.name}.sp")], cwd=folder, capture_output=True,
                                text=True, env=environment)
    except OSError as error:
        raise ProofError(f"can't run {ngspice}: {error}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    check_log(log, result.returncode, POINTS, runs_of(bench))
    return folder


def judge(bench, folder):
    grid = np.array(frequencies())
    expected = bench.expected(2j * math.pi * grid)
    w0, q = bench.poles()
    results = []
    for response in bench.figure.responses:
        result = Result(bench.name, response.name, cited=bench.cited)
        try:
            simulated = read_response(folder / f"{response.name}.txt", f"i({response.meter.lower()})", grid)
            found = errors(grid, simulated, expected[response.name])
            fitted_w0, fitted_q = fit_poles(grid, simulated, PASSIVES.f0)
        except ProofError as error:
            result.failure = str(error)
        else:
            result.magnitude = found.worst_magnitude
            result.phase = found.worst_phase
            result.f0_error = fitted_w0 / w0 - 1
            result.q_error = fitted_q / q - 1
        results.append(result)
    return results


def printed_forms(bench, folder):
    """Worst |H| error of each printed form that the proof does not use, against the same run."""
    grid = np.array(frequencies())
    lines = []
    for label, form in bench.printed():
        expected = form(2j * math.pi * grid, PASSIVES, bench.gains)
        for response in bench.figure.responses:
            simulated = read_response(folder / f"{response.name}.txt", f"i({response.meter.lower()})", grid)
            found = errors(grid, simulated, expected[response.name])
            magnitude, at_magnitude = found.worst_magnitude
            phase, at_phase = found.worst_phase
            lines.append(f"{bench.name:<13} {response.name:<7} {label}: worst |H| error {magnitude * 100:+.3g} % "
                         f"at {at_magnitude / 1e6:.4f} MHz, phase {phase:+.3g} deg at {at_phase / 1e6:.4f} MHz")
    return lines


def line(result):
    if result.failure:
        return f"{result.bench:<13} {result.response:<7} ERROR, not checked: {result.failure}"
    magnitude, at_magnitude = result.magnitude
    phase, at_phase = result.phase
    return (f"{result.bench:<13} {result.response:<7} {magnitude * 100:+10.2e} % at {at_magnitude / 1e6:9.4f} MHz"
            f"  {phase:+10.2e} deg at {at_phase / 1e6:9.4f} MHz"
            f"  f0 {result.f0_error * 100:+9.2e} %  Q {result.q_error * 100:+9.2e} % {result.cited:<12}"
            f"  {'pass' if result.passed else 'FAIL'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/proof", help="run folders")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    print(f"limits: |H| within {MAGNITUDE_LIMIT:.1%}, phase within {PHASE_LIMIT_DEG:.2f} deg at each of {POINTS} "
          f"points, f0 and Q of the fitted poles within {POLE_LIMIT:.1%}")
    print(f"{'bench':<13} {'output':<7} {'worst |H| error':>29}  {'worst phase error':>31}  poles against")
    results = []
    try:
        ngspice = shutil.which(args.ngspice)
        if not ngspice:
            raise ProofError(f"no simulator {args.ngspice}")
        if not MODEL.is_file():
            raise ProofError(f"no compiled model {MODEL.relative_to(ROOT)} (make osdi)")
        check_decks()
        out = Path(args.out).resolve()
        notes = []
        for bench in BENCHES:
            try:
                folder = simulate(bench, out, ngspice)
            except ProofError as error:
                results.append(Result(bench.name, "*", failure=str(error)))
                print(line(results[-1]))
                continue
            for result in judge(bench, folder):
                results.append(result)
                print(line(result))
            if all(result.passed for result in results if result.bench == bench.name):
                notes += printed_forms(bench, folder)
    except ProofError as error:
        print(f"proof: ERROR, not checked: {error}")
        return 1

    if notes:
        print("printed forms that the proof does not use, against the same runs (not judged):")
        print("\n".join(notes))

    failed = [result for result in results if not result.passed]
    print(f"proof: {len(results) - len(failed)} of {len(results)} responses pass"
          + ("" if not failed else ", failing: " + ", ".join(f"{r.bench} {r.response}" for r in failed)))
    return 1 if failed or not results else 0


if __name__ == "__main__":
    sys.exit(main())
