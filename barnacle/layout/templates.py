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


SD_STRIP = _template("sd_strip", _sd_strip)
FINGER = _template("finger", _finger)
TAP = _template("tap", _tap)
VIA1 = _template("via1", _via1)
MCON = _template("mcon", _mcon)
