"""Common-centroid check of matched MOS devices, read from the cell's own GDS.

    python -m barnacle.checks.centroid GDS [GDS ...] [--tolerance-nm N] [--json OUT]

Every gate (poly over diff) is assigned to a matched device by its polarity
and the unordered pair of nets on its two diffusion terminals. Gates whose
terminals share one net are dummies and are left out. A cell passes when the
gate-area-weighted centroids of all devices of one polarity lie within the
tolerance of each other.
"""

import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from barnacle.tech import GRID, LAYERS

CONDUCTORS = ["sd", "licon", "li1", "mcon", "met1", "via", "met2"]
LABELLED = ["li1", "met1", "met2"]


class CheckError(Exception):
    """The check could not reach a verdict for this cell."""


@dataclass
class Group:
    polarity: str
    nets: tuple
    gates: int = 0
    area: Fraction = Fraction(0)
    moment_x: Fraction = Fraction(0)
    moment_y: Fraction = Fraction(0)

    @property
    def name(self):
        return f"{self.polarity} {{{', '.join(self.nets)}}}"

    @property
    def centroid(self):
        return self.moment_x / self.area, self.moment_y / self.area


@dataclass
class Result:
    path: str
    cell: str
    tolerance_nm: float
    dbu_nm: Fraction
    groups: list = field(default_factory=list)
    worst: tuple = None  # (group, group, distance in nm)
    passed: bool = False

    def centroid_um(self, group):
        x, y = group.centroid
        return float(x * self.dbu_nm / 1000), float(y * self.dbu_nm / 1000)


def _read(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"no such file: {path}")
    if not path.is_file():
        raise CheckError(f"not a file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def _trapezoid_moments(polygon):
    """Area and first moments of a polygon, in dbu, as exact fractions."""
    area = moment_x = moment_y = Fraction(0)
    for piece in polygon.decompose_trapezoids():
        points = list(piece.each_point())
        twice_area = sum_x = sum_y = 0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            twice_area += cross
            sum_x += (a.x + b.x) * cross
            sum_y += (a.y + b.y) * cross

        # shoelace sums carry the winding's sign
        sign = 1 if twice_area > 0 else -1
        area += Fraction(sign * twice_area, 2)
        moment_x += Fraction(sign * sum_x, 6)
        moment_y += Fraction(sign * sum_y, 6)
    return area, moment_x, moment_y


def check(path, tolerance_nm=GRID):
    """Check one GDS; raise CheckError when no verdict can be given."""
    if not math.isfinite(tolerance_nm) or tolerance_nm < 0:
        raise CheckError(f"tolerance must be a finite length of 0 nm or more, not {tolerance_nm}")
    layout, top = _read(path)
    # the dbu arrives as a float, so it is snapped back to an exact fraction
    dbu_nm = Fraction(layout.dbu).limit_denominator(10**6) * 1000

    def region(name):
        index = layout.find_layer(*LAYERS[name]["drawing"])
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))

    def texts(name):
        index = layout.find_layer(*LAYERS[name]["label"])
        return kdb.Texts() if index is None else kdb.Texts(top.begin_shapes_rec(index))

    # gates and terminals
    diff = region("diff")
    poly = region("poly")
    gates = (diff & poly).merged()
    sd = (diff - poly).merged()
    implants = {"n": region("nsdm"), "p": region("psdm")}
    if gates.is_empty():
        raise CheckError("no MOS gates (poly over diff) in the cell")

    # connectivity
    l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
    layers = {name: sd if name == "sd" else region(name) for name in CONDUCTORS}
    for name, layer in layers.items():
        l2n.register(layer, name)
        l2n.connect(layer)
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name in LABELLED:
        labels = texts(name)
        l2n.register(labels, name + "_label")
        l2n.connect(layers[name], labels)
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())
    net_shapes = []
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, layers["sd"], True)
        if not shapes.is_empty():
            net_shapes.append((net, shapes))

    def net_of(terminal):
        owners = [net for net, shapes in net_shapes if not shapes.overlapping(terminal).is_empty()]
        if len(owners) != 1:
            raise CheckError(f"diffusion at {terminal.bbox()} lies on {len(owners)} nets")
        return owners[0]

    groups = {}
    for polygon in gates.each():
        gate = kdb.Region(polygon)
        centre = polygon.bbox().center().to_dtype(layout.dbu)
        where = f"gate at ({centre.x:g}, {centre.y:g}) um"

        # polarity from the implant
        kinds = [kind for kind, implant in implants.items() if not gate.overlapping(implant).is_empty()]
        if len(kinds) != 1:
            raise CheckError(f"{where} is under {' and '.join(kinds) or 'neither'} of nsdm and psdm")

        # the two diffusion terminals
        sides = list(sd.interacting(gate).each())
        if len(sides) != 2:
            raise CheckError(f"{where} has {len(sides)} diffusion terminals, not 2")
        nets = [net_of(kdb.Region(side)) for side in sides]
        if nets[0].cluster_id == nets[1].cluster_id:
            continue
        for net in nets:
            if not net.name:
                raise CheckError(f"{where} has a terminal on unlabelled net {net.expanded_name()}")
            # KLayout joins the names of a net with several labels by commas
            if "," in net.name:
                raise CheckError(f"{where} has a terminal on a net labelled {net.name}, which is a short")

        key = (kinds[0], tuple(sorted(net.name for net in nets)))
        group = groups.setdefault(key, Group(*key))
        area, moment_x, moment_y = _trapezoid_moments(polygon)
        group.gates += 1
        group.area += area
        group.moment_x += moment_x
        group.moment_y += moment_y

    result = Result(str(path), top.name, tolerance_nm, dbu_nm, [groups[key] for key in sorted(groups)])
    if not result.groups:
        raise CheckError("no matched devices, every gate is a dummy")

    # worst pair within each polarity
    for polarity in sorted({group.polarity for group in result.groups}):
        members = [group for group in result.groups if group.polarity == polarity]
        if len(members) < 2:
            raise CheckError(f"only one matched {polarity} device ({members[0].name}), nothing to compare it with")
        for first, second in itertools.combinations(members, 2):
            (x1, y1), (x2, y2) = first.centroid, second.centroid
            # exact fractions, so that a centroid sitting on the tolerance is not pushed over by rounding
            squared = ((x1 - x2) ** 2 + (y1 - y2) ** 2) * dbu_nm ** 2
            if result.worst is None or squared > result.worst[2]:
                result.worst = (first, second, squared)
    first, second, squared = result.worst
    result.passed = squared <= Fraction(tolerance_nm) ** 2
    result.worst = (first, second, math.sqrt(squared))
    return result


def _report(result):
    lines = [f"{result.path}: cell {result.cell}"]
    width = max(len(group.name) for group in result.groups)
    for group in result.groups:
        x, y = result.centroid_um(group)
        area = float(group.area * result.dbu_nm ** 2 / 10**6)
        lines.append(f"  {group.name:<{width}}  {group.gates:3d} gates  {area:9.4f} um2"
                     f"  x {x:10.4f} um  y {y:10.4f} um")
    first, second, distance = result.worst
    lines.append(f"  worst pair: {first.name} to {second.name}, {distance:.3f} nm")
    verdict = "pass" if result.passed else "FAIL"
    relation = "within" if result.passed else "over"
    lines.append(f"  {verdict}: {distance:.3f} nm is {relation} the {result.tolerance_nm:g} nm tolerance")
    return "\n".join(lines)


def _record(result):
    first, second, distance = result.worst
    return {
        "gds": result.path,
        "cell": result.cell,
        "status": "pass" if result.passed else "fail",
        "groups": [{"polarity": group.polarity, "nets": list(group.nets), "gates": group.gates,
                    "area_um2": float(group.area * result.dbu_nm ** 2 / 10**6),
                    "centroid_um": list(result.centroid_um(group))} for group in result.groups],
        "worst": {"groups": [first.name, second.name], "distance_nm": distance},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--tolerance-nm", type=float, default=GRID)
    parser.add_argument("--json", help="write the results to this file")
    args = parser.parse_args(argv)

    records = []
    status = 0
    for path in args.gds:
        try:
            result = check(path, args.tolerance_nm)
        except Exception as error:
            reason = str(error) if isinstance(error, CheckError) else f"{type(error).__name__}: {error}"
            print(f"{path}: ERROR, not checked: {reason}")
            records.append({"gds": str(path), "status": "error", "error": reason})
            status = 2
            continue
        print(_report(result))
        records.append(_record(result))
        if not result.passed:
            status = max(status, 1)

    if args.json:
        Path(args.json).write_text(json.dumps({"tolerance_nm": args.tolerance_nm, "cells": records}, indent=1) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
