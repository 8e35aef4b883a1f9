"""One row of lvt fingers on a shared diffusion, inside its own body-tap ring.

The row is the common layout of the mirror and the differential pair. Strips
(source/drain) sit on even placement columns and gates on odd ones. Gates are
contacted in row A above the diffusion, row B below it, or row D below that
for dummies, whose li runs straight into the bottom tap. Every strip rises in
met1 to its net's met2 track above the row, or to the top tap rail for the
body net.
"""

from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from barnacle.layout import templates
from barnacle.layout.ring import nwell_around, tap_ring
from barnacle.tech import GRIDS, RULES, placement_grid, routing_grid, snap_up

R = RULES


@dataclass
class Finger:
    gate: str
    row: str  # "A", "B" or "D"
    device: str = ""  # empty for a dummy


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


def snap_down(value):
    return -snap_up(-value)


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


def build_row(cellname, polarity, w, l, fingers, strips, rail, tracks, model):
    """Draw the row; return the laygo2 Design and one Device a finger."""
    if len(strips) != len(fingers) + 1:
        raise ValueError("a row needs one more strip than fingers")
    licon = R["licon_size"]
    strip = GRIDS["sd_strip"]
    pitch = l + strip
    count = len(fingers)
    plan = _vertical_plan(polarity, w)
    implant = "nsdm" if polarity == "n" else "psdm"
    tap_implant = "psdm" if polarity == "n" else "nsdm"
    rows = {finger.row for finger in fingers}

    # gate contact rows
    row_a = plan["row_a"]
    row_b_top = plan["row_b_top"]
    row_d_top = row_b_top - 2 * licon if "B" in rows else row_b_top
    row_d = row_d_top - licon
    row_b = row_b_top - licon
    end = R["poly_enclose_licon_end"]
    poly_span = {
        "A": (-R["poly_extend_gate"], row_a + licon + end),
        "B": (row_b - end, w + R["poly_extend_gate"]),
        "D": (row_d - end, w + R["poly_extend_gate"]),
    }
    contact_y = {"A": row_a, "B": row_b, "D": row_d}

    # met2 tracks above row A, then the top tap
    track_pitch = GRIDS["track_pitch"]
    first_track = snap_up(row_a + licon + 2 * R["li_space"] + GRIDS["track_width"] // 2)
    track_y = {net: first_track + index * track_pitch for index, net in enumerate(tracks)}
    via_reach = R["via_size"] // 2 + R["met1_enclose_via_end"]
    last_track = max(track_y.values())
    tap_height = GRIDS["tap_height"]
    top_tap = snap_up(last_track + via_reach + R["met1_space"])
    bottom_tap = snap_down(row_d - end - max(R["polycon_space_diff"],
                                             R["implant_enclose_diff"] + R["polycon_space_psdm"]))
    left = snap_down(-pitch - GRIDS["strip_met1_width"] // 2 - R["met1_space"])
    right = snap_up(count * pitch + pitch + GRIDS["strip_met1_width"] // 2 + R["met1_space"])

    design = Design(name=cellname, libname="barnacle")
    place = placement_grid("mos", pitch // 2)

    # strips on even columns, gates on odd ones
    for index in range(count + 1):
        inst = templates.SD_STRIP.generate(name=f"S{index}", params={
            "w": w, "strip": strip, "licon_y": plan["licon_y"], "li_y": plan["li_y"],
            "mcon_y": plan["mcon_y"], "met1_y": plan["met1_y"], "met1_width": GRIDS["strip_met1_width"]})
        design.place(inst, place, [2 * index, 0])
    for index, finger in enumerate(fingers):
        params = {"w": w, "l": l, "pitch": pitch, "poly_y": poly_span[finger.row], "contact_y": contact_y[finger.row]}
        design.place(templates.FINGER.generate(name=f"G{index}", params=params), place, [2 * index + 1, 0])

    # row-level layers: implant, lvtn, npc, gate li
    x_first = -strip // 2
    x_last = count * pitch + strip // 2
    grow = R["implant_enclose_diff"]
    design.append(templates.rect(implant, x_first - grow, -grow, x_last + grow, w + grow))
    grow = R["lvtn_enclose_gate"]
    design.append(templates.rect("lvtn", x_first - grow, -grow, x_last + grow, w + grow))
    npc = R["npc_enclose_polycon"]
    gate_x = [index * pitch + pitch // 2 for index in range(count)]
    upper = [gate_x[index] for index, finger in enumerate(fingers) if finger.row == "A"]
    lower = [gate_x[index] for index, finger in enumerate(fingers) if finger.row in ("B", "D")]
    if upper:
        design.append(templates.rect("npc", min(upper) - licon // 2 - npc, row_a - npc,
                                     max(upper) + licon // 2 + npc, row_a + licon + npc))
    if lower:
        low_row = row_d if "D" in rows else row_b
        design.append(templates.rect("npc", min(lower) - licon // 2 - npc, low_row - npc,
                                     max(lower) + licon // 2 + npc, row_b_top + npc))

    li_end = R["li_enclose_licon_end"]
    gate_nets = {}
    for name, top, stub in (("A", row_a + licon, -1), ("B", row_b_top, count + 1)):
        members = [index for index, finger in enumerate(fingers) if finger.row == name]
        if not members:
            continue
        nets = {fingers[index].gate for index in members}
        if len(nets) != 1:
            raise ValueError(f"gate row {name} carries more than one net: {sorted(nets)}")
        gate_nets[name] = (nets.pop(), stub, top - licon)
        xs = [gate_x[index] for index in members]
        # li covers each poly licon by li.5 along the strip; the stub's mcon needs no extra
        low = min(min(xs) - licon // 2 - li_end, stub * pitch - licon // 2)
        high = max(max(xs) + licon // 2 + li_end, stub * pitch + licon // 2)
        design.append(templates.rect("li1", low, top - licon, high, top))
    # dummy gates: li pad from the poly contact down into the bottom tap
    for index, finger in enumerate(fingers):
        if finger.row == "D":
            if finger.gate != rail:
                raise ValueError("dummy gates are tied to the body rail")
            x = gate_x[index]
            design.append(templates.rect("li1", x - licon // 2 - li_end, bottom_tap - R["li_width"],
                                         x + licon // 2 + li_end, row_d_top))

    # body tap ring, rails in met1
    outer = tap_ring(design, (left, bottom_tap, right, top_tap), tap_implant, tap_height)
    if polarity == "p":
        design.append(nwell_around(outer))

    # met1 up from every strip, met2 tracks across
    mcon_mid = (plan["mcon_y"][0] + plan["mcon_y"][-1] + R["mcon_size"]) // 2
    ys = sorted(set([mcon_mid, row_a + licon // 2, row_b + licon // 2, top_tap + tap_height // 2]
                    + list(track_y.values())))
    index_of = {y: number for number, y in enumerate(ys)}
    route = routing_grid("m1m2", pitch, ys, "met1", "met2", GRIDS["strip_met1_width"], GRIDS["track_width"],
                         via_reach, via_reach, templates.VIA1)
    rail_y = top_tap + tap_height // 2
    for index, net in enumerate(strips):
        if net == rail:
            design.route(grid=route, mn=[[index, index_of[mcon_mid]], [index, index_of[rail_y]]])
        else:
            if net not in track_y:
                raise ValueError(f"strip net {net} has no track")
            design.route(grid=route, mn=[[index, index_of[mcon_mid]], [index, index_of[track_y[net]]]],
                         via_tag=[False, True])
    for name, (net, stub, contact) in gate_nets.items():
        y = contact + licon // 2
        mcon = templates.MCON.generate(params={})
        mcon.xy = [stub * pitch, y]
        design.append(mcon)
        if net == rail:
            design.route(grid=route, mn=[[stub, index_of[y]], [stub, index_of[rail_y]]])
        else:
            design.route(grid=route, mn=[[stub, index_of[y]], [stub, index_of[track_y[net]]]], via_tag=[False, True])
    for net, y in track_y.items():
        design.route(grid=route, mn=[[-1, index_of[y]], [count + 1, index_of[y]]])

    # ports: each track, and the rail on the top tap
    for net, y in track_y.items():
        design.pin(name=net, grid=route, mn=[[-1, index_of[y]], [count + 1, index_of[y]]], netname=net)
    design.append(Pin(xy=[[outer[0], top_tap], [outer[2], outer[3]]], layer=["met1", "pin"], netname=rail, name=rail))
    design.append(templates.rect("boundary", *outer))

    devices = []
    for index, finger in enumerate(fingers):
        devices.append(Device(
            name=f"M{index}", model=model, drain=strips[index + 1], gate=finger.gate, source=strips[index],
            body=rail, w_nm=w, l_nm=l, x_nm=gate_x[index], y_nm=w / 2, group=finger.device))
    return design, devices
