"""Common-centroid check of matched devices, read from the cell's own GDS.

    python -m barnacle.checks.centroid GDS [GDS ...] [--tolerance-nm N] [--json OUT]

Three kinds of device are found. A MOS gate is poly over diff, with its two
diffusion terminals. A resistor bar is poly under the poly-resistor id, with
the poly heads at its ends. A MiM unit is a capm plate, with its own net (top,
through via3 to met4) and the met3 under it (bottom). Devices are grouped by
kind and by the labelled nets of their terminals; resistor bars joined in
series through an unlabelled net count as one resistor, and a device whose
terminals share one net is a dummy and is left out. A cell passes when the
area-weighted centroids of all groups of one kind lie within the tolerance of
each other.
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

from barnacle.checks.gds import CheckError, check_each, read_top
from barnacle.tech import GRID, LAYERS

# conductors from the bottom up; via3 is split by what it lands on
STACK = ["licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3_bottom", "met4"]
LABELLED = ["li1", "met1", "met2", "met3", "met4"]
KIND_NAMES = {"n": "n", "p": "p", "res": "resistor", "mim": "MiM"}



@dataclass
class Group:
    kind: str  # n, p, res or mim
    nets: tuple
    devices: int = 0
    area: Fraction = Fraction(0)
    moment_x: Fraction = Fraction(0)
    moment_y: Fraction = Fraction(0)

    @property
    def name(self):
        return f"{self.kind} {{{', '.join(self.nets)}}}"

    @property
    def centroid(self):
        return self.moment_x / self.area, self.moment_y / self.area

    def add(self, polygon):
        area, moment_x, moment_y = _trapezoid_moments(polygon)
        self.area += area
        self.moment_x += moment_x
        self.moment_y += moment_y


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


class _Nets:
    """Connectivity of the cell's conductors, and the labelled net of a shape."""

    def __init__(self, layout, top, region, texts):
        self.dbu = layout.dbu
        self.layers = {name: region(name) for name in STACK if name in LAYERS}
        self.layers["sd"] = region("diff") - region("poly")
        self.layers["poly_term"] = region("poly") - region("polyres")
        via3, capm = region("via3"), region("capm")
        self.layers["capm"] = capm
        self.layers["via3_bottom"] = via3 - capm
        self.layers["via3_top"] = via3 & capm

        self.l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
        for name, layer in self.layers.items():
            self.l2n.register(layer, name)
            self.l2n.connect(layer)
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.connect(self.layers["sd"], self.layers["licon"])
        self.l2n.connect(self.layers["poly_term"], self.layers["licon"])
        self.l2n.connect(self.layers["capm"], self.layers["via3_top"])
        self.l2n.connect(self.layers["via3_top"], self.layers["met4"])
        for name in LABELLED:
            labels = texts(name)
            self.l2n.register(labels, name + "_label")
            self.l2n.connect(self.layers[name], labels)
        self.l2n.extract_netlist()
        circuit = next(self.l2n.netlist().each_circuit_top_down())
        self.nets = list(circuit.each_net())
        self._shapes = {}

    def on(self, layer_name, shape, where):
        """The one net whose shapes on layer_name touch shape."""
        if layer_name not in self._shapes:
            layer = self.layers[layer_name]
            self._shapes[layer_name] = [(net, self.l2n.shapes_of_net(net, layer, True)) for net in self.nets]
        owners = [net for net, shapes in self._shapes[layer_name]
                  if not shapes.is_empty() and not shapes.overlapping(shape).is_empty()]
        if len(owners) != 1:
            raise CheckError(f"{where}: {layer_name} at {shape.bbox()} lies on {len(owners)} nets")
        return owners[0]


def _name_of(net, where):
    if not net.name:
        raise CheckError(f"{where} has a terminal on unlabelled net {net.expanded_name()}")
    # KLayout joins the names of a net with several labels by commas
    if "," in net.name:
        raise CheckError(f"{where} has a terminal on a net labelled {net.name}, which is a short")
    return net.name


def _where(polygon, dbu, what):
    centre = polygon.bbox().center().to_dtype(dbu)
    return f"{what} at ({centre.x:g}, {centre.y:g}) um"


def _mos_devices(nets, region):
    """(kind, polygon, two nets, where) for every MOS gate."""
    diff, poly = region("diff"), region("poly")
    sd = nets.layers["sd"]
    implants = {"n": region("nsdm"), "p": region("psdm")}
    for polygon in (diff & poly).merged().each():
        gate = kdb.Region(polygon)
        where = _where(polygon, nets.dbu, "gate")
        kinds = [kind for kind, implant in implants.items() if not gate.overlapping(implant).is_empty()]
        if len(kinds) != 1:
            raise CheckError(f"{where} is under {' and '.join(kinds) or 'neither'} of nsdm and psdm")
        sides = list(sd.interacting(gate).each())
        if len(sides) != 2:
            raise CheckError(f"{where} has {len(sides)} diffusion terminals, not 2")
        yield kinds[0], polygon, [nets.on("sd", kdb.Region(side), where) for side in sides], where


def _resistor_bars(nets, region):
    for polygon in (region("poly") & region("polyres")).merged().each():
        body = kdb.Region(polygon)
        where = _where(polygon, nets.dbu, "resistor bar")
        heads = list(nets.layers["poly_term"].interacting(body).each())
        if len(heads) != 2:
            raise CheckError(f"{where} has {len(heads)} poly terminals, not 2")
        yield "res", polygon, [nets.on("poly_term", kdb.Region(head), where) for head in heads], where


def _mim_units(nets, region):
    for polygon in nets.layers["capm"].merged().each():
        plate = kdb.Region(polygon)
        where = _where(polygon, nets.dbu, "MiM plate")
        yield "mim", polygon, [nets.on("capm", plate, where), nets.on("met3", plate, where)], where


def _join_series(bars):
    """Resistor bars that meet on an unlabelled net are one resistor."""
    parent = list(range(len(bars)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    users = {}
    for index, (_, _, terminal_nets, _) in enumerate(bars):
        for net in terminal_nets:
            users.setdefault(net.cluster_id, []).append(index)
    for cluster, members in users.items():
        net = next(net for net in bars[members[0]][2] if net.cluster_id == cluster)
        if not net.name:
            if len(members) < 2:
                raise CheckError(f"{bars[members[0]][3]} has an unconnected end on net {net.expanded_name()}")
            for member in members[1:]:
                parent[root(member)] = root(members[0])

    chains = {}
    for index in range(len(bars)):
        chains.setdefault(root(index), []).append(index)
    for members in chains.values():
        ends = {net.cluster_id: net for index in members for net in bars[index][2] if net.name}
        where = bars[members[0]][3]
        if not ends:
            raise CheckError(f"{where} is in a resistor whose ends are all on unlabelled nets")
        for index in members:
            yield "res", bars[index][1], list(ends.values()), bars[index][3]


def check(path, tolerance_nm=GRID):
    """Check one GDS; raise CheckError when no verdict can be given."""
    if not math.isfinite(tolerance_nm) or tolerance_nm < 0:
        raise CheckError(f"tolerance must be a finite length of 0 nm or more, not {tolerance_nm}")
    layout, top = read_top(path)
    # the dbu arrives as a float, so it is snapped back to an exact fraction
    dbu_nm = Fraction(layout.dbu).limit_denominator(10**6) * 1000

    def region(name):
        index = layout.find_layer(*LAYERS[name]["drawing"])
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))

    def texts(name):
        index = layout.find_layer(*LAYERS[name]["label"])
        return kdb.Texts() if index is None else kdb.Texts(top.begin_shapes_rec(index))

    if (region("diff") & region("poly")).is_empty() and (region("poly") & region("polyres")).is_empty() \
            and region("capm").is_empty():
        raise CheckError("no devices (MOS gates, resistor bars or MiM plates) in the cell")
    nets = _Nets(layout, top, region, texts)
    devices = list(_mos_devices(nets, region)) + list(_join_series(list(_resistor_bars(nets, region)))) \
        + list(_mim_units(nets, region))

    groups = {}
    for kind, polygon, terminal_nets, where in devices:
        if len({net.cluster_id for net in terminal_nets}) == 1:
            continue
        key = (kind, tuple(sorted(_name_of(net, where) for net in terminal_nets)))
        group = groups.setdefault(key, Group(*key))
        group.devices += 1
        group.add(polygon)

    result = Result(str(path), top.name, tolerance_nm, dbu_nm, [groups[key] for key in sorted(groups)])
    if not result.groups:
        raise CheckError("no matched devices, every device is a dummy")

    # worst pair within each kind
    for kind in sorted({group.kind for group in result.groups}):
        members = [group for group in result.groups if group.kind == kind]
        if len(members) < 2:
            raise CheckError(f"only one matched {KIND_NAMES[kind]} device ({members[0].name}), "
                             "nothing to compare it with")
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
        lines.append(f"  {group.name:<{width}}  {group.devices:3d} parts  {area:9.4f} um2"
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
        "groups": [{"kind": group.kind, "nets": list(group.nets), "devices": group.devices,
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

    status, records = check_each(args.gds, lambda path: check(path, args.tolerance_nm), _report, _record)
    if args.json:
        Path(args.json).write_text(json.dumps({"tolerance_nm": args.tolerance_nm, "cells": records}, indent=1) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
