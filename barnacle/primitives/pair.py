"""Interdigitated differential pair in common centroid, with dummies."""

import re

from barnacle.layout import matching
from barnacle.layout.row import build_row
from barnacle.primitives import lvt
from barnacle.primitives.base import NUMBER, Cell, ParameterError, count, number_text, number_value

PATTERN = re.compile(rf"pair_([a-z]+)_w{NUMBER}_l{NUMBER}_f(\d+)(?:_d(\d+))?")


def pair(kind, w, l, fingers, dummies=1):
    """INP drives drain DP, INN drives DN, sources on TAIL."""
    device, w_nm, l_nm = lvt.size(kind, w, l)
    count("fingers", fingers)
    count("dummies", dummies)
    if fingers % 4:
        raise ParameterError("fingers", f"{fingers} is not a multiple of 4; each side needs an even number of "
                                        "two-finger slots to share the centroid")
    order = matching.common_centroid([fingers // 2, fingers // 2])
    rail = lvt.RAIL_OF_TYPE[kind]
    row_fingers, strips = lvt.slot_fingers(kind, 2, order, dummies, ["A", "B"], ["INP", "INN"], ["DP", "DN"], "TAIL")
    cellname = name(kind, w, l, fingers, dummies)
    tracks = ["INP", "DP", "TAIL", "DN", "INN"]
    design, devices = build_row(cellname, kind, w_nm, l_nm, row_fingers, strips, rail, tracks, device["model"])
    return Cell(cellname, "pair", design, devices, ["INP", "INN", "DP", "DN", "TAIL", rail],
                lvt.centroids(devices, ["DP", "DN"]), common_centroid=True, rings=1)


def name(kind, w, l, fingers, dummies=1):
    text = f"pair_{kind}_w{number_text(w)}_l{number_text(l)}_f{fingers}"
    return text + (f"_d{dummies}" if dummies != 1 else "")


def parse(match):
    kind, w, l, fingers, dummies = match.groups()
    return {"kind": kind, "w": number_value(w), "l": number_value(l), "fingers": int(fingers),
            "dummies": int(dummies) if dummies else 1}


build = pair
