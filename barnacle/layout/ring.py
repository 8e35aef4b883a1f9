"""Closed tap rings of tap, li and met1 around a box."""

from barnacle.layout import templates
from barnacle.tech import GRIDS, RULES


def tap_ring(design, inner, implant, width=None):
    """Append a tap ring whose inside edge is the box inner = (x0, y0, x1, y1).

    implant is psdm for a p-tap ring and nsdm for an n-tap ring; an n-tap ring
    needs its n-well from the caller. Returns the ring's outer box.
    """
    width = width or GRIDS["tap_height"]
    x0, y0, x1, y1 = inner
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"ring box {inner} is empty")
    top = (x0 - width, y1, x1 + width, y1 + width)
    bottom = (x0 - width, y0 - width, x1 + width, y0)
    # the side columns stop at the top and bottom bars so that their contacts keep clear of the corners
    left = (x0 - width, y0, x0, y1)
    right = (x1, y0, x1 + width, y1)
    for box in (top, bottom, left, right):
        design.append(templates.TAP.generate(params={"box": box, "implant": implant}))
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def nwell_around(outer):
    """n-well that encloses an n-tap ring's outer box by difftap.10."""
    grow = RULES["nwell_enclose_ntap"]
    x0, y0, x1, y1 = outer
    return templates.rect("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
