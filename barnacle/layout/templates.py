"""laygo2 user-defined templates that draw SKY130 layers directly.

Coordinates are in nm. Every template is drawn around its own origin and
returns a laygo2 VirtualInstance.
"""

import numpy as np
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from barnacle.tech import RULES, snap

R = RULES


def rect(layer, x0, y0, x1, y1):
    return Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, "drawing"])


def cut_positions(start, stop, size, space):
    """Cut origins centred in [start, stop], as many as fit at size + space pitch."""
    length = stop - start
    count = max(1, (length + space) // (size + space))
    span = count * size + (count - 1) * space
    first = start + snap((length - span) // 2)
    return [first + index * (size + space) for index in range(count)]


def _instance(cellname, elements, bbox, params):
    named = {f"{cellname}_{index}": shape for index, shape in enumerate(elements)}
    width = int(bbox[1][0] - bbox[0][0])
    height = int(bbox[1][1] - bbox[0][1])
    return VirtualInstance(
        name=None, libname="barnacle", cellname=cellname, xy=np.array([0, 0]),
        native_elements=named, shape=None, pitch=None, unit_size=[width, height],
        pins={}, transform="R0", params=params,
    )


def _template(name, draw):
    """Wrap draw(params) -> (elements, bbox) as a laygo2 UserDefinedTemplate."""

    def bbox(params):
        return np.array(draw(params)[1])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        elements, box = draw(params)
        inst = _instance(template.name, elements, box, params)
        inst.name = name
        inst.transform = transform
        return inst

    template = UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)
    return template


# source/drain strip: diffusion, licon column, li, mcon column, met1 pad
def _sd_strip(params):
    w = params["w"]
    strip = params["strip"]
    half = strip // 2
    licon = R["licon_size"]
    shapes = [rect("diff", -half, 0, half, w)]
    for y in params["licon_y"]:
        shapes.append(rect("licon", -licon // 2, y, licon // 2, y + licon))
    li_bottom, li_top = params["li_y"]
    shapes.append(rect("li1", -licon // 2, li_bottom, licon // 2, li_top))
    mcon = R["mcon_size"]
    for y in params["mcon_y"]:
        shapes.append(rect("mcon", -mcon // 2, y, mcon // 2, y + mcon))
    pad = params["met1_width"] // 2
    pad_bottom, pad_top = params["met1_y"]
    shapes.append(rect("met1", -pad, pad_bottom, pad, pad_top))
    return shapes, [[-half, 0], [half, w]]


# one gate finger: diffusion under it, poly and an optional poly contact
def _finger(params):
    w = params["w"]
    length = params["l"]
    pitch = params["pitch"]
    shapes = [rect("diff", -pitch // 2, 0, pitch // 2, w)]
    poly_bottom, poly_top = params["poly_y"]
    shapes.append(rect("poly", -length // 2, poly_bottom, length // 2, poly_top))
    contact = params.get("contact_y")
    if contact is not None:
        licon = R["licon_size"]
        shapes.append(rect("licon", -licon // 2, contact, licon // 2, contact + licon))
    return shapes, [[-pitch // 2, poly_bottom], [pitch // 2, poly_top]]


# body tap box: tap, implant, licons, li, mcons, met1
def _tap(params):
    x0, y0, x1, y1 = params["box"]
    implant = params["implant"]
    licon = R["licon_size"]
    mcon = R["mcon_size"]
    grow = R["implant_enclose_diff"]
    shapes = [rect("tap", x0, y0, x1, y1), rect(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)]
    end = R["tap_enclose_licon_end"]
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        cy = (y0 + y1) // 2
        for x in cut_positions(x0 + end, x1 - end, licon, R["licon_space"]):
            shapes.append(rect("licon", x, cy - licon // 2, x + licon, cy + licon // 2))
        for x in cut_positions(x0 + end, x1 - end, mcon, R["mcon_space"]):
            shapes.append(rect("mcon", x, cy - mcon // 2, x + mcon, cy + mcon // 2))
    else:
        cx = (x0 + x1) // 2
        for y in cut_positions(y0 + end, y1 - end, licon, R["licon_space"]):
            shapes.append(rect("licon", cx - licon // 2, y, cx + licon // 2, y + licon))
        for y in cut_positions(y0 + end, y1 - end, mcon, R["mcon_space"]):
            shapes.append(rect("mcon", cx - mcon // 2, y, cx + mcon // 2, y + mcon))
    shapes.append(rect("li1", x0, y0, x1, y1))
    shapes.append(rect("met1", x0, y0, x1, y1))
    return shapes, [[x0, y0], [x1, y1]]


# via1 with its met1 and met2 pads, met1 running vertically and met2 horizontally
def _via1(params):
    cut = R["via_size"] // 2
    side = cut + R["met1_enclose_via"]
    end = cut + R["met1_enclose_via_end"]
    shapes = [
        rect("via", -cut, -cut, cut, cut),
        rect("met1", -side, -end, side, end),
        rect("met2", -end, -side, end, side),
    ]
    return shapes, [[-end, -end], [end, end]]


# mcon from an li strip to a vertical met1 wire
def _mcon(params):
    cut = R["mcon_size"] // 2
    side = cut + R["met1_enclose_mcon"]
    end = cut + R["met1_enclose_mcon_end"]
    shapes = [
        rect("mcon", -cut, -cut, cut, cut),
        rect("li1", -cut, -cut, cut, cut),
        rect("met1", -side, -end, side, end),
    ]
    return shapes, [[-side, -end], [side, end]]


# res_xhigh_po bar: body under the resistor id, slotted terminal at each end with li, mcons and a met1 pad
def _res_bar(params):
    w = params["w"]
    length = params["l"]
    slots = params["slots"]
    half = w // 2
    head = R["res_slot_length"] + R["poly_enclose_licon_end"]
    shapes = [rect("poly", -half, -head, half, length + head), rect("polyres", -half, 0, half, length)]

    slot = R["res_slot_width"]
    pitch = slot + R["res_slot_space"]
    span = slots * slot + (slots - 1) * R["res_slot_space"]
    if half - span // 2 < R["poly_enclose_licon_end"]:
        raise ValueError(f"{slots} licon slots don't fit a {w} nm bar")
    slot_x = [-span // 2 + index * pitch for index in range(slots)]

    # the li overlaps the body by li.5, which is where Magic's terminal ends too
    overlap = R["li_enclose_licon_end"]
    ends = ((length, length + R["res_slot_length"], length - overlap, length + head),
            (-R["res_slot_length"], 0, -head, overlap))
    mcon = R["mcon_size"]
    mcon_x = cut_positions(-half, half, mcon, R["mcon_space"])
    for slot_bottom, slot_top, li_bottom, li_top in ends:
        for x in slot_x:
            shapes.append(rect("licon", x, slot_bottom, x + slot, slot_top))
        shapes.append(rect("li1", -half, li_bottom, half, li_top))
        mcon_y = cut_positions(li_bottom, li_top, mcon, R["mcon_space"])
        for x in mcon_x:
            for y in mcon_y:
                shapes.append(rect("mcon", x, y, x + mcon, y + mcon))
        shapes.append(rect("met1", mcon_x[0] - R["met1_enclose_mcon"], mcon_y[0] - R["met1_enclose_mcon_end"],
                           mcon_x[-1] + mcon + R["met1_enclose_mcon"], mcon_y[-1] + mcon + R["met1_enclose_mcon_end"]))
    return shapes, [[-half, -head], [half, length + head]]


# cap_mim_m3_1 unit: capm on its met3 bottom plate, via3 field to a met4 top plate over it
def _mim_unit(params):
    # an array repeats a few variants thousands of cuts each, so each variant's shapes are made once and shared
    key = (params["w"], params["l"], params.get("short"))
    if key not in _MIM_UNITS:
        _MIM_UNITS[key] = _mim_unit_shapes(*key)
    return _MIM_UNITS[key]


_MIM_UNITS = {}


def _mim_unit_shapes(w, length, side):
    grow = R["met3_enclose_capm"]
    cut = R["via3_size"]
    inset = R["capm_enclose_via3"]
    space = R["via3_space"]
    shapes = [rect("capm", 0, 0, w, length), rect("met3", -grow, -grow, w + grow, length + grow)]
    if side is None:
        shapes.append(rect("met4", 0, 0, w, length))
        for x in cut_positions(inset, w - inset, cut, space):
            for y in cut_positions(inset, length - inset, cut, space):
                shapes.append(rect("via3", x, y, x + cut, y + cut))
        return shapes, [[-grow, -grow], [w + grow, length + grow]]

    # dummy: two rows of via3 under a met4 strip, one inside the capm and one outside it along the given
    # side, short the plates. The rest of a dummy carries no met4, so that the top-plate straps running
    # past the ring couple no more to the tie-off than the inner straps do.
    if side not in ("top", "bottom", "left", "right"):
        raise ValueError(f"unknown side {side!r} for a dummy's short")
    outside = R["capm_space_via3"]
    pad3 = R["met3_enclose_via3_end"]
    pad4 = R["met4_enclose_via3"]
    vertical = side in ("left", "right")
    span = length if vertical else w
    along = cut_positions(inset, span - inset, cut, space)
    edge = 0 if side in ("left", "bottom") else (w if vertical else length)
    sign = -1 if side in ("left", "bottom") else 1
    inner = edge - sign * (inset + cut // 2)
    outer = edge + sign * (outside + cut // 2)
    low, high = sorted((inner - sign * (cut // 2 + pad4), outer + sign * (cut // 2 + pad4)))
    reach = sorted((edge, outer + sign * (cut // 2 + pad3)))
    if vertical:
        shapes += [rect("met4", low, 0, high, length), rect("met3", reach[0], -grow, reach[1], length + grow)]
    else:
        shapes += [rect("met4", 0, low, w, high), rect("met3", -grow, reach[0], w + grow, reach[1])]
    for middle in (inner, outer):
        for position in along:
            if vertical:
                shapes.append(rect("via3", middle - cut // 2, position, middle + cut // 2, position + cut))
            else:
                shapes.append(rect("via3", position, middle - cut // 2, position + cut, middle + cut // 2))
    return shapes, [[-grow, -grow], [w + grow, length + grow]]


SD_STRIP = _template("sd_strip", _sd_strip)
FINGER = _template("finger", _finger)
TAP = _template("tap", _tap)
VIA1 = _template("via1", _via1)
MCON = _template("mcon", _mcon)
MIM_UNIT = _template("mim_unit", _mim_unit)
RES_BAR = _template("res_bar", _res_bar)
