"""Small synthetic guard rings for the ring closure check, drawn with klayout.db in nm."""

from dataclasses import dataclass, field

import klayout.db as kdb

from barnacle.tech import LAYERS

WIDTH = 340
CUT = 170
GAP = 300
SIDES = ("bottom", "right", "top", "left")


@dataclass
class Ring:
    """A tap ring drawn as tap_ring draws it: full-width bars, columns between them.

    short takes nm off the top end of a column, or off the right end of a bar, on
    every layer. moved shifts a segment by (dx, dy). gaps cuts GAP nm out of the
    middle of a side on the listed layers. contacts gives the (licon, mcon) count
    of a side.
    """
    inner: tuple = (0, 0, 4000, 3000)
    widths: dict = field(default_factory=dict)
    implant: str = "psdm"
    net: str = "VSS"
    short: dict = field(default_factory=dict)
    moved: dict = field(default_factory=dict)
    gaps: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)

    def width(self, side):
        return self.widths.get(side, WIDTH)

    def segments(self):
        x0, y0, x1, y1 = self.inner
        left, bottom, right, top = (self.width(side) for side in ("left", "bottom", "right", "top"))
        boxes = {
            "top": [x0 - left, y1, x1 + right, y1 + top],
            "bottom": [x0 - left, y0 - bottom, x1 + right, y0],
            "left": [x0 - left, y0, x0, y1],
            "right": [x1, y0, x1 + right, y1],
        }
        for side, amount in self.short.items():
            index = 2 if side in ("top", "bottom") else 3
            boxes[side][index] -= amount
        for side, (dx, dy) in self.moved.items():
            boxes[side] = [boxes[side][0] + dx, boxes[side][1] + dy, boxes[side][2] + dx, boxes[side][3] + dy]
        return boxes

    def outer(self):
        x0, y0, x1, y1 = self.inner
        return (x0 - self.width("left"), y0 - self.width("bottom"), x1 + self.width("right"), y1 + self.width("top"))


def _layer(layout, name, purpose="drawing"):
    return layout.layer(*LAYERS[name][purpose])


def default_contacts(ring, side):
    """Contacts a side carries unless the case says otherwise: one a micron of its length, at least one."""
    box = ring.segments()[side]
    length = max(box[2] - box[0], box[3] - box[1])
    count = max(1, length // 1000)
    return count, count


def _cuts(box, count):
    """count square cuts spread along the segment's centre line."""
    x0, y0, x1, y1 = box
    horizontal = x1 - x0 >= y1 - y0
    start, stop = (x0, x1) if horizontal else (y0, y1)
    centre = (y0 + y1) // 2 if horizontal else (x0 + x1) // 2
    cuts = []
    for index in range(count):
        along = start + (stop - start) * (2 * index + 1) // (2 * count)
        along -= along % 5
        if horizontal:
            cuts.append(kdb.Box(along - CUT // 2, centre - CUT // 2, along + CUT // 2, centre + CUT // 2))
        else:
            cuts.append(kdb.Box(centre - CUT // 2, along - CUT // 2, centre + CUT // 2, along + CUT // 2))
    return cuts


def _gap(box):
    """The middle GAP nm of a segment, across its whole width."""
    x0, y0, x1, y1 = box
    if x1 - x0 >= y1 - y0:
        middle = (x0 + x1) // 2
        return kdb.Box(middle - GAP // 2, y0, middle + GAP // 2, y1)
    middle = (y0 + y1) // 2
    return kdb.Box(x0, middle - GAP // 2, x1, middle + GAP // 2)


def draw(layout, cell, ring):
    regions = {name: kdb.Region() for name in ("tap", "li1", "met1", "licon", "mcon")}
    for side, box in ring.segments().items():
        for name in ("tap", "li1", "met1"):
            regions[name].insert(kdb.Box(*box))
        licons, mcons = ring.contacts.get(side, default_contacts(ring, side))
        for cut in _cuts(box, licons):
            regions["licon"].insert(cut)
        for cut in _cuts(box, mcons):
            regions["mcon"].insert(cut)
    for side, layers in ring.gaps.items():
        cut = kdb.Region(_gap(ring.segments()[side]))
        for name in layers:
            regions[name] -= cut

    for name, region in regions.items():
        cell.shapes(_layer(layout, name)).insert(region.merged())
    grow = 125
    x0, y0, x1, y1 = ring.outer()
    implant = kdb.Region(kdb.Box(x0 - grow, y0 - grow, x1 + grow, y1 + grow))
    implant -= kdb.Region(kdb.Box(*ring.inner).enlarged(-grow, -grow))
    cell.shapes(_layer(layout, ring.implant)).insert(implant)
    if ring.net:
        top = ring.segments()["top"]
        label = kdb.Text(ring.net, kdb.Trans((top[0] + top[2]) // 2, (top[1] + top[3]) // 2))
        cell.shapes(_layer(layout, "met1", "label")).insert(label)


def write(path, rings, name="CASE"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for ring in rings:
        draw(layout, cell, ring)
    layout.write(str(path))
    return path


def nested(open_side=None, open_ring="outer"):
    """An n-tap ring around a p-tap ring, as a deep n-well ring has them; open_side cuts the tap of one."""
    inner = Ring(inner=(0, 0, 4000, 3000), net="VSSI")
    outer = Ring(inner=(-1500, -1500, 5500, 4500), implant="nsdm", net="VDD")
    if open_side:
        (outer if open_ring == "outer" else inner).gaps = {open_side: ("tap", "li1", "met1")}
    return [outer, inner]


def write_lone_tap(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("LONE")
    for name in ("tap", "li1", "met1"):
        cell.shapes(_layer(layout, name)).insert(kdb.Box(0, 0, 2000, 340))
    cell.shapes(_layer(layout, "psdm")).insert(kdb.Box(-125, -125, 2125, 465))
    layout.write(str(path))
    return path


def write_ladder(path):
    """A ring with a tap bar across its middle, so the tap has two insides."""
    ring = Ring()
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("LADDER")
    draw(layout, cell, ring)
    for name in ("tap", "li1", "met1"):
        cell.shapes(_layer(layout, name)).insert(kdb.Box(0, 1330, 4000, 1670))
    layout.write(str(path))
    return path


def write_two_tops(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, shift in (("FIRST", 0), ("SECOND", 10000)):
        draw(layout, layout.create_cell(name), Ring(inner=(shift, 0, shift + 4000, 3000)))
    layout.write(str(path))
    return path


def write_bridged(path, inner_net="VSSI"):
    """The nested rings with a met1 bridge from the outer ring's left column into the inner one."""
    rings = nested()
    rings[1].net = inner_net
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("BRIDGED")
    for ring in rings:
        draw(layout, cell, ring)
    cell.shapes(_layer(layout, "met1")).insert(kdb.Box(-1840, 1350, 0, 1650))
    layout.write(str(path))
    return path
