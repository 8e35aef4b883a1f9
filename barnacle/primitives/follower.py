"""Native nfet_03v3_nvt source follower with its lvt current-source load."""

import re

from barnacle.layout.row import Finger, Row, build_rows
from barnacle.primitives import lvt
from barnacle.primitives.base import NUMBER, Cell, ParameterError, count, mos_size, nm, number_text, number_value
from barnacle.tech import DEVICES, GRID

PATTERN = re.compile(rf"follower_w{NUMBER}_l{NUMBER}_f(\d+)_lw{NUMBER}_ll{NUMBER}(?:_lf(\d+))?")
PORTS = ["IN", "OUT", "BIAS", "VDD", "VSS"]
# IN runs beside OUT alone, which follows it, and BIAS beside the VSS rail
TRACKS = ["IN", "OUT", "VDD", "BIAS"]
NATIVE = "nfet_03v3_nvt"
LOAD = "nfet_01v8_lvt"


def native_size(w, l, fingers):
    """Finger width and L of the native device in nm, held to the kit's minimum and to one model bin."""
    device = DEVICES[NATIVE]
    bin_limits = device["bin"]
    total = nm("w", w)
    if total % fingers or (total // fingers) % GRID:
        raise ParameterError("w", f"{w} um does not split into {fingers} fingers on the {GRID} nm grid")
    finger = total // fingers
    if finger < device["w_min"]:
        raise ParameterError("w", f"{w} um in {fingers} fingers is {finger / 1000:g} um a finger, below the kit's "
                                  f"{device['w_min'] / 1000:g} um for {device['model']}")
    if not bin_limits["w_min"] <= finger <= bin_limits["w_max"]:
        raise ParameterError("w", f"{w} um in {fingers} fingers is {finger / 1000:g} um a finger, outside the "
                                  f"{bin_limits['w_min'] / 1000:g} to {bin_limits['w_max'] / 1000:g} um of the "
                                  "model bin that native fingers keep to")
    length = nm("l", l, step=10)
    if length < device["l_min"]:
        raise ParameterError("l", f"{l} um is below the kit's {device['l_min'] / 1000:g} um for {device['model']}")
    if length > bin_limits["l_max"]:
        raise ParameterError("l", f"{l} um is past the {bin_limits['l_max'] / 1000:g} um that keeps the native "
                                  "device inside one model bin")
    return device, finger, length


def load_size(load_w, load_l, load_fingers=1):
    """The load's entry, finger width and L in nm; its fingers split load_w on the grid."""
    try:
        count("load_fingers", load_fingers)
        total = nm("w", load_w)
        if total % load_fingers or (total // load_fingers) % GRID:
            raise ParameterError("w", f"{load_w} um does not split into {load_fingers} fingers on the {GRID} nm grid")
        return mos_size(LOAD, total / load_fingers / 1000, load_l)
    except ParameterError as error:
        message = str(error).split(": ", 1)[1] if ": " in str(error) else str(error)
        parameter = error.parameter if error.parameter.startswith("load_") else f"load_{error.parameter}"
        raise ParameterError(parameter, message) from None


def follower(w, l, fingers, load_w, load_l, load_fingers=1):
    """IN drives the native gate, OUT is its source and the load's drain, BIAS the load's gate."""
    count("fingers", fingers)
    native, finger_w, native_l = native_size(w, l, fingers)
    load, load_w_nm, load_l_nm = load_size(load_w, load_l, load_fingers)

    # drains on the outer strips keep OUT's junction area to the inner, shared strips
    native_strips = ["VDD" if index % 2 == 0 else "OUT" for index in range(fingers + 1)]
    load_strips = ["VSS" if index % 2 == 0 else "OUT" for index in range(load_fingers + 1)]
    rows = [
        Row(load["model"], "n", load_w_nm, load_l_nm, [Finger("BIAS", "A", "0") for _ in range(load_fingers)],
            load_strips),
        Row(native["model"], "n", finger_w, native_l, [Finger("IN", "A", "1") for _ in range(fingers)],
            native_strips, native=True),
    ]
    cellname = name(w, l, fingers, load_w, load_l, load_fingers)
    design, devices = build_rows(cellname, rows, "VSS", TRACKS)
    for device in devices:
        if device.source == "VDD":
            device.drain, device.source = device.source, device.drain
    return Cell(cellname, "follower", design, devices, PORTS, lvt.centroids(devices, ["load", "native"]), rings=1)


def name(w, l, fingers, load_w, load_l, load_fingers=1):
    """load_w is the load's total width; a load of one finger keeps the name without _lf."""
    return (f"follower_w{number_text(w)}_l{number_text(l)}_f{fingers}"
            f"_lw{number_text(load_w)}_ll{number_text(load_l)}" + (f"_lf{load_fingers}" if load_fingers != 1 else ""))


def parse(match):
    w, l, fingers, load_w, load_l, load_fingers = match.groups()
    if load_fingers is not None and int(load_fingers) == 1:
        # one name a cell
        raise ParameterError("load_fingers", "a load of one finger is named without _lf1")
    return {"w": number_value(w), "l": number_value(l), "fingers": int(fingers),
            "load_w": number_value(load_w), "load_l": number_value(load_l),
            "load_fingers": int(load_fingers) if load_fingers else 1}


build = follower
