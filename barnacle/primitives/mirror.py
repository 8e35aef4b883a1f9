"""lvt current mirror in common centroid, with dummies at both ends."""

import re

from barnacle.layout.row import build_row
from barnacle.primitives import lvt
from barnacle.primitives.base import NUMBER, Cell

PATTERN = re.compile(rf"mirror_([a-z]+)_(\d+(?:x\d+)+)_w{NUMBER}_l{NUMBER}_f(\d+)(?:_d(\d+))?")


def mirror(kind, w, l, ratios, fingers, dummies=1):
    """IN is the diode, OUTk copies ratios[k] / ratios[0] of it."""
    device, w_nm, l_nm, order = lvt.ratio_row(kind, w, l, ratios, fingers, dummies, 2)

    rail = lvt.RAIL_OF_TYPE[kind]
    names = ["IN"] + [f"OUT{index}" for index in range(1, len(ratios))]
    row_fingers, strips = lvt.slot_fingers(kind, 2, order, dummies, ["A"] * len(ratios), ["IN"] * len(ratios),
                                           names, rail)
    cellname = name(kind, w, l, ratios, fingers, dummies)
    design, devices = build_row(cellname, kind, w_nm, l_nm, row_fingers, strips, rail, names, device["model"])
    return Cell(cellname, "mirror", design, devices, names + [rail], lvt.centroids(devices, names),
                common_centroid=True, rings=1)


def name(kind, w, l, ratios, fingers, dummies=1):
    return lvt.ratio_name("mirror", kind, w, l, ratios, fingers, dummies)


parse = lvt.ratio_parse

build = mirror
