"""gm/ID tables: loading, interpolation and the sizing helpers built on them."""

import math
import re
from pathlib import Path

import numpy as np

from barnacle.primitives.base import ParameterError

TABLES = Path(__file__).parent / "tables"
AXES = ("l", "vgs", "vds", "vsb")

# column, scale to SI per um of W (or V, um)
COLUMNS = {
    "l": ("l_um", 1.0),
    "vgs": ("vgs_v", 1.0),
    "vds": ("vds_v", 1.0),
    "vsb": ("vsb_v", 1.0),
    "id": ("id_ua_um", 1e-6),
    "gm": ("gm_us_um", 1e-6),
    "gds": ("gds_us_um", 1e-6),
    "gmb": ("gmb_us_um", 1e-6),
    "cgg": ("cgg_ff_um", 1e-15),
    "cgs": ("cgs_ff_um", 1e-15),
    "cgd": ("cgd_ff_um", 1e-15),
    "vth": ("vth_v", 1.0),
    "vdsat": ("vdsat_v", 1.0),
}
QUANTITIES = tuple(name for name in COLUMNS if name not in AXES)

# Currents and conductances change by decades along VGS in weak inversion, so they are
# interpolated linearly in their logarithm; everything else is interpolated linearly.
# The L axis is interpolated in log L, which follows the 1/L scaling of the currents
# and the lengths' geometric spacing.
LOGARITHMIC = ("id", "gm", "gds", "gmb")

METADATA = ("device", "process", "vdd_v", "temp_c", "w_um", "a_vt_mv_um", "note")

# points this close to a grid value count as on it
TOLERANCE = 1e-9


class TableError(ValueError):
    """A table file that is missing, garbled or not the one asked for."""


def corner_name(process, vdd, temp):
    """tt_1v20_27c, ss_1v08_m40c and so on."""
    millivolts = _number("vdd", vdd) * 1000
    degrees = _number("temp", temp)
    if not millivolts > 0 or abs(millivolts - round(millivolts, -1)) > 1e-6:
        raise ParameterError("vdd", f"{vdd!r} is not a supply in whole 10 mV steps")
    if degrees != round(degrees):
        raise ParameterError("temp", f"{temp!r} is not a whole number of degrees C")
    millivolts, degrees = round(millivolts), round(degrees)
    sign = "m" if degrees < 0 else ""
    return f"{process}_{millivolts // 1000}v{millivolts % 1000 // 10:02d}_{sign}{abs(degrees)}c"


def table_name(device, process, vdd, temp):
    if not re.fullmatch(r"[a-z0-9_]+", str(device)):
        raise ParameterError("device", f"{device!r} is not a device name")
    if not re.fullmatch(r"[a-z]+", str(process)):
        raise ParameterError("process", f"{process!r} is not a process corner")
    return f"{short_name(device)}_{corner_name(process, vdd, temp)}.csv"


def short_name(device):
    return str(device).removeprefix("sky130_fd_pr__")


def number_text(value):
    """4 significant digits with a short exponent (1.234e-5)."""
    def short(text):
        return re.sub(r"e([+-])0*(\d)", lambda match: "e" + match.group(1).replace("+", "") + match.group(2), text)

    return min(short(f"{value:.4g}"), short(f"{value:.3e}"), key=len)


def current_mismatch(gm_id, a_vt, w, l):
    """sigma(dI/I) of a current copy against its reference: gm/ID * A_VT * sqrt(2 / (W L)).

    gm_id in 1/V, a_vt in V um, w and l in um. Only threshold mismatch is counted.
    """
    gm_id, a_vt = _positive("gm_id", gm_id), _positive("a_vt", a_vt)
    w, l = _positive("w", w), _positive("l", l)
    return gm_id * a_vt * math.sqrt(2.0 / (w * l))


def _number(parameter, value):
    if isinstance(value, bool):
        raise ParameterError(parameter, f"{value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(parameter, f"{value!r} is not a number") from None
    if not math.isfinite(number):
        raise ParameterError(parameter, f"{value!r} is not a finite number")
    return number


def _positive(parameter, value):
    number = _number(parameter, value)
    if not number > 0:
        raise ParameterError(parameter, f"{value!r} is not a positive number")
    return number


def _within(value, column):
    return column.min() - TOLERANCE <= value <= column.max() + TOLERANCE


class Table:
    """One device at one process, supply and temperature, on the sweep's grid."""

    def __init__(self, path):
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except FileNotFoundError:
            raise TableError(f"no table at {path}") from None
        except (OSError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: can't be read ({error})") from None
        self.path = path
        self.title = self._read_title(lines)
        body = self._read_metadata(lines)
        self._read_rows(lines, body)

    @classmethod
    def load(cls, device, process, vdd, temp, folder=TABLES):
        table = cls(Path(folder) / table_name(device, process, vdd, temp))
        wanted = {"device": "sky130_fd_pr__" + short_name(device), "process": process,
                  "vdd": float(vdd), "temp": float(temp)}
        found = {"device": table.device, "process": table.process, "vdd": table.vdd, "temp": table.temp}
        for key, value in wanted.items():
            if found[key] != value:
                raise TableError(f"{table.path}: holds {key} {found[key]}, not {value}")
        return table

    # reading

    def _fail(self, number, message):
        raise TableError(f"{self.path}:{number}: {message}")

    def _read_title(self, lines):
        """The first line names where the table came from (the sweep writes its grid there)."""
        if not lines or not re.fullmatch(r"# \S.*", lines[0]) or lines[0].split()[1] in METADATA:
            self._fail(1, "the first line must be a title comment")
        return lines[0][2:]

    def _read_metadata(self, lines):
        metadata = {}
        number = 1
        while number < len(lines) and lines[number].startswith("#"):
            match = re.fullmatch(r"# (\w+) (.+)", lines[number])
            if not match or match.group(1) not in METADATA:
                self._fail(number + 1, f"not a metadata line: {lines[number]!r}")
            if match.group(1) in metadata:
                self._fail(number + 1, f"{match.group(1)} given twice")
            metadata[match.group(1)] = match.group(2).strip()
            number += 1
        missing = [key for key in METADATA if key not in metadata]
        if missing:
            self._fail(number, f"metadata missing: {', '.join(missing)}")

        def value(key):
            try:
                result = float(metadata[key])
            except ValueError:
                self._fail(number, f"{key} is not a number: {metadata[key]!r}")
            if not math.isfinite(result):
                self._fail(number, f"{key} is not finite")
            return result

        self.device = metadata["device"]
        self.process = metadata["process"]
        self.vdd = value("vdd_v")
        self.temp = value("temp_c")
        self.w = value("w_um")
        self.a_vt = value("a_vt_mv_um") * 1e-3
        self.note = metadata["note"]
        if self.w <= 0 or self.a_vt <= 0:
            self._fail(number, "w_um and a_vt_mv_um must be positive")
        return number

    def _read_rows(self, lines, header_line):
        if header_line >= len(lines):
            self._fail(header_line + 1, "no column header")
        header = lines[header_line].split(",")
        position = {}
        for name, (column, _) in COLUMNS.items():
            if header.count(column) != 1:
                self._fail(header_line + 1, f"column {column} is missing or repeated")
            position[name] = header.index(column)
        unknown = set(header) - {column for column, _ in COLUMNS.values()}
        if unknown:
            self._fail(header_line + 1, f"unknown columns {sorted(unknown)}")

        rows = []
        for number, line in enumerate(lines[header_line + 1:], start=header_line + 2):
            fields = line.split(",")
            if len(fields) != len(header):
                self._fail(number, f"{len(fields)} fields, the header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                self._fail(number, f"not a number in {line!r}")
            if not all(math.isfinite(value) for value in values):
                self._fail(number, f"a value that is not finite in {line!r}")
            rows.append((number, values))
        if not rows:
            self._fail(header_line + 1, "no data rows")

        # axes: every combination present exactly once
        self.axes = {}
        for axis in AXES:
            self.axes[axis] = np.array(sorted({values[position[axis]] for _, values in rows}))
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        if shape[1] < 2:
            self._fail(header_line + 1, "the VGS axis needs at least two points")
        if math.prod(shape) != len(rows):
            self._fail(header_line + 1, f"{len(rows)} rows do not fill the grid {' x '.join(map(str, shape))}")
        self.data = {name: np.full(shape, np.nan) for name in QUANTITIES}
        for number, values in rows:
            index = tuple(int(np.searchsorted(self.axes[axis], values[position[axis]])) for axis in AXES)
            if not np.isnan(self.data[QUANTITIES[0]][index]):
                self._fail(number, "grid point given twice")
            for name in QUANTITIES:
                self.data[name][index] = values[position[name]] * COLUMNS[name][1]
        for name in LOGARITHMIC:
            if (self.data[name] <= 0).any():
                self._fail(header_line + 1, f"{name} must be positive at every point")

    # interpolation

    def _bracket(self, axis, value):
        """(lower index, upper index, fraction) of value on one axis; refuses points outside it."""
        grid = self.axes[axis]
        value = _number(axis, value)
        if not (grid[0] - TOLERANCE <= value <= grid[-1] + TOLERANCE):
            span = f"{grid[0]:g}" if len(grid) == 1 else f"{grid[0]:g} to {grid[-1]:g}"
            raise ParameterError(axis, f"{value:g} is outside the table's {span} ({self.path.name})")
        if len(grid) == 1:
            return 0, 0, 0.0
        upper = int(np.clip(np.searchsorted(grid, value), 1, len(grid) - 1))
        if axis == "l":
            grid, value = np.log(grid), math.log(value)
        fraction = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
        return upper - 1, upper, float(np.clip(fraction, 0.0, 1.0))

    def _quantity(self, quantity):
        if quantity not in self.data:
            raise ParameterError("quantity", f"{quantity!r} is not one of {', '.join(QUANTITIES)}")
        values = self.data[quantity]
        return np.log(values) if quantity in LOGARITHMIC else values

    def _column(self, quantity, l, vds, vsb):
        """quantity along the VGS axis at (l, vds, vsb), still in its interpolation domain."""
        values = self._quantity(quantity)
        column = np.zeros(len(self.axes["vgs"]))
        brackets = [self._bracket("l", l), self._bracket("vds", vds), self._bracket("vsb", vsb)]
        for corner in range(8):
            weight = 1.0
            index = []
            for bit, (lower, upper, fraction) in enumerate(brackets):
                high = corner >> bit & 1
                weight *= fraction if high else 1.0 - fraction
                index.append(upper if high else lower)
            if weight:
                column += weight * values[index[0], :, index[1], index[2]]
        return column

    def _undo(self, quantity, value):
        return np.exp(value) if quantity in LOGARITHMIC else value

    def lookup(self, quantity, l, vgs, vds, vsb=0.0):
        """quantity (SI, per um of W where it scales) at L in um and voltages in V."""
        column = self._column(quantity, l, vds, vsb)
        lower, upper, fraction = self._bracket("vgs", vgs)
        return float(self._undo(quantity, column[lower] + fraction * (column[upper] - column[lower])))

    def gm_id(self, l, vgs, vds, vsb=0.0):
        return self.lookup("gm", l, vgs, vds, vsb) / self.lookup("id", l, vgs, vds, vsb)

    def bias(self, gm_id, l, vds, vsb=0.0):
        """(VGS, current density in A/um) where the device reaches gm_id at L, VDS and VSB.

        Where gm/ID crosses the target more than once along VGS, the crossing at the
        highest VGS is taken, which is the one on the strong-inversion side.
        """
        target = _positive("gm_id", gm_id)
        log_ratio = self._column("gm", l, vds, vsb) - self._column("id", l, vds, vsb)
        if not _within(math.log(target), log_ratio):
            lowest, highest = np.exp(log_ratio.min()), np.exp(log_ratio.max())
            raise ParameterError("gm_id", f"{target:g} /V is outside the {lowest:.4g} to {highest:.4g} /V that "
                                          f"{self.path.name} reaches at L {l} um, VDS {vds} V, VSB {vsb} V")
        vgs = self._crossing(log_ratio, math.log(target))
        return vgs, self.lookup("id", l, vgs, vds, vsb)

    def gate_voltage(self, density, l, vds, vsb=0.0):
        """VGS that carries density (A per um of W) at L, VDS and VSB."""
        target = _positive("density", density)
        log_current = self._column("id", l, vds, vsb)
        if not _within(math.log(target), log_current):
            lowest, highest = np.exp(log_current.min()), np.exp(log_current.max())
            raise ParameterError("density", f"{target:g} A/um is outside the {lowest:.4g} to {highest:.4g} A/um "
                                            f"of {self.path.name} at L {l} um, VDS {vds} V, VSB {vsb} V")
        return self._crossing(log_current, math.log(target))

    def _crossing(self, column, goal):
        """VGS where column (linear along VGS) meets goal; the highest such VGS if there are several."""
        goal = float(np.clip(goal, column.min(), column.max()))
        crossings = [upper for upper in range(1, len(column))
                     if min(column[upper - 1], column[upper]) <= goal <= max(column[upper - 1], column[upper])]
        upper = max(crossings)
        left, right = column[upper - 1], column[upper]
        fraction = 0.0 if right == left else (goal - left) / (right - left)
        grid = self.axes["vgs"]
        return float(grid[upper - 1] + fraction * (grid[upper] - grid[upper - 1]))

    # sizing helpers

    def width(self, current, gm_id, l, vds, vsb=0.0):
        """W in um that carries current (A) at gm_id and L."""
        current = _positive("current", current)
        _, density = self.bias(gm_id, l, vds, vsb)
        return current / density

    def mismatch(self, gm_id, w, l):
        """sigma(dI/I) of a current copy of W x L um at gm_id, with this device's A_VT."""
        return current_mismatch(gm_id, self.a_vt, w, l)
