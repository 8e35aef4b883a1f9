"""The Fig. 2 biquad: the conveyor without ZAP, R1 and R2, C1 and C2, and the integrator leads."""

from dataclasses import dataclass, replace

from barnacle.blocks import fdccii
from barnacle.primitives import mim, resistor
from barnacle.primitives.base import ParameterError

PORTS = ["IN", "LP", "BP", "HP", "VCM", "IBIAS", "VDD", "VSS"]
CONVEYOR = "fdccii_nozap"
IDEAL = "fdccii_ideal"
TAPS = ("ZANC", "ZBNC")


@dataclass(frozen=True)
class Filter:
    """Cell names of the passives; the conveyor is the chosen one without ZAP."""
    resistors: str = resistor.name(2.85, 6.92, 2, resistors=2)
    capacitors: str = mim.name([8, 8], 24.85, 24.85, ring=True)
    # 1 MOhm from LP to VCM, so node b keeps DC feedback with LP open
    lp_hold: str = resistor.name(0.35, 13.5, 10)
    # In series with C2 and C1, leads for the X ports' and folds' lag at f0. The leads lift the loop gain at
    # f0, so node a carries more capacitance to bring f0 back. All three come from make compensation, which
    # centres f0 and Q over the six corners at -40, 27 and 85 C and the Monte Carlo means.
    node_a_lead: str = resistor.name(2.85, 1.6, 1)
    node_b_lead: str = resistor.name(2.85, 0.985, 1)
    node_a_cap: str = mim.name(2, 17.015, 17.015)
    conveyor: str = CONVEYOR
    hp_taps: tuple = TAPS
    # a study candidate's conveyor in place of the chosen one (fdccii.Conveyor)
    design: object = None

    def ideal(self):
        """The ideal matrix in place of the conveyor, without the elements that offset the conveyor's lags."""
        return replace(self, conveyor=IDEAL, node_a_lead=None, node_b_lead=None, node_a_cap=None)


def conveyor_design(f=None):
    from barnacle.blocks import conveyor

    if f is not None and f.design is not None:
        return f.design.with_outputs([name for name in fdccii.OUTPUTS if name != "ZAP"])
    design = conveyor(CONVEYOR)
    if design is None:
        raise ParameterError("conveyor", f"{CONVEYOR} is not a block of the chosen conveyor")
    return design


def conveyor_nets(f):
    """Conveyor port to filter net, as the Fig. 2 connection has it."""
    nets = {"Y1": "b", "Y2": "a", "Y3": "a", "Y4": "b", "XA": "IN", "XB": "xb",
            "ZAN": "a", "ZBP": "b", "ZBN": "a", "ZBPC": "BP", "ZANC": "hp_anc", "ZBNC": "hp_bnc",
            "IBIAS": "IBIAS", "VDD": "VDD", "VSS": "VSS"}
    taps = tuple(f.hp_taps) if isinstance(f.hp_taps, (list, tuple)) else None
    if not taps or any(name not in TAPS for name in taps) or len(set(taps)) != len(taps):
        raise ParameterError("hp_taps", f"{f.hp_taps!r} is not a non-empty set of {list(TAPS)}")
    for name in taps:
        nets[name] = "HP"
    return nets


def instances(f):
    """(label, line) of every instance, in the order they are written."""
    nets = conveyor_nets(f)
    lines = []
    if f.conveyor == IDEAL:
        order = fdccii.INPUTS + fdccii.OUTPUTS + ["IBIAS", "VDD", "VSS"]
        nets["ZAP"] = "VCM"
        lines.append(("conveyor, ideal matrix", f"Nconveyor {' '.join(nets[p] for p in order)} fdccii_ideal_matrix"))
    elif f.conveyor == CONVEYOR:
        order = fdccii.ports(conveyor_design(f))
        lines.append(("conveyor", f"Xconveyor {' '.join(nets[p] for p in order)} {f.conveyor}"))
    else:
        raise ParameterError("conveyor", f"{f.conveyor!r} is neither {CONVEYOR} nor {IDEAL}")

    # a tap left off HP still needs a VCM-held load
    for name in TAPS:
        if name not in f.hp_taps:
            lines.append(("tap held off HP", f"V{name.lower()} {nets[name]} VCM 0"))

    c1_top = "c1_top" if f.node_b_lead else "b"
    c2_top = "c2_top" if f.node_a_lead else "a"
    lines.append(("R1 and R2", f"Xresistors IN LP xb VCM VSS {f.resistors}"))
    lines.append(("C1 and C2", f"Xcapacitors {c1_top} VSS {c2_top} VSS VSS {f.capacitors}"))
    if f.node_a_lead:
        lines.append(("integrator leads", f"Xnode_a_lead a c2_top VSS {f.node_a_lead}"))
    if f.node_b_lead:
        lines.append(("integrator leads", f"Xnode_b_lead b c1_top VSS {f.node_b_lead}"))
    if f.node_a_cap:
        lines.append(("f0 centring", f"Xnode_a_cap a VSS {f.node_a_cap}"))
    lines.append(("LP hold", f"Xlp_hold LP VCM VSS {f.lp_hold}"))
    return lines


def cells(f):
    names = [f.resistors, f.capacitors, f.node_a_lead, f.node_b_lead, f.node_a_cap, f.lp_hold]
    return sorted({name for name in names if name})


def subckt(f):
    lines = [f".subckt biquad {' '.join(PORTS)}"]
    label = None
    for role, line in instances(f):
        if role != label:
            lines.append(f"* {role}")
            label = role
        lines.append(line)
    if f.conveyor == IDEAL:
        lines.append(f".model fdccii_ideal_matrix {IDEAL}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def schematic(f):
    """The filter after every primitive and the conveyor that it instantiates."""
    from barnacle.primitives import from_name

    names = set(cells(f))
    if f.conveyor != IDEAL:
        names |= set(fdccii.cells(conveyor_design(f)))
    texts = [from_name(name).spice() for name in sorted(names)]
    if f.conveyor != IDEAL:
        texts.append(fdccii.subckt(conveyor_design(f)))
    header = "* biquad: generated by barnacle.blocks.biquad\n"
    return header + "".join(texts) + subckt(f)
