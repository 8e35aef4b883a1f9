"""res_xhigh_po array of straight bars in common centroid, with dummies at both ends and a p-tap ring."""

import re
from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from barnacle.layout import matching, templates
from barnacle.layout.ring import tap_ring
from barnacle.primitives.base import (NUMBER, Cell, ParameterError, area_centroids, count, nm, number_text,
                                      number_value)
from barnacle.tech import DEVICES, GRIDS, RULES, placement_grid, routing_grid, snap_down, snap_up

R = RULES
DEVICE = DEVICES["res_xhigh_po"]
CONNECTIONS = {"s": "series", "p": "parallel"}
RAIL = "VSS"

PATTERN = re.compile(rf"res_w{NUMBER}_l{NUMBER}_([a-z])(\d+)_n(\d+)(?:_d(\d+))?")


@dataclass
class Unit:
    name: str
    model: str
    top: str
    bottom: str
    body: str
    w_nm: int
    l_nm: int
    x_nm: int
    y_nm: float
    group: str  # the resistor the bar belongs to, empty for a dummy

    def spice(self):
        return (f"X{self.name} {self.top} {self.bottom} {self.body} {self.model} "
                f"w={self.w_nm / 1000:g} l={self.l_nm / 1000:g}")


def size(w, l):
    """W and L in nm and the model, held to the kit's widths and its shortest bar."""
    w_nm = nm("w", w)
    l_nm = nm("l", l)
    widths = sorted(DEVICE["slots"])
    listed = ", ".join(f"{width / 1000:g}" for width in widths)
    if w_nm < widths[0]:
        raise ParameterError("w", f"{w} um is below the kit's {widths[0] / 1000:g} um for {DEVICE['model']}")
    if w_nm not in DEVICE["slots"]:
        raise ParameterError("w", f"{w} um is not one of the kit's widths ({listed} um)")
    if l_nm < DEVICE["l_min"]:
        raise ParameterError("l", f"{l} um is below the kit's {DEVICE['l_min'] / 1000:g} um for {DEVICE['model']}")
    if l_nm < DEVICE["l_min_project"]:
        raise ParameterError("l", f"{l} um is below the {DEVICE['l_min_project'] / 1000:g} um that Magic's "
                                  f"width rule allows once it reads the terminals")
    return w_nm, l_nm, f"{DEVICE['model']}_{number_text(w_nm / 1000)}"


def resistor(w, l, units, connection="series", resistors=1, dummies=1):
    """Resistor k runs from port Pk to port Nk, the body and dummies sit on VSS."""
    w_nm, l_nm, model = size(w, l)
    count("units", units)
    count("dummies", dummies)
    count("resistors", resistors)
    if resistors > 2:
        raise ParameterError("resistors", f"an array holds 1 or 2 resistors, not {resistors}")
    if connection not in CONNECTIONS.values():
        raise ParameterError("connection", f"unknown connection {connection!r}, expected 'series' or 'parallel'")
    try:
        order = matching.common_centroid([units] * resistors)
    except matching.PlacementError:
        raise ParameterError("units", f"two resistors of {units} units can't share a centroid, they need an "
                                      "even number of units each") from None

    cellname = name(w, l, units, connection, resistors, dummies)
    ports = [port for index in range(1, resistors + 1) for port in (f"P{index}", f"N{index}")]
    bars = _bars(order, connection, dummies)
    design, devices = _layout(cellname, w_nm, l_nm, model, bars, ports, bridged=resistors == 1)
    return Cell(cellname, "resistor", design, devices, ports + [RAIL], area_centroids(devices),
                common_centroid=resistors == 2, rings=1)


def _bars(order, connection, dummies):
    """Resistor index (None for a dummy), top net and bottom net of every bar, left to right."""
    dummy = (None, RAIL, RAIL)
    total = {resistor: order.count(resistor) for resistor in set(order)}
    placed = dict.fromkeys(total, 0)
    bars = [dummy] * dummies
    for resistor in order:
        index = placed[resistor]
        placed[resistor] += 1
        first, last = f"P{resistor + 1}", f"N{resistor + 1}"
        if connection == "parallel":
            bars.append((resistor, first, last))
            continue
        # series units alternate their entry end, so every junction is a pair of heads on one side
        entry = first if index == 0 else f"n{resistor + 1}_{index}"
        leave = last if index == total[resistor] - 1 else f"n{resistor + 1}_{index + 1}"
        bars.append((resistor, entry, leave) if index % 2 == 0 else (resistor, leave, entry))
    return bars + [dummy] * dummies


def _wiring(bars, ports, bridged):
    """Bridged nets and track nets of each side.

    A junction of two neighbouring bars is a met1 bridge in a one-resistor array. Two-resistor arrays put every
    net on a track, so that both resistors are wired alike.
    """
    columns_of = {"top": {}, "bottom": {}}
    for column, (_, top, bottom) in enumerate(bars):
        columns_of["top"].setdefault(top, []).append(column)
        columns_of["bottom"].setdefault(bottom, []).append(column)
    bridges, tracks = {}, {}
    for side, nets in columns_of.items():
        inner = [net for net in nets if net not in ports and net != RAIL]
        bridges[side] = {net: nets[net] for net in inner if bridged and nets[net][-1] - nets[net][0] == 1}
        tracks[side] = [net for net in ports if net in nets] + sorted(net for net in inner if net not in bridges[side])
    return bridges, tracks


def _layout(cellname, w, l, model, bars, ports, bridged):
    """Draw bars, markers, ring and wiring, and return the design with its units."""
    pitch = w + R["res_space"]
    columns = len(bars)
    head = R["res_slot_length"] + R["poly_enclose_licon_end"]
    overlap = R["li_enclose_licon_end"]
    pad_y = {"top": l + (head - overlap) // 2, "bottom": -(head - overlap) // 2}
    slots = DEVICE["slots"][w]

    design = Design(name=cellname, libname="barnacle")
    place = placement_grid("res", pitch)
    for column in range(columns):
        bar = templates.RES_BAR.generate(name=f"B{column}", params={"w": w, "l": l, "slots": slots})
        design.place(bar, place, [column, 0])

    # tracks outside the heads, then the ring
    bridges, tracks = _wiring(bars, ports, bridged)
    via_reach = R["via_size"] // 2 + R["met1_enclose_via_end"]
    track_pitch = GRIDS["track_pitch"]
    poly_top = l + head
    first_top = snap_up(poly_top + R["met1_space"] + via_reach)
    first_bottom = snap_down(-head - R["met1_space"] - via_reach)
    track_y = {"top": {net: first_top + index * track_pitch for index, net in enumerate(tracks["top"])},
               "bottom": {net: first_bottom - index * track_pitch for index, net in enumerate(tracks["bottom"])}}
    top = snap_up(max(poly_top + R["res_space"], max(track_y["top"].values(), default=poly_top) + via_reach
                      + R["met1_space"]))
    bottom = snap_down(min(-head - R["res_space"], min(track_y["bottom"].values(), default=-head) - via_reach
                           - R["met1_space"]))
    left = snap_down(-w // 2 - R["res_space"])
    right = snap_up((columns - 1) * pitch + w // 2 + R["res_space"])

    # markers over every bar: urpm and npc around the poly, psdm over the whole ring's inside
    poly_box = (-w // 2, -head, (columns - 1) * pitch + w // 2, poly_top)
    grow = R["urpm_enclose_res"]
    urpm = (poly_box[0] - grow, poly_box[1] - grow, poly_box[2] + grow, poly_box[3] + grow)
    if min(urpm[2] - urpm[0], urpm[3] - urpm[1]) < R["urpm_width"]:
        raise ValueError(f"urpm box {urpm} is narrower than rpm.1a")
    design.append(templates.rect("urpm", *urpm))
    grow = R["npc_enclose_res"]
    design.append(templates.rect("npc", poly_box[0] - grow, poly_box[1] - grow, poly_box[2] + grow, poly_box[3] + grow))
    if min(poly_box[0] - left, poly_box[1] - bottom) < R["psdm_enclose_res"]:
        raise ValueError("the ring leaves psdm too little room around the bars")
    design.append(templates.rect("psdm", left, bottom, right, top))
    outer = tap_ring(design, (left, bottom, right, top), "psdm", GRIDS["tap_height"])

    _route(design, pitch, bars, pad_y, track_y, bridges, ports, (top, bottom))
    design.append(Pin(xy=[[outer[0], top], [outer[2], outer[3]]], layer=["met1", "pin"], netname=RAIL, name=RAIL))
    design.append(templates.rect("boundary", *outer))

    return design, _units(bars, model, w, l, pitch)


def _units(bars, model, w, l, pitch):
    units = []
    dummies = 0
    for column, (resistor, top, bottom) in enumerate(bars):
        if resistor is None:
            label, group = f"D{dummies}", ""
            dummies += 1
        else:
            label, group = f"R{column - dummies}", f"R{resistor + 1}"
        units.append(Unit(label, model, top, bottom, RAIL, w, l, column * pitch, l / 2, group))
    return units


def _route(design, pitch, bars, pad_y, track_y, bridges, ports, ring):
    """met1 from each head to its met2 track or into the ring, met1 bridges between neighbouring heads."""
    tap_height = GRIDS["tap_height"]
    rail_y = {"top": ring[0] + tap_height // 2, "bottom": ring[1] - tap_height // 2}
    ys = sorted({*pad_y.values(), *rail_y.values(), *track_y["top"].values(), *track_y["bottom"].values()})
    index_of = {y: number for number, y in enumerate(ys)}
    via_reach = R["via_size"] // 2 + R["met1_enclose_via_end"]
    route = routing_grid("res_m1m2", pitch, ys, "met1", "met2", GRIDS["strip_met1_width"], GRIDS["track_width"],
                         via_reach, via_reach, templates.VIA1)
    columns = len(bars)

    for column, bar in enumerate(bars):
        for side, net in (("top", bar[1]), ("bottom", bar[2])):
            start = [column, index_of[pad_y[side]]]
            if net == RAIL:
                design.route(grid=route, mn=[start, [column, index_of[rail_y[side]]]])
            elif net in track_y[side]:
                design.route(grid=route, mn=[start, [column, index_of[track_y[side][net]]]], via_tag=[False, True])

    # each bridge spans the gap at the pads' middle, one met1 track wide
    half = GRIDS["strip_met1_width"] // 2
    for side, nets in bridges.items():
        for net, (first, second) in nets.items():
            y = pad_y[side]
            design.append(templates.rect("met1", first * pitch, y - half, second * pitch, y + half))

    for side, nets in track_y.items():
        for net, y in nets.items():
            spots = [column for column, bar in enumerate(bars) if net in bar[1:]]
            span = [[0, index_of[y]], [columns - 1, index_of[y]]] if net in ports else \
                [[min(spots), index_of[y]], [max(spots), index_of[y]]]
            design.route(grid=route, mn=span)
            if net in ports:
                design.pin(name=net, grid=route, mn=span, netname=net)


def name(w, l, units, connection="series", resistors=1, dummies=1):
    letter = next((key for key, value in CONNECTIONS.items() if value == connection), connection)
    text = f"res_w{number_text(w)}_l{number_text(l)}_{letter}{units}_n{resistors}"
    return text + (f"_d{dummies}" if dummies != 1 else "")


def parse(match):
    w, l, letter, units, resistors, dummies = match.groups()
    return {"w": number_value(w), "l": number_value(l), "units": int(units),
            "connection": CONNECTIONS.get(letter, letter), "resistors": int(resistors),
            "dummies": int(dummies) if dummies else 1}


build = resistor
