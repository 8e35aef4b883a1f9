"""Hand estimate of the biquad's input-referred current noise at f0, from noise_op.sp's operating point."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from barnacle.primitives import ParameterError, mim, parse_name  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
F0 = 1.5915e6
R1 = 10e3

# Channel noise over 4kT gm. The kit's BSIM4 cards use the holistic noise model (tnoimod = 1), which gives
# far more than the long-channel 2/3 at these densities. We took each from a lone finger at its quiescent
# terminal voltages at tt 27 C and 1.6 MHz: pairs 1.55, fold loads 1.79, follower sinks 1.69, fold
# sources 0.86, native followers 1.10. With 2/3 throughout the estimate falls a third short.
GAMMA_NFET = 1.65
GAMMA_PFET = 0.86
GAMMA_NATIVE = 1.10

# the followers in front of each port's pairs, the X port's own last
PORTS = {"a": ("y1", "y2", "y3", "xa"), "b": ("y1", "y2", "y4", "xb")}
PINS = ("y1", "y2", "y3", "y4", "xa", "xb")
NEEDED = ([f"{group}_{port}_gm" for port in PORTS for group in ("pair", "feedback", "fold", "load")]
          + [f"cascode_{port}_{value}" for port in PORTS for value in ("gm", "gmbs", "gds")]
          + [f"fold_node_{port}_gds" for port in PORTS]
          + [f"follower_{pin}_{value}" for pin in PINS for value in ("gm", "gmbs", "gds")]
          + [f"sink_{pin}_{value}" for pin in PINS for value in ("gm", "gds")])
USAGE = "usage: python benches/biquad/noise_estimate.py RUN_LOG NETLIST"

FIGURE = re.compile(r"^(\w+) =\s*(.*)$")


class EstimateError(Exception):
    pass


def read_operating_point(text):
    """{figure: value} of every figure that the estimate needs, from an ngspice log of noise_op.sp."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        # a device that is not in the netlist leaves its group's sum short, with only this line to tell
        if line.lstrip().startswith("Error"):
            raise EstimateError(f"line {number}: ngspice says {line.strip()!r}")
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in NEEDED:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise EstimateError(f"line {number}: {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise EstimateError(f"line {number}: {name} is {value}")
        if name in found and found[name] != value:
            raise EstimateError(f"line {number}: {name} is printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise EstimateError(f"the log has no {', '.join(missing)}")
    return found


def node_a_capacitance(netlist):
    """C2 and the f0-centring MiM on node a, in farad, from the biquad subcircuit as simulated."""
    body = re.search(r"^\.subckt biquad .*?^\.ends", netlist, flags=re.M | re.S | re.I)
    if not body:
        raise EstimateError("the netlist has no biquad subcircuit")
    cells = {line.split()[0].lower(): line.split()[-1] for line in body.group(0).splitlines()[1:-1]
             if line.strip() and not line.startswith("*")}
    if "xcapacitors" not in cells:
        raise EstimateError("the biquad has no C1 and C2 (Xcapacitors)")
    farad = 0.0
    try:
        # C1 is the pair's first capacitor and C2 its second
        _, pair = parse_name(cells["xcapacitors"])
        farad += mim.capacitance_ff(pair["w"], pair["l"], pair["units"][1]) * 1e-15
        if "xnode_a_cap" in cells:
            _, centring = parse_name(cells["xnode_a_cap"])
            farad += mim.capacitance_ff(centring["w"], centring["l"], sum(centring["units"])) * 1e-15
    except (ParameterError, KeyError, IndexError) as error:
        raise EstimateError(f"node a's capacitors can't be read: {error}") from None
    return farad


def thermal(gamma, gm):
    return 4 * BOLTZMANN * KELVIN * gamma * gm


def follower_gain(op, pin):
    gm = op[f"follower_{pin}_gm"]
    return gm / (gm + op[f"follower_{pin}_gmbs"] + op[f"follower_{pin}_gds"] + op[f"sink_{pin}_gds"])


def follower_noise(op, pin):
    """Native and sink channel noise as a voltage at the follower's gate, V^2/Hz."""
    gm = op[f"follower_{pin}_gm"]
    return (thermal(GAMMA_NATIVE, gm) + thermal(GAMMA_NFET, op[f"sink_{pin}_gm"])) / gm ** 2


def cascode_share(op, port):
    """The part of a fold-node current that its cascode passes on to the loop node."""
    cascode = op[f"cascode_{port}_gm"] + op[f"cascode_{port}_gmbs"] + op[f"cascode_{port}_gds"]
    return cascode / (cascode + op[f"fold_node_{port}_gds"])


def estimate(op, node_a_farad):
    """{source: A^2/Hz at IN} at f0.

    Each X loop's noise is an error voltage at its X port. Port A's sits at IN across R1, so it is an input
    current of v/R1. Port B's sits at XB, and V_XB = V_a puts it onto node a through node a's capacitance,
    an input current of j w0 C v. The two reach IN in quadrature, so the Y1 and Y2 followers, which feed
    both ports, add in power like the rest. IN's 0.5 pF would add 0.1 % to port A's part and is left out.
    """
    for name, value in op.items():
        if name.endswith("_gm") and value <= 0:
            raise EstimateError(f"{name} is {value}, so the device is off")
    if node_a_farad <= 0:
        raise EstimateError(f"node a's capacitance is {node_a_farad} F")
    to_input = {"a": 1 / R1, "b": 2 * math.pi * F0 * node_a_farad}

    parts = {}
    for port, pins in PORTS.items():
        scale = to_input[port] ** 2

        # Stage currents at the fold nodes, referred to the X side's gate and back through the X follower.
        # The load's noise enters below the cascodes, so it is referred through their share as well.
        referred = scale / (op[f"feedback_{port}_gm"] * follower_gain(op, pins[-1])) ** 2
        label = f"port {port.upper()}"
        parts[f"{label} pairs"] = thermal(GAMMA_NFET, op[f"pair_{port}_gm"]) * referred
        parts[f"{label} fold sources"] = thermal(GAMMA_PFET, op[f"fold_{port}_gm"]) * referred
        parts[f"{label} fold load"] = (thermal(GAMMA_NFET, op[f"load_{port}_gm"]) * referred
                                       / cascode_share(op, port) ** 2)

        # a follower's own noise moves the X port one for one
        for pin in pins:
            key = f"follower {pin.upper()}"
            parts[key] = parts.get(key, 0.0) + follower_noise(op, pin) * scale
    return parts


def total(parts):
    """Input-referred current noise in A/rtHz."""
    return math.sqrt(sum(parts.values()))


def report(parts):
    whole = sum(parts.values())
    lines = ["| source | pA/rtHz | share (%) |", "|---|---|---|"]
    for name, power in sorted(parts.items(), key=lambda item: -item[1]):
        lines.append(f"| {name} | {math.sqrt(power) * 1e12:.2f} | {100 * power / whole:.1f} |")
    lines.append(f"inoise_f0_estimate_pa = {total(parts) * 1e12:.4g}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(USAGE)
        return 2
    log, netlist = (Path(name) for name in argv)
    try:
        for path in (log, netlist):
            if not path.is_file():
                raise EstimateError(f"{path} is missing")
        parts = estimate(read_operating_point(log.read_text()), node_a_capacitance(netlist.read_text()))
    except EstimateError as error:
        print(f"ERROR: {error}")
        return 2
    print(report(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
