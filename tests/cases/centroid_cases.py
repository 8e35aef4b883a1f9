"""Small synthetic cells for the centroid check, drawn with klayout.db.

Every transistor is drawn on its own diffusion island. Both terminals rise
from a contact stack in met1 to a met2 track for their net, and every track
carries a label on met2 unless the case leaves it out. Lengths are in nm.
"""

from dataclasses import dataclass

import klayout.db as kdb

from barnacle.tech import LAYERS

SPACING = 2000
TRACK_PITCH = 460


@dataclass
class Transistor:
    x: int
    left: str
    right: str
    polarity: str = "n"
    w: int = 1000
    l: int = 500
    y: int = 0


def _layer(layout, name, purpose="drawing"):
    return layout.layer(*LAYERS[name][purpose])


def _box(cell, layout, name, x0, y0, x1, y1):
    cell.shapes(_layer(layout, name)).insert(kdb.Box(x0, y0, x1, y1))


def draw(layout, cell, transistors, unlabelled=()):
    """Draw the transistors, their terminal stacks and one met2 track per net."""
    nets = sorted({net for device in transistors for net in (device.left, device.right)})
    top = max(device.y + device.w for device in transistors)
    track_y = {net: top + 1000 + index * TRACK_PITCH for index, net in enumerate(nets)}
    x_low = min(device.x for device in transistors) - SPACING
    x_high = max(device.x for device in transistors) + SPACING

    for device in transistors:
        half = device.l // 2
        edge = half + 400
        bottom, top_edge = device.y, device.y + device.w

        # device
        _box(cell, layout, "diff", device.x - edge, bottom, device.x + edge, top_edge)
        _box(cell, layout, "poly", device.x - half, bottom - 130, device.x + half, top_edge + 130)
        implant = "nsdm" if device.polarity == "n" else "psdm"
        _box(cell, layout, implant, device.x - edge - 125, bottom - 125, device.x + edge + 125, top_edge + 125)

        # terminal stacks up to the tracks
        middle = bottom + device.w // 2
        for net, x in ((device.left, device.x - half - 200), (device.right, device.x + half + 200)):
            _box(cell, layout, "licon", x - 85, middle - 85, x + 85, middle + 85)
            _box(cell, layout, "li1", x - 85, middle - 165, x + 85, middle + 165)
            _box(cell, layout, "mcon", x - 85, middle - 85, x + 85, middle + 85)
            track = track_y[net]
            _box(cell, layout, "met1", x - 130, middle - 145, x + 130, track + 160)
            _box(cell, layout, "via", x - 75, track - 75, x + 75, track + 75)

    for net, y in track_y.items():
        _box(cell, layout, "met2", x_low, y - 130, x_high, y + 130)
        if net not in unlabelled:
            text = kdb.Text(net, kdb.Trans(x_low + 100, y))
            cell.shapes(_layer(layout, "met2", "label")).insert(text)


def write(path, transistors, unlabelled=(), name="CASE"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(layout, cell, transistors, unlabelled)
    layout.write(str(path))
    return path


# two devices in common centroid, ABBA with a dummy at each end
def matched_pair(shift_x=0, shift_y=0, nets=("S", "DA", "DB"), polarity="n", origin=0):
    source, drain_a, drain_b = nets
    return [
        Transistor(origin, source, source, polarity),
        Transistor(origin + 1 * SPACING, source, drain_a, polarity),
        Transistor(origin + 2 * SPACING + shift_x, drain_b, source, polarity, y=shift_y),
        Transistor(origin + 3 * SPACING + shift_x, source, drain_b, polarity, y=shift_y),
        Transistor(origin + 4 * SPACING, drain_a, source, polarity),
        Transistor(origin + 5 * SPACING, source, source, polarity),
    ]


def three_devices(offsets):
    """Devices DA, DB and DC nested around one centre, each moved by its offset in x."""
    centre = 3 * SPACING
    transistors = []
    for drain, span, offset in zip(("DA", "DB", "DC"), (3, 2, 1), offsets):
        transistors.append(Transistor(centre - span * SPACING + offset, "S", drain))
        transistors.append(Transistor(centre + span * SPACING + offset, drain, "S"))
    return transistors


def two_polarities(shift_n, shift_p):
    """An n pair and a p pair side by side, each with device B moved in x."""
    return (matched_pair(shift_n) +
            matched_pair(shift_p, nets=("VP", "PA", "PB"), polarity="p", origin=7 * SPACING))


def one_device():
    source, drain = "S", "DA"
    return [
        Transistor(0, source, source),
        Transistor(SPACING, source, drain),
        Transistor(2 * SPACING, drain, source),
        Transistor(3 * SPACING, source, source),
    ]


def dummies_only():
    return [Transistor(0, "S", "S"), Transistor(SPACING, "S", "S")]


def write_no_implant(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("BARE")
    draw(layout, cell, matched_pair())
    cell.shapes(_layer(layout, "nsdm")).clear()
    layout.write(str(path))
    return path


def write_two_tops(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, origin in (("FIRST", 0), ("SECOND", 20 * SPACING)):
        draw(layout, layout.create_cell(name), matched_pair(origin=origin))
    layout.write(str(path))
    return path




# resistor bars and MiM units
@dataclass
class Bar:
    x: int
    top: str
    bottom: str
    w: int = 1000
    l: int = 4000
    y: int = 0


def draw_bars(layout, cell, bars, labelled):
    """Bars with a poly head at each end, each head rising to a met2 track for its net."""
    nets = sorted({net for bar in bars for net in (bar.top, bar.bottom)})
    high = max(bar.y + bar.l for bar in bars) + 2000
    track_y = {net: high + index * TRACK_PITCH for index, net in enumerate(nets)}
    x_low = min(bar.x for bar in bars) - SPACING
    x_high = max(bar.x for bar in bars) + SPACING
    for number, bar in enumerate(bars):
        half = bar.w // 2
        _box(cell, layout, "poly", bar.x - half, bar.y - 800, bar.x + half, bar.y + bar.l + 800)
        _box(cell, layout, "polyres", bar.x - half, bar.y, bar.x + half, bar.y + bar.l)
        for net, middle, side in ((bar.bottom, bar.y - 400, -1), (bar.top, bar.y + bar.l + 400, 1)):
            _box(cell, layout, "licon", bar.x - 85, middle - 85, bar.x + 85, middle + 85)
            _box(cell, layout, "li1", bar.x - 165, middle - 165, bar.x + 165, middle + 165)
            _box(cell, layout, "mcon", bar.x - 85, middle - 85, bar.x + 85, middle + 85)
            # each head's met1 runs sideways to its own column, then up to the track
            column = bar.x + side * 300
            track = track_y[net]
            _box(cell, layout, "met1", min(bar.x, column) - 130, middle - 145, max(bar.x, column) + 130, middle + 145)
            _box(cell, layout, "met1", column - 130, middle - 145, column + 130, track + 160)
            _box(cell, layout, "via", column - 75, track - 75, column + 75, track + 75)
    for net, y in track_y.items():
        _box(cell, layout, "met2", x_low, y - 130, x_high, y + 130)
        if net in labelled:
            cell.shapes(_layer(layout, "met2", "label")).insert(kdb.Text(net, kdb.Trans(x_low + 100, y)))


def write_bars(path, bars, labelled):
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw_bars(layout, layout.create_cell("BARS"), bars, labelled)
    layout.write(str(path))
    return path


def resistor_pair(shift_x=0):
    """R1 and R2 of two bars in series each, A B B A, with a dummy at each end; J1 and J2 are unlabelled."""
    pitch = 2 * SPACING
    return [
        Bar(0, "VSS", "VSS"),
        Bar(pitch, "P1", "J1"),
        Bar(2 * pitch + shift_x, "P2", "J2"),
        Bar(3 * pitch + shift_x, "J2", "N2"),
        Bar(4 * pitch, "J1", "N1"),
        Bar(5 * pitch, "VSS", "VSS"),
    ]


RESISTOR_LABELS = ("P1", "N1", "P2", "N2", "VSS")


@dataclass
class Plate:
    x: int
    y: int
    top: str
    bottom: str
    size: int = 5000


def draw_plates(layout, cell, plates):
    """MiM units, each with its own labelled met3 bottom and met4 top."""
    for plate in plates:
        x, y, size = plate.x, plate.y, plate.size
        _box(cell, layout, "met3", x - 140, y - 140, x + size + 140, y + size + 140)
        _box(cell, layout, "capm", x, y, x + size, y + size)
        _box(cell, layout, "via3", x + 1000, y + 1000, x + 1200, y + 1200)
        _box(cell, layout, "met4", x + 500, y + 500, x + size - 500, y + size - 500)
        middle = size // 2
        if plate.top == plate.bottom:
            # dummy: plates shorted by a via3 on met3 beside the capm
            _box(cell, layout, "via3", x + size + 20, y + middle - 100, x + size + 120, y + middle + 100)
            _box(cell, layout, "met4", x + size - 500, y + middle - 200, x + size + 140, y + middle + 200)
        cell.shapes(_layer(layout, "met4", "label")).insert(kdb.Text(plate.top, kdb.Trans(x + middle, y + middle)))
        cell.shapes(_layer(layout, "met3", "label")).insert(kdb.Text(plate.bottom, kdb.Trans(x - 70, y + middle)))


def write_plates(path, plates):
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw_plates(layout, layout.create_cell("PLATES"), plates)
    layout.write(str(path))
    return path


def mim_checkerboard(shift_y=0, pitch=8000, y=0):
    """C1 and C2 in a 2 x 2 checkerboard, one C2 unit moved by shift_y, beside two dummies."""
    return [
        Plate(0, y, "T1", "B1"), Plate(pitch, y + shift_y, "T2", "B2"),
        Plate(0, y + pitch, "T2", "B2"), Plate(pitch, y + pitch, "T1", "B1"),
        Plate(-pitch, y, "VSS", "VSS"), Plate(2 * pitch, y + pitch, "VSS", "VSS"),
    ]
