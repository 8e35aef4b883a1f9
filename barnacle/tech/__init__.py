"""SKY130 technology data for barnacle: layer map, rule numbers and grids."""

import math
from pathlib import Path

import numpy as np
import yaml
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

_DATA = yaml.safe_load((Path(__file__).parent / "sky130.yaml").read_text())

GRID = _DATA["grid_nm"]
LAYERS = {name: {purpose: tuple(pair) for purpose, pair in purposes.items()}
          for name, purposes in _DATA["layers"].items()}
RULES = {name: entry["value"] for name, entry in _DATA["rules"].items()}
RULE_NAMES = {name: entry["rule"] for name, entry in _DATA["rules"].items()}
DEVICES = _DATA["devices"]
GRIDS = dict(_DATA["grids"])

# source/drain strip: a licon column between two licon-to-gate spaces
GRIDS["sd_strip"] = RULES["licon_size"] + 2 * max(RULES["diff_enclose_licon_end"], RULES["licon_space_gate"])
# vertical met1 and horizontal met2 tracks are one via1 pad wide
GRIDS["strip_met1_width"] = RULES["via_size"] + 2 * RULES["met1_enclose_via"]
GRIDS["track_width"] = RULES["via_size"] + 2 * RULES["met2_enclose_via"]
if GRIDS["track_pitch"] < GRIDS["track_width"] + RULES["met2_space"]:
    raise ValueError("track_pitch leaves less than met2.2 between tracks")


def snap_up(value):
    """Round a length up to the layout grid."""
    return int(math.ceil(value / GRID - 1e-9)) * GRID


def snap_down(value):
    return -snap_up(-value)


def snap(value):
    return int(round(value / GRID)) * GRID


def gds_layer(name, purpose="drawing"):
    return LAYERS[name][purpose]


def placement_grid(name, xpitch, ypitch=GRID):
    """Uniform placement grid, xpitch by ypitch nm."""
    vgrid = OneDimGrid(name=name + "_x", scope=[0, xpitch], elements=[0])
    hgrid = OneDimGrid(name=name + "_y", scope=[0, ypitch], elements=[0])
    return PlacementGrid(name=name, vgrid=vgrid, hgrid=hgrid)


def routing_grid(name, xpitch, ys, vlayer, hlayer, vwidth, hwidth, vextension, hextension, via):
    """Routing grid with vertical wires every xpitch and horizontal tracks at ys.

    The tracks are listed once; the grid repeats them every (max(ys) + 1) nm,
    which is never reached inside a cell.
    """
    ys = sorted(int(y) for y in ys)
    offset = ys[0]
    span = ys[-1] - offset + 1
    vgrid = OneDimGrid(name=name + "_x", scope=[0, xpitch], elements=[0])
    hgrid = OneDimGrid(name=name + "_y", scope=[offset, offset + span], elements=[y for y in ys])
    count = len(ys)
    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth] * count),
        vextension=CircularMapping([vextension]), hextension=CircularMapping([hextension] * count),
        vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]] * count, dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]] * count, dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via] * count], dtype=object), dtype=object),
        primary_grid="horizontal",
        vextension0=CircularMapping([vextension]), hextension0=CircularMapping([hextension] * count),
    )
