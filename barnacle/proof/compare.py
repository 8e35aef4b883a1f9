"""Reading ngspice's ac output and holding it against an equation, point by point."""

import math
from dataclasses import dataclass

import numpy as np

from barnacle import ngspice_log

MAGNITUDE_LIMIT = 0.005
# an error vector of 0.5 % of the response, at right angles to it, turns the phase by this much
PHASE_LIMIT_DEG = math.degrees(math.atan(MAGNITUDE_LIMIT))
POLE_LIMIT = 0.005
GRID_TOLERANCE = 1e-9

CLEAN_LOG = ngspice_log.CLEAN


class ProofError(RuntimeError):
    """A run or an output that can't be judged."""


def check_log(log, returncode, rows, runs):
    ngspice_log.check(log, returncode, [rows] * runs, CLEAN_LOG, ProofError)


def read_response(path, vector, frequencies):
    """The complex response in a wrdata file of one vector, on exactly the given frequencies."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ProofError(f"no ngspice output {path.name}: {error.strerror}") from None
    if not lines:
        raise ProofError(f"{path.name}: empty")
    if lines[0].split() != ["frequency", vector, vector]:
        raise ProofError(f"{path.name}: unexpected header {lines[0][:80]!r}")
    if len(lines) - 1 != len(frequencies):
        raise ProofError(f"{path.name}: {len(lines) - 1} rows, expected {len(frequencies)}")

    values = []
    for number, (line, frequency) in enumerate(zip(lines[1:], frequencies), start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ProofError(f"{path.name}:{number}: not a number in {line!r}") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise ProofError(f"{path.name}:{number}: garbled row {line!r}")
        if abs(row[0] / frequency - 1) > GRID_TOLERANCE:
            raise ProofError(f"{path.name}:{number}: point at {row[0]:g} Hz, expected {frequency:g} Hz")
        values.append(complex(row[1], row[2]))
    return np.array(values)


@dataclass
class Errors:
    frequencies: np.ndarray
    magnitude: np.ndarray  # |simulated| / |expected| - 1
    phase_deg: np.ndarray  # phase of simulated / expected

    @property
    def worst_magnitude(self):
        index = int(np.argmax(np.abs(self.magnitude)))
        return float(self.magnitude[index]), float(self.frequencies[index])

    @property
    def worst_phase(self):
        index = int(np.argmax(np.abs(self.phase_deg)))
        return float(self.phase_deg[index]), float(self.frequencies[index])


def errors(frequencies, simulated, expected):
    frequencies, simulated, expected = (np.asarray(array) for array in (frequencies, simulated, expected))
    if not len(frequencies) or not simulated.shape == expected.shape == frequencies.shape:
        raise ProofError("simulated and expected responses differ in length or are empty")
    if np.any(expected == 0) or not np.all(np.isfinite(expected)):
        raise ProofError("the equation is zero or not finite at a point, so no relative error exists there")
    ratio = simulated / expected
    return Errors(frequencies, np.abs(ratio) - 1, np.degrees(np.angle(ratio)))


def fit_poles(frequencies, response, reference):
    """w0 and Q of the biquad (n2 s^2 + n1 s + n0) / (s^2 + d1 s + d0) that fits the response best.

    s is taken as j f / reference, so that the five unknowns are near one.
    """
    s = 1j * np.asarray(frequencies) / reference
    h = np.asarray(response)
    columns = np.stack([h * s, h, -s**2, -s, -np.ones_like(s)], axis=1)
    target = -h * s**2
    matrix = np.concatenate([columns.real, columns.imag])
    right = np.concatenate([target.real, target.imag])
    (d1, d0, *_), *_ = np.linalg.lstsq(matrix, right, rcond=None)
    if not (d0 > 0 and d1 > 0):
        raise ProofError(f"the fitted denominator s^2 + {d1:.4g} s + {d0:.4g} has no stable pole pair")
    return 2 * math.pi * reference * math.sqrt(d0), math.sqrt(d0) / d1
