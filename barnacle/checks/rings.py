"""Guard-ring closure check, read from the cell's own GDS."""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from barnacle.checks.gds import CheckError, check_each, read_top
from barnacle.tech import LAYERS

SIDES = ("bottom", "right", "top", "left")
LABELLED = ("met1", "li1")
# conductors from the tap up, for the nets the rings are tied to
STACK = ("tap", "licon", "li1", "mcon", "met1", "via", "met2")
USAGE = "python -m barnacle.checks.rings GDS [GDS ...] [--json OUT]"



@dataclass
class Side:
    width: int = 0
    licons: int = 0
    mcons: int = 0


@dataclass
class Ring:
    kind: str
    outer: kdb.Box
    tap: kdb.Polygon = None
    inside: kdb.Box = None
    nets: list = field(default_factory=list)
    sides: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    net_problems: list = field(default_factory=list)
    cluster: int = None

    @property
    def closed(self):
        return not self.problems

    @property
    def width(self):
        return min(side.width for side in self.sides.values()) if self.sides else None


@dataclass
class Result:
    path: str
    cell: str
    dbu_um: float
    rings: list

    @property
    def passed(self):
        return all(ring.closed and not ring.net_problems for ring in self.rings)

    def um(self, value):
        return round(value * self.dbu_um, 6)

    def box_um(self, box):
        return [self.um(box.left), self.um(box.bottom), self.um(box.right), self.um(box.top)]


def _hole_regions(polygon):
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def _encircles(part, inside):
    """True when some polygon of part has a hole that holds the whole of inside."""
    for polygon in part.each():
        for hole in _hole_regions(polygon):
            if (inside - hole).is_empty():
                return True
    return False


def _bands(outer, inside):
    """Each side's strip of the ring; the bars run through the corners, the columns too."""
    return {
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, inside.bottom),
        "right": kdb.Box(inside.right, outer.bottom, outer.right, outer.top),
        "top": kdb.Box(outer.left, inside.top, outer.right, outer.top),
        "left": kdb.Box(outer.left, outer.bottom, inside.left, outer.top),
    }


def _broken_sides(part, outer, inside):
    """Sides along which part has no piece that runs from corner to corner."""
    broken = []
    for name, band in _bands(outer, inside).items():
        pieces = (part & kdb.Region(band)).merged(True, 0)
        if name in ("bottom", "top"):
            spans = [piece.bbox().left <= inside.left and piece.bbox().right >= inside.right for piece in pieces.each()]
        else:
            spans = [piece.bbox().bottom <= inside.bottom and piece.bbox().top >= inside.top for piece in pieces.each()]
        if not any(spans):
            broken.append(name)
    return broken


def _outline_gaps(polygon):
    """Stretches of the bounding box's four edges that the polygon does not reach: (side, start, stop)."""
    box = polygon.bbox()
    covered = {side: [] for side in SIDES}
    for edge in polygon.each_edge():
        if edge.dy() == 0 and edge.p1.y in (box.bottom, box.top):
            side = "bottom" if edge.p1.y == box.bottom else "top"
            covered[side].append(sorted((edge.p1.x, edge.p2.x)))
        elif edge.dx() == 0 and edge.p1.x in (box.left, box.right):
            side = "left" if edge.p1.x == box.left else "right"
            covered[side].append(sorted((edge.p1.y, edge.p2.y)))
    gaps = []
    for side in SIDES:
        start, stop = (box.left, box.right) if side in ("bottom", "top") else (box.bottom, box.top)
        reach = start
        for low, high in sorted(covered[side]):
            if low > reach:
                gaps.append((side, reach, low))
            reach = max(reach, high)
        if reach < stop:
            gaps.append((side, reach, stop))
    return gaps


def _side_of(point, inside):
    if point.y >= inside.top:
        return "top"
    if point.y <= inside.bottom:
        return "bottom"
    return "left" if point.x <= inside.left else "right"


def _covered(cut, *layers):
    """True when each of the layers alone covers the cut."""
    return all((kdb.Region(cut) - layer).is_empty() for layer in layers)


def check(path):
    """Check one GDS; raise CheckError when no verdict can be given."""
    layout, top = read_top(path)
    dbu_um = layout.dbu

    # shapes that meet only at a corner point stay apart, because no current flows through a point
    def region(name):
        index = layout.find_layer(*LAYERS[name]["drawing"])
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged(True, 0)

    def texts(name):
        index = layout.find_layer(*LAYERS[name]["label"])
        return [] if index is None else list(kdb.Texts(top.begin_shapes_rec(index)).each())

    layers = {name: region(name) for name in ("tap", "licon", "li1", "mcon", "met1", "nsdm", "psdm")}
    if layers["tap"].is_empty():
        raise CheckError("no tap in the cell, so no guard ring to check")
    labels = {name: texts(name) for name in LABELLED}

    def at(value):
        return f"{value * dbu_um:.3f}"

    rings = []
    for polygon in sorted(layers["tap"].each(), key=lambda item: (item.bbox().left, item.bbox().bottom)):
        footprint = kdb.Region(polygon)
        kinds = [kind for kind, implant in (("p", "psdm"), ("n", "nsdm"))
                 if not footprint.overlapping(layers[implant]).is_empty()]
        ring = Ring(kind="".join(kinds) if len(kinds) == 1 else "?", outer=polygon.bbox(), tap=polygon)

        # the tap itself
        holes = polygon.holes()
        if holes == 0:
            gaps = _outline_gaps(polygon)
            if not gaps:
                ring.problems.append("tap does not close around an inside")
            for side, start, stop in gaps:
                axis = "x" if side in ("bottom", "top") else "y"
                ring.problems.append(f"tap open on the {side} side at {axis} {at(start)} to {at(stop)} um")
            rings.append(ring)
            continue
        if holes > 1:
            ring.problems.append(f"tap encloses {holes} insides, a guard ring encloses one")
            rings.append(ring)
            continue
        inside_region = _hole_regions(polygon)[0]
        ring.inside = inside_region.bbox()
        outer, inside = ring.outer, ring.inside
        ring.sides = {
            "bottom": Side(width=inside.bottom - outer.bottom), "right": Side(width=outer.right - inside.right),
            "top": Side(width=outer.top - inside.top), "left": Side(width=inside.left - outer.left),
        }

        # li and met1 loops on the tap
        parts = {name: (layers[name] & footprint).merged(True, 0) for name in ("li1", "met1")}
        for name, part in parts.items():
            if part.is_empty():
                ring.problems.append(f"no {name} on the tap")
            elif not _encircles(part, inside_region):
                broken = _broken_sides(part, outer, inside)
                if not broken:
                    ring.problems.append(f"{name} does not close around the inside")
                ring.problems.extend(f"{name} open on the {side} side" for side in broken)

        # contacts on each side
        for cut in layers["licon"].each():
            if _covered(cut, footprint, parts["li1"]):
                ring.sides[_side_of(cut.bbox().center(), inside)].licons += 1
        for cut in layers["mcon"].each():
            if _covered(cut, parts["li1"], parts["met1"]):
                ring.sides[_side_of(cut.bbox().center(), inside)].mcons += 1
        for name in SIDES:
            side = ring.sides[name]
            missing = [kind for kind, number in (("licon", side.licons), ("mcon", side.mcons)) if number == 0]
            if missing:
                ring.problems.append(f"no {' or '.join(missing)} on the {name} side")

        rings.append(ring)

    _tie(layout, top, region, rings)
    return Result(str(path), top.name, dbu_um, rings)


def _tie(layout, top, region, rings):
    """Name each ring's net by connectivity up to met2; a ring must be on one labelled net of its own kind."""
    l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
    layers = {name: region(name) for name in STACK}
    for name, layer in layers.items():
        l2n.register(layer, name)
        l2n.connect(layer)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name in ("li1", "met1", "met2"):
        index = layout.find_layer(*LAYERS[name]["label"])
        labels = kdb.Texts() if index is None else kdb.Texts(top.begin_shapes_rec(index))
        l2n.register(labels, name + "_label")
        l2n.connect(layers[name], labels)
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())
    taps = [(net, l2n.shapes_of_net(net, layers["tap"], True)) for net in circuit.each_net()]

    kinds_on = {}
    for ring in rings:
        footprint = kdb.Region(ring.tap)
        nets = [net for net, shapes in taps if not shapes.is_empty() and not shapes.overlapping(footprint).is_empty()]
        if len(nets) != 1:
            ring.net_problems.append(f"tap lies on {len(nets)} nets")
            continue
        net = nets[0]
        # KLayout joins the names of a net with several labels by commas
        ring.nets = sorted(net.name.split(",")) if net.name else []
        if not ring.nets:
            ring.net_problems.append("ring is on no labelled net, so nothing ties it")
        elif len(ring.nets) > 1:
            ring.net_problems.append(f"ring ties {' and '.join(ring.nets)} together")
        kinds_on.setdefault(net.cluster_id, set()).add(ring.kind)
        ring.cluster = net.cluster_id
    for ring in rings:
        if ring.cluster is not None and len(kinds_on[ring.cluster]) > 1:
            ring.net_problems.append("an n-tap ring and a p-tap ring are on one net")


def _ring_title(number, ring):
    kind = {"p": "p-tap", "n": "n-tap"}.get(ring.kind, "tap without one implant")
    nets = f", {', '.join(ring.nets)}" if ring.nets else ""
    return f"  ring {number} ({kind}{nets})"


def _report(result):
    lines = [f"{result.path}: cell {result.cell}, {len(result.rings)} tap ring{'s' * (len(result.rings) != 1)}"]
    for number, ring in enumerate(result.rings, 1):
        title = _ring_title(number, ring)
        if ring.inside is None:
            x0, y0, x1, y1 = result.box_um(ring.outer)
            lines.append(f"{title}: tap from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um, no inside")
        else:
            x0, y0, x1, y1 = result.box_um(ring.inside)
            lines.append(f"{title}: inside ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um, "
                         f"{x1 - x0:.3f} x {y1 - y0:.3f} um, width {result.um(ring.width):.3f} um")
            lines.append("    side    width_um  licon  mcon")
            for name in SIDES:
                side = ring.sides[name]
                lines.append(f"    {name:<6}  {result.um(side.width):8.3f}  {side.licons:5d}  {side.mcons:4d}")
        for problem in ring.problems:
            lines.append(f"    FAIL: open guard ring {number}: {problem}")
        for problem in ring.net_problems:
            lines.append(f"    FAIL: guard ring {number} net: {problem}")
    if result.passed:
        lines.append(f"  pass: {len(result.rings)} of {len(result.rings)} rings closed, each on a net of its own")
    else:
        failed = sum(not ring.closed for ring in result.rings)
        tied = sum(bool(ring.net_problems) for ring in result.rings)
        lines.append(f"  FAIL: {failed} of {len(result.rings)} rings open, {tied} wrongly tied")
    return "\n".join(lines)


def _record(result):
    rings = []
    for ring in result.rings:
        entry = {"type": ring.kind, "nets": ring.nets, "closed": ring.closed, "net_problems": ring.net_problems, "outer_um": result.box_um(ring.outer),
                 "inside_um": None, "width_um": None, "sides": {}, "problems": ring.problems}
        if ring.inside is not None:
            entry["inside_um"] = result.box_um(ring.inside)
            entry["width_um"] = result.um(ring.width)
            entry["sides"] = {name: {"width_um": result.um(side.width), "licons": side.licons, "mcons": side.mcons}
                              for name, side in ring.sides.items()}
        rings.append(entry)
    return {"gds": result.path, "cell": result.cell, "status": "pass" if result.passed else "fail", "rings": rings}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0], usage=USAGE)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--json", help="write the results to this file")
    args = parser.parse_args(argv)

    status, records = check_each(args.gds, check, _report, _record)
    if args.json:
        Path(args.json).write_text(json.dumps({"cells": records}, indent=1) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
