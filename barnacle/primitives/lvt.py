"""Rows of lvt fingers in common-centroid slot order, shared by the mirror, the bank and the pair."""

from barnacle.layout import matching
from barnacle.primitives.base import ParameterError, area_centroids, count, mos_size, number_text, number_value

DEVICE_OF_TYPE = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
RAIL_OF_TYPE = {"n": "VSS", "p": "VDD"}


def size(kind, w, l):
    if kind not in DEVICE_OF_TYPE:
        raise ParameterError("type", f"unknown device type {kind!r}; expected 'n' or 'p'")
    return mos_size(DEVICE_OF_TYPE[kind], w, l)


def slot_fingers(kind, fingers_per_slot, order, dummies, gate_row, gate_net, drain_net, source_net):
    """Fingers and strips of a row: dummies, the slots in order, dummies."""
    from barnacle.layout.row import Finger

    rail = RAIL_OF_TYPE[kind]
    fingers = [Finger(gate=rail, row="D") for _ in range(dummies)]
    strips = [source_net] * (dummies + 1)
    for slot in order:
        for position in range(fingers_per_slot):
            fingers.append(Finger(gate=gate_net[slot], row=gate_row[slot], device=str(slot)))
            strips.append(drain_net[slot] if position % 2 == 0 else source_net)
    fingers += [Finger(gate=rail, row="D") for _ in range(dummies)]
    strips += [source_net] * dummies
    return fingers, strips


def centroids(devices, names):
    """Gate-area centroid of each matched device, in um, named by names[slot]."""
    return area_centroids(devices, lambda group: names[int(group)])


def ratio_name(prefix, kind, w, l, ratios, fingers, dummies=1):
    text = f"{prefix}_{kind}_{'x'.join(str(r) for r in ratios)}_w{number_text(w)}_l{number_text(l)}_f{fingers}"
    return text + (f"_d{dummies}" if dummies != 1 else "")


def ratio_parse(match):
    kind, ratios, w, l, fingers, dummies = match.groups()
    return {"kind": kind, "w": number_value(w), "l": number_value(l), "ratios": [int(r) for r in ratios.split("x")],
            "fingers": int(fingers), "dummies": int(dummies) if dummies else 1}


def ratio_row(kind, w, l, ratios, fingers, dummies, least):
    """Checks a row of ratioed units; returns the device, W and L in nm, and the centroid slot order."""
    device, w_nm, l_nm = size(kind, w, l)
    count("fingers", fingers)
    count("dummies", dummies)
    if fingers % 2:
        raise ParameterError("fingers", f"{fingers} is odd; a unit is built of two-finger slots")
    if not isinstance(ratios, (list, tuple)) or len(ratios) < least:
        raise ParameterError("ratios", f"{ratios!r} is not a list of at least {'one' if least == 1 else 'two'} "
                                       f"ratio{'' if least == 1 else 's'}")
    for ratio in ratios:
        count("ratios", ratio)
    try:
        order = matching.common_centroid([ratio * fingers // 2 for ratio in ratios])
    except matching.PlacementError as error:
        raise ParameterError("ratios", f"{list(ratios)} with {fingers} fingers can't be placed in common centroid: "
                                       f"{error}") from None
    return device, w_nm, l_nm, order
