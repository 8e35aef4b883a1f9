"""Rows of fingers on a shared diffusion, side by side inside one body-tap ring.

A row is the common layout of the mirror, the differential pair and the native
follower. Strips (source/drain) sit on even placement columns and gates on odd
ones. Gates are contacted in row A above the diffusion, row B below it, or row D
below that for dummies, whose li runs straight into the bottom tap. Every strip
rises in met1 to its net's met2 track above the rows, or to the top tap rail for
the body net.
"""

from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from barnacle.layout import templates
from barnacle.layout.ring import nwell_around, tap_ring
from barnacle.tech import GRID, GRIDS, RULES, placement_grid, routing_grid, snap_down, snap_up

R = RULES


@dataclass
class Finger:
    gate: str
    row: str  # "A", "B" or "D"
    device: str = ""  # empty for a dummy


@dataclass
class Row:
    model: str
    polarity: str
    w: int
    l: int
    fingers: list
    strips: list
    native: bool = False  # thick-oxide native device: hvi, hvntm and the native id over the diffusion


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w_nm: int
    l_nm: int
    x_nm: float
    y_nm: float
    group: str  # matched device the finger belongs to, empty for a dummy

    def spice(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={self.w_nm / 1000:g} l={self.l_nm / 1000:g}")


def _vertical_plan(polarity, w):
    """Every y coordinate of the row, diffusion from 0 to w."""
    licon = R["licon_size"]
    pitch = licon + R["licon_space"]
    count = max(1, (w - 2 * R["diff_enclose_licon"] + R["licon_space"]) // pitch)
    span = count * pitch - R["licon_space"]
    first = snap_down((w - span) / 2)
    licon_y = [first + index * pitch for index in range(count)]
    li_bottom = first - R["li_enclose_licon_end"]
    li_top = first + span + R["li_enclose_licon_end"]
    shortfall = R["li_area"] / licon - (li_top - li_bottom)
    if shortfall > 0:
        li_bottom = snap_down(li_bottom - shortfall / 2)
        li_top = snap_up(li_top + shortfall / 2)
    mcon_y = templates.cut_positions(li_bottom, li_top, R["mcon_size"], R["mcon_space"])
    met1_y = (mcon_y[0] - R["met1_enclose_mcon_end"], mcon_y[-1] + R["mcon_size"] + R["met1_enclose_mcon_end"])

    # poly contacts keep clear of the diffusion, its implant (p only), the strip li and the strip licons
    implant_gap = R["implant_enclose_diff"] + R["polycon_space_psdm"] if polarity == "p" else 0
    diff_gap = max(R["polycon_space_diff"], implant_gap, R["npc_space_gate"] + R["npc_enclose_polycon"])
    row_a = snap_up(max(w + diff_gap, li_top + R["li_space"],
                        licon_y[-1] + licon + R["licon_space_npc"] + R["npc_enclose_polycon"]))
    row_b_top = snap_down(min(-diff_gap, li_bottom - R["li_space"],
                              licon_y[0] - R["licon_space_npc"] - R["npc_enclose_polycon"]))
    return {
        "licon_y": licon_y, "li_y": (li_bottom, li_top), "mcon_y": mcon_y, "met1_y": met1_y,
        "row_a": row_a, "row_b_top": row_b_top,
    }


class _Placed:
    """One row's geometry once its first strip sits at x0, a whole number of pitches from the origin."""

    def __init__(self, row, x0):
        if len(row.strips) != len(row.fingers) + 1:
            raise ValueError("a row needs one more strip than fingers")
        licon = R["licon_size"]
        self.row = row
        self.strip = GRIDS["sd_strip"]
        self.pitch = row.l + self.strip
        if x0 % self.pitch:
            raise ValueError(f"row origin {x0} is not on its {self.pitch} nm pitch")
        self.shift = x0 // self.pitch
        self.x0 = x0
        self.count = len(row.fingers)
        self.plan = _vertical_plan(row.polarity, row.w)
        self.gate_rows = {finger.row for finger in row.fingers}

        # gate contact rows
        self.row_a = self.plan["row_a"]
        self.row_b_top = self.plan["row_b_top"]
        self.row_d_top = self.row_b_top - 2 * licon if "B" in self.gate_rows else self.row_b_top
        self.row_d = self.row_d_top - licon
        self.row_b = self.row_b_top - licon
        end = R["poly_enclose_licon_end"]
        self.poly_span = {
            "A": (-R["poly_extend_gate"], self.row_a + licon + end),
            "B": (self.row_b - end, row.w + R["poly_extend_gate"]),
            "D": (self.row_d - end, row.w + R["poly_extend_gate"]),
        }
        self.contact_y = {"A": self.row_a, "B": self.row_b, "D": self.row_d}
        self.gate_x = [x0 + index * self.pitch + self.pitch // 2 for index in range(self.count)]
        self.x_first = x0 - self.strip // 2
        self.x_last = x0 + self.count * self.pitch + self.strip // 2
        self.mcon_mid = (self.plan["mcon_y"][0] + self.plan["mcon_y"][-1] + R["mcon_size"]) // 2

    def lowest_tap(self):
        """Top edge of the bottom tap that clears this row's lowest poly contact."""
        end = R["poly_enclose_licon_end"]
        tap = snap_down(self.row_d - end - max(R["polycon_space_diff"],
                                               R["implant_enclose_diff"] + R["polycon_space_psdm"]))
        if self.row.native:
            tap = min(tap, -native_clearance())
        return tap


def native_clearance():
    """Least space from a native diffusion to a p-tap, set by the hvntm and hvi around it."""
    hvi_edge = max(R["hvi_enclose_diff"], R["hvntm_enclose_diff"])
    return max(R["hvntm_enclose_diff"] + R["hvntm_space_ptap"], hvi_edge + R["hvi_space_diff"])


def _row_gap(left, right):
    """Least space between the diffusions of two neighbouring rows."""
    gap = 2 * R["lvtn_enclose_gate"] + R["lvtn_space"]
    gap = max(gap, 2 * R["implant_enclose_diff"] + R["implant_space"])
    if left.native or right.native:
        hvi_edge = max(R["hvi_enclose_diff"], R["hvntm_enclose_diff"])
        gap = max(gap, hvi_edge + R["hvi_space_diff"], R["hvntm_enclose_diff"] + R["hvntm_space_ndiff"])
    return gap


def _place_rows(rows):
    """Origins of the rows from left to right, each on its own finger pitch."""
    placed = [_Placed(rows[0], 0)]
    reach = GRIDS["strip_met1_width"] + R["met1_space"]
    for row in rows[1:]:
        before = placed[-1]
        pitch = row.l + GRIDS["sd_strip"]
        # a row A gate stub sits one pitch left of the row's first strip, and a row B stub one pitch right of its last
        right_met1 = before.x0 + (before.count + ("B" in before.gate_rows)) * before.pitch
        has_stub = any(finger.row == "A" for finger in row.fingers)
        least = max(before.x_last + _row_gap(before.row, row) + GRIDS["sd_strip"] // 2,
                    right_met1 + reach + (pitch if has_stub else 0))
        placed.append(_Placed(row, -(-least // pitch) * pitch))
    return placed


def _draw_row(design, placed, prefix, bottom_tap, rail):
    """Strips, fingers, implants and markers, npc and the gate li of one row; returns the gate rows' nets."""
    row = placed.row
    w = row.w
    licon = R["licon_size"]
    pitch = placed.pitch
    place = placement_grid("mos", pitch // 2)

    # strips on even columns, gates on odd ones
    for index in range(placed.count + 1):
        inst = templates.SD_STRIP.generate(name=f"{prefix}S{index}", params={
            "w": w, "strip": placed.strip, "licon_y": placed.plan["licon_y"], "li_y": placed.plan["li_y"],
            "mcon_y": placed.plan["mcon_y"], "met1_y": placed.plan["met1_y"],
            "met1_width": GRIDS["strip_met1_width"]})
        design.place(inst, place, [2 * (placed.shift + index), 0])
    for index, finger in enumerate(row.fingers):
        params = {"w": w, "l": row.l, "pitch": pitch, "poly_y": placed.poly_span[finger.row],
                  "contact_y": placed.contact_y[finger.row]}
        design.place(templates.FINGER.generate(name=f"{prefix}G{index}", params=params), place,
                     [2 * (placed.shift + index) + 1, 0])

    # row-level layers: implant, lvtn, native markers, npc, gate li
    x_first = placed.x_first
    x_last = placed.x_last
    implant = "nsdm" if row.polarity == "n" else "psdm"
    grow = R["implant_enclose_diff"]
    design.append(templates.rect(implant, x_first - grow, -grow, x_last + grow, w + grow))
    grow = R["lvtn_enclose_gate"]
    design.append(templates.rect("lvtn", x_first - grow, -grow, x_last + grow, w + grow))
    if row.native:
        # hvi is drawn out to the hvntm edge so that hvntm stays inside the thick-oxide area
        grow = max(R["hvi_enclose_diff"], R["hvntm_enclose_diff"])
        design.append(templates.rect("hvi", x_first - grow, -grow, x_last + grow, w + grow))
        grow = R["hvntm_enclose_diff"]
        design.append(templates.rect("hvntm", x_first - grow, -grow, x_last + grow, w + grow))
        design.append(templates.rect("lvnative", x_first, 0, x_last, w))
    npc = R["npc_enclose_polycon"]
    gate_x = placed.gate_x
    row_a = placed.row_a
    row_b_top = placed.row_b_top
    upper = [gate_x[index] for index, finger in enumerate(row.fingers) if finger.row == "A"]
    lower = [gate_x[index] for index, finger in enumerate(row.fingers) if finger.row in ("B", "D")]
    if upper:
        design.append(templates.rect("npc", min(upper) - licon // 2 - npc, row_a - npc,
                                     max(upper) + licon // 2 + npc, row_a + licon + npc))
    if lower:
        low_row = placed.row_d if "D" in placed.gate_rows else placed.row_b
        design.append(templates.rect("npc", min(lower) - licon // 2 - npc, low_row - npc,
                                     max(lower) + licon // 2 + npc, row_b_top + npc))

    li_end = R["li_enclose_licon_end"]
    gate_nets = {}
    for name, top, stub in (("A", row_a + licon, -1), ("B", row_b_top, placed.count + 1)):
        members = [index for index, finger in enumerate(row.fingers) if finger.row == name]
        if not members:
            continue
        nets = {row.fingers[index].gate for index in members}
        if len(nets) != 1:
            raise ValueError(f"gate row {name} carries more than one net: {sorted(nets)}")
        gate_nets[name] = (nets.pop(), placed.shift + stub, top - licon)
        xs = [gate_x[index] for index in members]
        stub_x = (placed.shift + stub) * pitch
        # li covers each poly licon by li.5 along the strip; the stub's mcon needs no extra
        low = min(min(xs) - licon // 2 - li_end, stub_x - licon // 2)
        high = max(max(xs) + licon // 2 + li_end, stub_x + licon // 2)
        design.append(templates.rect("li1", low, top - licon, high, top))
    # dummy gates: li pad from the poly contact down into the bottom tap
    for index, finger in enumerate(row.fingers):
        if finger.row == "D":
            if finger.gate != rail:
                raise ValueError("dummy gates are tied to the body rail")
            x = gate_x[index]
            design.append(templates.rect("li1", x - licon // 2 - li_end, bottom_tap - R["li_width"],
                                         x + licon // 2 + li_end, placed.row_d_top))
    return gate_nets


def build_rows(cellname, rows, rail, tracks):
    """Draw the rows left to right in one tap ring; return the laygo2 Design and one Device a finger."""
    polarities = {row.polarity for row in rows}
    if len(polarities) != 1:
        raise ValueError("rows in one tap ring share their polarity")
    polarity = polarities.pop()
    licon = R["licon_size"]
    placed = _place_rows(rows)
    first = placed[0]
    last = placed[-1]

    # met2 tracks above the highest row A, then the top tap
    track_pitch = GRIDS["track_pitch"]
    row_a = max(item.row_a for item in placed)
    first_track = snap_up(row_a + licon + 2 * R["li_space"] + GRIDS["track_width"] // 2)
    track_y = {net: first_track + index * track_pitch for index, net in enumerate(tracks)}
    via_reach = R["via_size"] // 2 + R["met1_enclose_via_end"]
    last_track = max(track_y.values())
    tap_height = GRIDS["tap_height"]
    top_tap = snap_up(last_track + via_reach + R["met1_space"])
    bottom_tap = min(item.lowest_tap() for item in placed)
    left = snap_down(first.x0 - first.pitch - GRIDS["strip_met1_width"] // 2 - R["met1_space"])
    right = snap_up(last.x0 + last.count * last.pitch + last.pitch + GRIDS["strip_met1_width"] // 2
                    + R["met1_space"])
    if first.row.native:
        left = min(left, snap_down(first.x_first - native_clearance()))
    if last.row.native:
        right = max(right, snap_up(last.x_last + native_clearance()))

    design = Design(name=cellname, libname="barnacle")
    gate_nets = [_draw_row(design, item, f"R{number}" if number else "", bottom_tap, rail)
                 for number, item in enumerate(placed)]

    # body tap ring, rails in met1
    tap_implant = "psdm" if polarity == "n" else "nsdm"
    outer = tap_ring(design, (left, bottom_tap, right, top_tap), tap_implant, tap_height)
    if polarity == "p":
        design.append(nwell_around(outer))

    # met1 up from every strip, met2 tracks across
    rail_y = top_tap + tap_height // 2
    ys = {rail_y, *track_y.values()}
    for item in placed:
        ys |= {item.mcon_mid, item.row_a + licon // 2, item.row_b + licon // 2}
    ys = sorted(ys)
    index_of = {y: number for number, y in enumerate(ys)}
    for item, nets in zip(placed, gate_nets):
        _route_row(design, item, nets, ys, index_of, rail, rail_y, track_y)
    span = routing_grid("tracks", GRID, ys, "met1", "met2", GRIDS["strip_met1_width"], GRIDS["track_width"],
                        via_reach, via_reach, templates.VIA1)
    ends = [(first.x0 - first.pitch) // GRID, (last.x0 + (last.count + 1) * last.pitch) // GRID]
    for net, y in track_y.items():
        design.route(grid=span, mn=[[ends[0], index_of[y]], [ends[1], index_of[y]]])

    # ports: each track, and the rail on the top tap
    for net, y in track_y.items():
        design.pin(name=net, grid=span, mn=[[ends[0], index_of[y]], [ends[1], index_of[y]]], netname=net)
    design.append(Pin(xy=[[outer[0], top_tap], [outer[2], outer[3]]], layer=["met1", "pin"], netname=rail, name=rail))
    design.append(templates.rect("boundary", *outer))

    devices = []
    for item in placed:
        row = item.row
        for index, finger in enumerate(row.fingers):
            devices.append(Device(
                name=f"M{len(devices)}", model=row.model, drain=row.strips[index + 1], gate=finger.gate,
                source=row.strips[index], body=rail, w_nm=row.w, l_nm=row.l, x_nm=item.gate_x[index],
                y_nm=row.w / 2, group=finger.device))
    return design, devices


def _route_row(design, placed, gate_nets, ys, index_of, rail, rail_y, track_y):
    """Each strip up to its track or the rail; each gate row's stub with its mcon."""
    licon = R["licon_size"]
    via_reach = R["via_size"] // 2 + R["met1_enclose_via_end"]
    route = routing_grid("m1m2", placed.pitch, ys, "met1", "met2", GRIDS["strip_met1_width"], GRIDS["track_width"],
                         via_reach, via_reach, templates.VIA1)
    mcon_mid = placed.mcon_mid
    for index, net in enumerate(placed.row.strips):
        column = placed.shift + index
        if net == rail:
            design.route(grid=route, mn=[[column, index_of[mcon_mid]], [column, index_of[rail_y]]])
        else:
            if net not in track_y:
                raise ValueError(f"strip net {net} has no track")
            design.route(grid=route, mn=[[column, index_of[mcon_mid]], [column, index_of[track_y[net]]]],
                         via_tag=[False, True])
    for name, (net, stub, contact) in gate_nets.items():
        y = contact + licon // 2
        mcon = templates.MCON.generate(params={})
        mcon.xy = [stub * placed.pitch, y]
        design.append(mcon)
        if net == rail:
            design.route(grid=route, mn=[[stub, index_of[y]], [stub, index_of[rail_y]]])
        else:
            design.route(grid=route, mn=[[stub, index_of[y]], [stub, index_of[track_y[net]]]], via_tag=[False, True])


def build_row(cellname, polarity, w, l, fingers, strips, rail, tracks, model):
    """Draw one row in its tap ring; return the laygo2 Design and one Device a finger."""
    return build_rows(cellname, [Row(model, polarity, w, l, fingers, strips)], rail, tracks)
