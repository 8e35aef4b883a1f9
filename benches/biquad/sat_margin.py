"""Least Vds - Vdsat over the conveyor's conducting transistors, from the two tables that sat.sp prints."""

import os
import re
import sys
from pathlib import Path

CONVEYOR = "fdccii_nozap"
LEFT_OUT = {"bias-off pull-up", "dummy pair gate"}
# the bias mirror's leg into bias_off is a switch held in triode against its pull-up
LEFT_OUT_NETS = {"bias_off"}
LEAST_CURRENT = 1e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE = re.compile(r"(m\.\S+):")
MODEL = re.compile(r"\s+model\s+[:=]\s+\S+")
PARAMETER = re.compile(rf"\s+(\w+)\s+({NUMBER})")


class Failure(Exception):
    pass


def read(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise Failure(f"{path} is missing")
    return path.read_text()


def instances(netlist):
    """{instance: (nodes and subcircuit, role)} of the conveyor, the role being the comment line above its group."""
    lines = re.sub(r"\n\+", " ", netlist).split("\n")
    found, inside, role = {}, False, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside, role = len(words) > 1 and words[1].lower() == CONVEYOR, None
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("*"):
            role = line.lstrip("* \t").strip() or None
        elif inside and keyword.startswith("x"):
            found[keyword] = (tuple(word.lower() for word in words[1:] if "=" not in word), role)
    if not found:
        raise Failure(f"no subcircuit {CONVEYOR} with instances in the netlist")
    return found


def roles(netlist, labelled=None):
    """{conveyor instance: role}. signoff drops comments from cells.spice, so the roles can come from the
    generated netlist instead, which must then hold exactly the conveyor that was simulated."""
    placed = instances(netlist)
    if labelled is None:
        return {name: role for name, (_, role) in placed.items()}
    named = instances(labelled)
    if {name: wiring for name, (wiring, _) in named.items()} != {name: wiring for name, (wiring, _) in placed.items()}:
        raise Failure(f"the {CONVEYOR} of the labelled netlist differs from the one in cells.spice")
    return {name: role for name, (_, role) in named.items()}


def channel_nets(netlist, wiring, device):
    """The conveyor nets on a primitive transistor's drain and source; fingers are drawn both ways round."""
    *nets, cell = wiring
    ports, inside = None, False
    for line in re.sub(r"\n\+", " ", netlist).split("\n"):
        words = [word.lower() for word in line.split() if "=" not in word]
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0] == device:
            if len(ports) != len(nets):
                raise Failure(f"{cell} has {len(ports)} ports, placed with {len(nets)} nets")
            outside = dict(zip(ports, nets))
            return {outside.get(words[1], words[1]), outside.get(words[3], words[3])}
    raise Failure(f"no transistor {device} in subcircuit {cell}")


def conveyor_names(netlist):
    """The instance names under which any subcircuit places the conveyor."""
    names = set()
    for line in re.sub(r"\n\+", " ", netlist).split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() == CONVEYOR:
            names.add(words[0].lower())
    return names


QUIESCENT, TROUGH = "", " at the trough"


def table(log, point=QUIESCENT):
    """[(device, {parameter: value})] between the deck's markers for one operating point."""
    lines = log.split("\n")
    try:
        start = lines.index(f"begin operating points{point}")
        end = lines.index(f"end operating points{point}", start)
    except ValueError:
        raise Failure(f"run.log holds no complete operating-point table{point}") from None

    devices = []
    for number, line in enumerate(lines[start + 1:end], start + 2):
        if not line.strip() or MODEL.fullmatch(line):
            continue
        if match := DEVICE.fullmatch(line):
            devices.append((match[1], {}))
        elif (match := PARAMETER.fullmatch(line)) and devices:
            devices[-1][1][match[1].lower()] = float(match[2])
        else:
            raise Failure(f"run.log line {number} is not part of a show table: {line.strip()[:100]!r}")
    if not devices:
        raise Failure("the operating-point table in run.log is empty")
    return devices


def margins(log, netlist, labelled=None, point=QUIESCENT):
    """[(margin, device, instance path, role, vds, vdsat)] over the counted devices."""
    placed, names = roles(netlist, labelled), conveyor_names(netlist)
    wirings = {name: wiring for name, (wiring, _) in instances(netlist).items()}
    counted = []
    for device, values in table(log, point):
        path = device[2:].lower().split(".")
        inside = [index for index, name in enumerate(path[:-1]) if name in names]
        if not inside:
            continue
        instance = path[inside[0] + 1]
        if instance not in placed:
            raise Failure(f"{device}: {CONVEYOR} has no instance {instance}")
        role = placed[instance]
        if role is None:
            raise Failure(f"{device}: instance {instance} of {CONVEYOR} has no role comment "
                          "(name the generated netlist, which keeps its comments)")

        missing = [name for name in ("id", "vds", "vdsat") if name not in values]
        if missing:
            raise Failure(f"{device} lacks {', '.join(missing)} in the table")
        if abs(values["id"]) <= LEAST_CURRENT or role in LEFT_OUT:
            continue
        if len(path) > inside[0] + 2 and channel_nets(netlist, wirings[instance], path[inside[0] + 2]) & LEFT_OUT_NETS:
            continue

        # PMOS values and devices wired in reverse come with either sign, so magnitudes are compared.
        margin = abs(values["vds"]) - abs(values["vdsat"])
        counted.append((margin, device, ".".join(path[:-1]), role, values["vds"], values["vdsat"]))
    if not counted:
        raise Failure(f"no conveyor transistor conducts more than 1 nA outside the excluded roles{point}")
    return counted


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        log, netlist = read(folder, "run.log"), read(folder, "cells.spice")
        labelled = read(".", sys.argv[1]) if len(sys.argv) > 1 else None
        quiescent = margins(log, netlist, labelled)
        trough = margins(log, netlist, labelled, TROUGH)
    except Failure as error:
        print(f"sat_margin.py: {error}", file=sys.stderr)
        return 1

    least = {"quiescent": min(quiescent), "trough": min(trough)}
    print(f"sat_margin_mv = {min(least.values())[0] * 1e3:.3f}")
    print(f"sat_devices = {len(quiescent)}")
    for point, (margin, device, path, role, vds, vdsat) in least.items():
        print(f"sat_margin_{point}_mv = {margin * 1e3:.3f}")
        print(f"least margin at {point}: {device}, instance {path} ({role}), vds {vds:.4f} V, vdsat {vdsat:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
