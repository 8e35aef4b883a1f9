"""Closed tap rings of tap, li and met1 around a box, and the deep n-well ring."""

from barnacle.layout import templates
from barnacle.tech import GRIDS, RULES, snap_up

R = RULES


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


def grown(box, distance):
    x0, y0, x1, y1 = box
    return (x0 - distance, y0 - distance, x1 + distance, y1 + distance)


def smallest_inside(width=None):
    """Least side of a tap ring's inside, in nm, for a ring drawn alone or inside a deep n-well ring."""
    width = width or GRIDS["tap_height"]
    contact = 2 * R["tap_enclose_licon_end"] + max(R["licon_size"], R["mcon_size"])
    # the implant grows into the inside from both edges; what is left open must keep nsd.2
    implant_hole = 2 * R["implant_enclose_diff"] + R["implant_space"]
    nwell_hole = R["nwell_space"] - 2 * (width + R["ptap_space_nwell"])
    deep = R["dnwell_width"] - 2 * (width + R["ptap_space_nwell"] + R["dnwell_enclose_nwell_hole"])
    return max(contact, implant_hole, R["tap_space"], nwell_hole, deep)


def clearance(inner, content):
    """Space from content = (x0, y0, x1, y1) to each side of a ring's inside, in nm."""
    x0, y0, x1, y1 = inner
    left, bottom, right, top = content
    return {"left": left - x0, "bottom": bottom - y0, "right": x1 - right, "top": y1 - top}


def dnwell_ring(design, inner, width=None):
    """Append an isolated p-well around the box inner, with its p-tap ring and its n-tap ring.

    Outward from inner: the p-tap ring, difftap.11 to the n-well's hole, nwell.6
    to the deep n-well's edge, nwell.5 to the n-well's outside. The n-tap ring
    sits on the deep n-well's edge. Returns the outer boxes of the p-tap ring,
    the n-tap ring, the deep n-well and the n-well.
    """
    width = width or GRIDS["tap_height"]
    ptap = tap_ring(design, inner, "psdm", width)
    hole = grown(ptap, R["ptap_space_nwell"])
    deep = grown(hole, R["dnwell_enclose_nwell_hole"])
    well = grown(deep, R["nwell_enclose_dnwell"])

    # n-tap ring centred on the deep n-well's edge
    half = snap_up(width / 2)
    ntap_inside = grown(deep, -half)
    ntap = grown(ntap_inside, width)
    enclose = R["nwell_enclose_ntap"]
    if hole[0] - ntap_inside[0] < enclose or ntap[0] - well[0] < enclose:
        raise ValueError(f"a {width} nm n-tap ring does not fit the n-well band with difftap.10 on both sides")
    tap_ring(design, ntap_inside, "nsdm", width)

    # n-well band over the deep n-well's edge, drawn as four bars
    design.append(templates.rect("nwell", well[0], hole[3], well[2], well[3]))
    design.append(templates.rect("nwell", well[0], well[1], well[2], hole[1]))
    design.append(templates.rect("nwell", well[0], hole[1], hole[0], hole[3]))
    design.append(templates.rect("nwell", hole[2], hole[1], well[2], hole[3]))
    design.append(templates.rect("dnwell", *deep))
    return {"ptap": ptap, "ntap": ntap, "dnwell": deep, "nwell": well}
