"""cap_mim_m3_1 arrays: one capacitor, or a matched pair in common centroid, optionally inside a ring of dummies."""

import math
import re
from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin

from barnacle.layout import templates
from barnacle.primitives.base import NUMBER, Cell, ParameterError, area_centroids, count, nm, number_text, number_value
from barnacle.tech import DEVICES, GRIDS, RULES, snap_up

PATTERN = re.compile(rf"mim_(\d+(?:x\d+)*)_w{NUMBER}_l{NUMBER}(_ring)?")

R = RULES
DEVICE = DEVICES["cap_mim_m3_1"]
DUMMY_NET = "VSS"


@dataclass
class Unit:
    name: str
    top: str
    bottom: str
    w_nm: int
    l_nm: int
    x_nm: float
    y_nm: float
    group: str  # capacitor the unit belongs to, empty for a dummy

    def spice(self):
        return f"X{self.name} {self.top} {self.bottom} {DEVICE['model']} w={self.w_nm / 1000:g} l={self.l_nm / 1000:g}"


def plate(parameter, value):
    """A capm side in nm, held to the kit's generator limits."""
    length = nm(parameter, value)
    low, high = DEVICE[f"{parameter}_min"], DEVICE[f"{parameter}_max"]
    if length < low:
        raise ParameterError(parameter, f"{value} um is below the kit's {low / 1000:g} um for {DEVICE['model']}")
    if length > high:
        raise ParameterError(parameter, f"{value} um is above the kit's {high / 1000:g} um for {DEVICE['model']}")
    return length


def capacitance_ff(w, l, units=1):
    """Typical capacitance of units plates of w x l um, as the kit's model computes it."""
    grown = DEVICE["dw_nm"] / 1000
    return units * DEVICE["ca_ff_um2"] * (w + grown) * (l + grown)


def array_shape(total):
    """Rows and columns holding total units, as nearly square as the count allows, rows <= columns."""
    rows = max(row for row in range(1, math.isqrt(total) + 1) if total % row == 0)
    return rows, total // rows


def assignment(units):
    """Capacitor index at each (row, column) of the inner array.

    A pair takes a checkerboard over the first half of the array in raster
    order, and each position of the second half copies the position it faces
    through the centre, so each capacitor is point-symmetric about the centre.
    """
    rows, columns = array_shape(sum(units))
    if len(units) == 1:
        return rows, columns, {(row, column): 0 for row in range(rows) for column in range(columns)}
    total = rows * columns
    order = {}
    for index in range(total):
        row, column = divmod(index, columns)
        if index < total // 2:
            order[row, column] = (row + column) % 2
        else:
            order[row, column] = order[divmod(total - 1 - index, columns)]

    tally = [[0, 0, 0] for _ in units]
    for (row, column), cap in order.items():
        tally[cap][0] += 1
        tally[cap][1] += row
        tally[cap][2] += column
    if [entry[0] for entry in tally] != list(units) or tally[0][1:] != tally[1][1:]:
        raise ParameterError("units", f"{units[0]} units a capacitor can't be placed in common centroid on "
                                      f"{rows} x {columns}; the pair needs an even count")
    return rows, columns, order


def check_units(units):
    if isinstance(units, int) and not isinstance(units, bool):
        units = [units]
    if not isinstance(units, (list, tuple)) or not 1 <= len(units) <= 2:
        raise ParameterError("units", f"{units!r} is not a list of one or two unit counts")
    for value in units:
        count("units", value)
    if len(units) == 2 and units[0] != units[1]:
        raise ParameterError("units", f"{units[0]} and {units[1]} differ; the matched pair needs equal counts")
    return list(units)


def mim(units, w, l, ring=False):
    """units lists the unit count of each capacitor, one or two of them."""
    units = check_units(units)
    w_nm = plate("w", w)
    l_nm = plate("l", l)
    if not isinstance(ring, bool):
        raise ParameterError("ring", f"not true or false: {ring!r}")
    rows, columns, order = assignment(units)

    cellname = name(units, w, l, ring)
    caps = ["C"] if len(units) == 1 else ["C1", "C2"]
    tops = ["T" + cap[1:] for cap in caps]
    bottoms = ["B" + cap[1:] for cap in caps]
    design, devices = draw(cellname, rows, columns, order, w_nm, l_nm, ring, caps, tops, bottoms)
    ports = [net for pair in zip(tops, bottoms) for net in pair] + ([DUMMY_NET] if ring else [])

    centroids = area_centroids(devices)
    return Cell(cellname, "mim", design, devices, ports, centroids, common_centroid=len(centroids) == 2)


@dataclass
class Axis:
    """Units and straps along one side of the array: rows and their met3 straps, or columns and their met4 ones.

    Gap j lies above (or right of) inner unit j, from j = -1 below the first
    unit to the gap above the last. Gaps take one capacitor each, alternately.
    Where the inner count is even, the upper half repeats the lower half's order
    mirrored with the capacitors swapped, so that each capacitor has as many
    straps as the other and one edge gap each. The centre gap then holds one
    strap of each.
    """

    count: int
    offset: int
    size: int
    starts: list
    straps: dict
    centre: int  # None where the inner count is odd or the array holds one capacitor

    def reaches(self, index, cap):
        """The gap and the strap's low edge that inner unit index of cap is tied to."""
        flipped = self.centre is not None and index > self.centre
        gap = index if (index % 2 == cap) != flipped else index - 1
        return gap, dict(self.straps[gap])[cap]

    def unit(self, index):
        """Low edge of inner unit index."""
        return self.starts[index + self.offset]


def axis(count, offset, size, gap, first, space, caps):
    """Lay out one side: units of size nm, gaps of gap nm whose first strap sits first nm above the unit below."""
    strap = GRIDS["mim_strap"]
    centre = count // 2 - 1 if caps == 2 and count % 2 == 0 else None
    starts = []
    position = 0
    for full in range(count + 2 * offset):
        starts.append(position)
        position += size + gap + (strap + space if full - offset == centre else 0)

    straps = {}
    for index in range(-1, count):
        low = (starts[index + offset] + size if index + offset >= 0 else -gap) + first
        if index == centre:
            pairs = [(index % 2, low), (1 - index % 2, low + strap + space)]
        elif centre is not None and index > centre:
            pairs = [(1 - index % 2, low)]
        else:
            pairs = [(index % 2, low)]
        straps[index] = [(cap, edge) for cap, edge in pairs if cap < caps]
    return Axis(count, offset, size, starts, straps, centre)


def draw(cellname, rows, columns, order, w, l, ring, caps, tops, bottoms):
    """Lay out the units, their straps and spines; return the laygo2 Design and one Unit a capm."""
    strap = GRIDS["mim_strap"]
    grow = R["met3_enclose_capm"]
    if strap < max(R["met3_width"], R["met4_width"]):
        raise ValueError("mim_strap is narrower than met3.1 or met4.1")
    # met3 of another net keeps capm.2b from the capm's own bottom plate; met4 straps keep met4.5ab from the plates
    clear = R["bottom_plate_space"] + grow
    gap_x = 2 * snap_up(max(R["bottom_plate_space"] + 2 * grow, 2 * R["met4_wide_space"] + strap) / 2)
    gap_y = 2 * clear + strap
    offset = 1 if ring else 0
    across = axis(columns, offset, w, gap_x, (gap_x - strap) // 2, R["met4_wide_space"], len(caps))
    along = axis(rows, offset, l, gap_y, clear, R["met3_wide_space"], len(caps))
    xs, ys = across.starts, along.starts
    right = xs[-1] + w
    top = ys[-1] + l

    design = Design(name=cellname, libname="barnacle")
    place = PlacementGrid(name="mim", vgrid=OneDimGrid(name="mim_x", scope=[0, right + gap_x], elements=xs),
                          hgrid=OneDimGrid(name="mim_y", scope=[0, top + gap_y], elements=ys))
    extent = [-grow, -grow, right + grow, top + grow]

    def add(layer, x0, y0, x1, y1):
        design.append(templates.rect(layer, x0, y0, x1, y1))
        extent[:] = [min(extent[0], x0), min(extent[1], y0), max(extent[2], x1), max(extent[3], y1)]

    # units, dummies shorted on their outer side
    devices = []
    numbers = {}
    for row, y0 in enumerate(ys):
        for column, x0 in enumerate(xs):
            params = {"w": w, "l": l}
            cap = order.get((row - offset, column - offset))
            if cap is None:
                params["short"] = ("bottom" if row == 0 else "top" if row == len(ys) - 1
                                   else "left" if column == 0 else "right")
                prefix, top_net, bottom_net, group = "D", DUMMY_NET, DUMMY_NET, ""
            else:
                prefix, top_net, bottom_net, group = caps[cap] + "_", tops[cap], bottoms[cap], caps[cap]
            number = numbers.get(prefix, 0)
            numbers[prefix] = number + 1
            devices.append(Unit(f"{prefix}{number}", top_net, bottom_net, w, l, x0 + w / 2, y0 + l / 2, group))
            design.place(templates.MIM_UNIT.generate(name=f"U{row}_{column}", params=params), place, [column, row])

    # tabs: each bottom plate up or down to its met3 strap, each top plate left or right to its met4 strap
    for (row, column), cap in order.items():
        x0, y0 = across.unit(column), along.unit(row)
        gap, edge = along.reaches(row, cap)
        if gap == row:
            add("met3", x0 - grow, y0 + l, x0 + w + grow, edge + strap // 2)
        else:
            add("met3", x0 - grow, edge + strap // 2, x0 + w + grow, y0)
        gap, edge = across.reaches(column, cap)
        if gap == column:
            add("met4", x0 + w, y0, edge + strap // 2, y0 + l)
        else:
            add("met4", edge + strap // 2, y0, x0, y0 + l)

    # straps and spines: bottom nets to the left (C1) and right (C2) in met3, top nets below and above in met4
    first_x, last_x = across.unit(0) - grow, across.unit(columns - 1) + w + grow
    first_y, last_y = along.unit(0), along.unit(rows - 1) + l
    for cap in range(len(caps)):
        bottom_edges = [edge for pairs in along.straps.values() for number, edge in pairs if number == cap]
        top_edges = [edge for pairs in across.straps.values() for number, edge in pairs if number == cap]
        spine_x = -clear - strap if cap == 0 else right + clear
        spine_y = -clear - strap if cap == 0 else top + clear
        for edge in bottom_edges:
            if cap == 0:
                add("met3", spine_x, edge, last_x, edge + strap)
            else:
                add("met3", first_x, edge, spine_x + strap, edge + strap)
        for edge in top_edges:
            if cap == 0:
                add("met4", edge, spine_y, edge + strap, last_y)
            else:
                add("met4", edge, first_y, edge + strap, spine_y + strap)
        bottom_spine = (spine_x, min(bottom_edges), spine_x + strap, max(bottom_edges) + strap)
        top_spine = (min(top_edges), spine_y, max(top_edges) + strap, spine_y + strap)
        add("met3", *bottom_spine)
        add("met4", *top_spine)
        design.append(Pin(xy=[bottom_spine[:2], bottom_spine[2:]], layer=["met3", "pin"],
                          netname=bottoms[cap], name=bottoms[cap]))
        design.append(Pin(xy=[top_spine[:2], top_spine[2:]], layer=["met4", "pin"],
                          netname=tops[cap], name=tops[cap]))

    # dummy ring: bottom plates joined along the top and bottom rows, top plates along the side columns
    if ring:
        reach3 = R["capm_space_via3"] + R["via3_size"] + R["met3_enclose_via3_end"]
        reach4 = R["capm_space_via3"] + R["via3_size"] + R["met4_enclose_via3"]
        inner4 = R["capm_enclose_via3"] + R["via3_size"] + R["met4_enclose_via3"]
        add("met3", -grow, -reach3, right + grow, 0)
        add("met3", -grow, top, right + grow, top + reach3)
        add("met4", -reach4, -reach4, inner4, top + reach4)
        add("met4", right - inner4, -reach4, right + reach4, top + reach4)
        design.append(Pin(xy=[[-grow, top], [right + grow, top + reach3]],
                          layer=["met3", "pin"], netname=DUMMY_NET, name=DUMMY_NET))

    design.append(templates.rect("boundary", *extent))
    return design, devices


def name(units, w, l, ring=False):
    counts = [units] if isinstance(units, int) else units
    text = f"mim_{'x'.join(str(value) for value in counts)}_w{number_text(w)}_l{number_text(l)}"
    return text + ("_ring" if ring else "")


def parse(match):
    units, w, l, ring = match.groups()
    return {"units": [int(value) for value in units.split("x")], "w": number_value(w), "l": number_value(l),
            "ring": ring is not None}


build = mim
