"""lvt devices on one gate and one source, a drain each, in common centroid with dummies at both ends."""

import re

from barnacle.layout.row import build_row
from barnacle.primitives import lvt
from barnacle.primitives.base import NUMBER, Cell

PATTERN = re.compile(rf"bank_([a-z]+)_(\d+(?:x\d+)*)_w{NUMBER}_l{NUMBER}_f(\d+)(?:_d(\d+))?")


def bank(kind, w, l, ratios, fingers, dummies=1):
    """Device k has gate G, source S and drain Dk, with ratios[k - 1] units of fingers each."""
    device, w_nm, l_nm, order = lvt.ratio_row(kind, w, l, ratios, fingers, dummies, 1)

    rail = lvt.RAIL_OF_TYPE[kind]
    drains = [f"D{index}" for index in range(1, len(ratios) + 1)]
    row_fingers, strips = lvt.slot_fingers(kind, 2, order, dummies, ["A"] * len(ratios), ["G"] * len(ratios),
                                           drains, "S")
    cellname = name(kind, w, l, ratios, fingers, dummies)
    design, devices = build_row(cellname, kind, w_nm, l_nm, row_fingers, strips, rail, ["G", "S"] + drains,
                                device["model"])
    return Cell(cellname, "bank", design, devices, ["G", "S"] + drains + [rail], lvt.centroids(devices, drains),
                common_centroid=len(ratios) > 1, rings=1)


def name(kind, w, l, ratios, fingers, dummies=1):
    return lvt.ratio_name("bank", kind, w, l, ratios, fingers, dummies)


parse = lvt.ratio_parse

build = bank
