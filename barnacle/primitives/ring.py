"""Guard rings alone: a p-tap ring, and a deep n-well ring around an isolated p-well."""

import re

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from barnacle.layout import templates
from barnacle.layout.ring import clearance, dnwell_ring, smallest_inside, tap_ring
from barnacle.primitives.base import NUMBER, Cell, ParameterError, nm, number_text, number_value
from barnacle.tech import GRIDS, RULES

PATTERN = re.compile(rf"ring_([a-z]+)_w{NUMBER}_h{NUMBER}")
PORTS = {"ptap": ["VSS"], "dnwell": ["VDD", "VSSI"]}


def ring(kind, w, h, content=None):
    """A ring whose inside is w by h um, with its lower left corner at the origin.

    content is an optional box (x0, y0, x1, y1) in um that the caller will place
    inside; its diffusion, tap, poly, li and met1 must clear the ring by difftap.3.
    """
    if kind not in PORTS:
        raise ParameterError("type", f"unknown ring type {kind!r}; expected one of {', '.join(PORTS)}")
    width = nm("w", w)
    height = nm("h", h)
    least = smallest_inside()
    for parameter, value, length in (("w", w, width), ("h", h, height)):
        if length <= 0:
            raise ParameterError(parameter, f"{value} um leaves the ring with no inside")
        if length < least:
            raise ParameterError(parameter, f"{value} um is below the {least / 1000:g} um that the ring's own "
                                            "contacts and implant opening need")
    if content is not None:
        _check_content(content, width, height)

    cellname = name(kind, w, h)
    design = Design(name=cellname, libname="barnacle")
    inner = (0, 0, width, height)
    if kind == "ptap":
        outer = tap_ring(design, inner, "psdm")
        rails = {"VSS": outer}
    else:
        boxes = dnwell_ring(design, inner)
        outer = boxes["nwell"]
        rails = {"VDD": boxes["ntap"], "VSSI": boxes["ptap"]}

    # each port on the top bar of its ring
    bar = GRIDS["tap_height"]
    for net, (x0, _, x1, y1) in rails.items():
        design.append(Pin(xy=[[x0, y1 - bar], [x1, y1]], layer=["met1", "pin"], netname=net, name=net))
    design.append(templates.rect("boundary", *outer))
    return Cell(cellname, "ring", design, [], PORTS[kind], rings=len(rails))


def _check_content(content, width, height):
    if not isinstance(content, (list, tuple)) or len(content) != 4:
        raise ParameterError("content", f"{content!r} is not a box (x0, y0, x1, y1) in um")
    x0, y0, x1, y1 = (nm("content", value) for value in content)
    if x1 <= x0 or y1 <= y0:
        raise ParameterError("content", f"{tuple(content)} is an empty box")
    space = RULES["tap_space"]
    if x1 - x0 + 2 * space > width:
        raise ParameterError("w", f"{width / 1000:g} um can't hold content {(x1 - x0) / 1000:g} um wide "
                                  f"with {space / 1000:g} um (difftap.3) on each side")
    if y1 - y0 + 2 * space > height:
        raise ParameterError("h", f"{height / 1000:g} um can't hold content {(y1 - y0) / 1000:g} um high "
                                  f"with {space / 1000:g} um (difftap.3) on each side")
    for side, gap in clearance((0, 0, width, height), (x0, y0, x1, y1)).items():
        if gap < space:
            raise ParameterError("content", f"{tuple(content)} comes within {gap / 1000:g} um of the ring's "
                                            f"{side} side, under {space / 1000:g} um (difftap.3)")


def name(kind, w, h):
    return f"ring_{kind}_w{number_text(w)}_h{number_text(h)}"


def parse(match):
    kind, w, h = match.groups()
    return {"kind": kind, "w": number_value(w), "h": number_value(h)}


build = ring
