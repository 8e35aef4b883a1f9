"""FDCCII netlist, composed from the primitives' SPICE."""

from dataclasses import dataclass, field, replace

from barnacle.primitives import bank, follower, mim, mirror, pair, resistor
from barnacle.primitives.base import ParameterError

OUTPUTS = ["ZAP", "ZAN", "ZBP", "ZBN", "ZBPC", "ZANC", "ZBNC"]
INPUTS = ["Y1", "Y2", "Y3", "Y4", "XA", "XB"]
# pairs of each port as (INP, INN): V_XA = V_Y1 - V_Y2 + V_Y3, V_XB = -V_Y1 + V_Y2 + V_Y4
PAIRS = {"A": [("Y1", "XA"), ("Y3", "Y2")], "B": [("Y2", "XB"), ("Y4", "Y1")]}


@dataclass(frozen=True)
class Mos:
    """Finger width, L and fingers of a unit, in um."""
    w: float
    l: float
    fingers: int

    @property
    def width(self):
        return self.w * self.fingers


@dataclass(frozen=True)
class Conveyor:
    """Every size and bias of the conveyor; currents in units of IBIAS."""
    ibias_ua: float = 1.0
    unit: Mos = Mos(0.5, 2, 4)
    tail_units: int = 2
    follower_units: int = 1
    buffer_units: int = 2
    iq_units: int = 1
    native: Mos = Mos(10, 0.5, 1)
    pair: Mos = Mos(4, 4, 4)
    load: Mos = Mos(2, 1, 4)
    cascode: Mos = Mos(1, 2, 2)
    cascode_bias: Mos = Mos(0.42, 4, 2)
    nout: Mos = Mos(1, 2, 4)
    pout: Mos = Mos(4, 2, 4)
    iq_replica: Mos = Mos(2.375, 2, 4)
    nq_replica: Mos = Mos(1, 2, 2)
    servo_units: int = 1
    servo_pair: Mos = Mos(0.5, 1, 4)
    servo_load: Mos = Mos(1.25, 2, 4)
    off_pullup: Mos = Mos(0.42, 20, 2)
    off_switch: Mos = Mos(0.42, 0.5, 4)
    fold_n: Mos = Mos(1, 2, 4)
    fold_p: Mos = Mos(4, 2, 4)
    shift_r: tuple = (0.35, 13.585, 10)
    shift_c: tuple = (4, 15.65)
    # X into the load cascode's source (units, plate side), or None
    ahuja_c: tuple = None
    # port B's output devices and folds, where they differ from port A's
    nout_b: Mos = None
    pout_b: Mos = None
    # ZBPC as a third drain of port B's output devices in place of a second fold
    bp_direct: bool = False
    # "mirror": PMOS mirror load on the pairs; "folded": the pairs drain into PMOS sources, folded down
    # through PMOS cascodes into an NMOS mirror, so the tails no longer limit the loop node's swing
    input_stage: str = "mirror"
    # "servo": a pair holds gn at an NMOS replica's gate; "replica": the PMOS gates are biased straight
    # from a PMOS diode at the outputs' density, and the loop sets gn
    iq_source: str = "servo"
    pq_replica: Mos = Mos(4.75, 2, 2)
    fold_source: Mos = Mos(1, 4, 4)
    fold_units: int = 1
    nload: Mos = Mos(0.5, 4, 4)
    outputs: tuple = tuple(OUTPUTS)
    name: str = field(default="", compare=False)

    def with_outputs(self, outputs):
        if outputs is None or isinstance(outputs, str):
            raise ParameterError("outputs", f"{outputs!r} is not a list; give a non-empty set of {OUTPUTS}")
        outputs = tuple(outputs)
        check_outputs(outputs)
        return replace(self, outputs=outputs)


@dataclass
class Instance:
    name: str
    cell: str
    nets: list
    role: str = ""


def follower_cell(native, load_units, unit):
    # the load in the bias unit's own fingers, so that it carries load_units times IBIAS at every corner
    return follower.name(native.w, native.l, native.fingers, unit.width * load_units, unit.l, unit.fingers * load_units)


def bank_cell(kind, mos, ratios):
    return bank.name(kind, mos.w, mos.l, ratios, mos.fingers)


def mirror_cell(kind, mos, ratios):
    return mirror.name(kind, mos.w, mos.l, ratios, mos.fingers)


def check_outputs(outputs, bp_direct=False):
    unknown = [name for name in outputs if name not in OUTPUTS]
    if unknown or not outputs:
        raise ParameterError("outputs", f"{list(outputs)} is not a non-empty set of {OUTPUTS}")
    if len(set(outputs)) != len(outputs):
        raise ParameterError("outputs", f"{list(outputs)} names an output twice")
    needs_fold = {"A": {"ZAN", "ZANC"}, "B": {"ZBN", "ZBNC"} if bp_direct else {"ZBN", "ZBNC", "ZBPC"}}
    return {side: bool(needs_fold[side] & set(outputs)) for side in "AB"}


def instances(c):
    """The conveyor as primitive instances, in the order they are written."""
    folds = check_outputs(c.outputs, c.bp_direct)
    parts = []

    def add(cell, nets, role):
        parts.append(Instance(f"X{len(parts) + 1}", cell, nets, role))

    # bias mirror: tails, cascode bias, quiescent replica and the class-AB servos
    servo = c.iq_source == "servo"
    if c.iq_source not in ("servo", "replica"):
        raise ParameterError("iq_source", f"{c.iq_source!r} is neither servo nor replica")
    taps = [f"tail_{side}{k}" for side in "AB" for k in (1, 2)] + ["cascode_bias", "iq_bias", "bias_off"]
    ratios = [1] + [c.tail_units] * 4 + [1, c.iq_units, 1]
    if servo:
        taps += ["servo_tail_A", "servo_tail_B"]
        ratios += [c.servo_units, c.servo_units]
    if c.input_stage == "folded":
        taps.append("fold_bias")
        ratios.append(1)
    elif c.input_stage != "mirror":
        raise ParameterError("input_stage", f"{c.input_stage!r} is neither mirror nor folded")
    add(mirror_cell("n", c.unit, ratios), ["IBIAS"] + taps + ["VSS"], "bias")
    add(bank_cell("p", c.cascode_bias, [1]), ["cascode_bias", "VDD", "cascode_bias", "VDD"], "cascode bias")
    if c.input_stage == "folded":
        # each source carries both pairs' halves and the fold current
        source = c.tail_units + c.fold_units
        add(bank_cell("p", c.fold_source, [1] + [source] * 4),
            ["fold_bias", "VDD", "fold_bias"] + [f"f{node}_{side}" for side in "AB" for node in "mg"] + ["VDD"],
            "fold sources")
    # the NMOS output's gate at its quiescent current, from a PMOS replica of the same current
    if servo:
        add(mirror_cell("p", c.iq_replica, [1, 1]), ["iq_bias", "gate_q", "VDD"], "quiescent replica")
        add(bank_cell("n", c.nq_replica, [1]), ["gate_q", "VSS", "gate_q", "VSS"], "quiescent gate")
    else:
        add(bank_cell("p", c.pq_replica, [1]), ["iq_bias", "VDD", "iq_bias", "VDD"], "quiescent replica")

    # with IBIAS at zero from power-up, bias_off rises and holds both loop nodes low, so no output conducts
    add(bank_cell("p", c.off_pullup, [1]), ["IBIAS", "VDD", "bias_off", "VDD"], "bias-off pull-up")
    add(bank_cell("n", c.off_switch, [1, 1]), ["bias_off", "VSS", "gn_A", "gn_B", "VSS"], "bias-off switch")

    # input followers, and a dummy pair gate on each follower that drives one pair
    gates = {name: 0 for name in INPUTS}
    for side in "AB":
        for inp, inn in PAIRS[side]:
            gates[inp] += 1
            gates[inn] += 1
    tail_of = {}
    for side in "AB":
        for k, (inp, inn) in enumerate(PAIRS[side], 1):
            tail_of.setdefault(inp, f"tail_{side}{k}")
            tail_of.setdefault(inn, f"tail_{side}{k}")
    for name in INPUTS:
        add(follower_cell(c.native, c.follower_units, c.unit), [name, f"{name.lower()}_s", "IBIAS", "VDD", "VSS"],
            "follower")
    for name in INPUTS:
        for _ in range(max(gates.values()) - gates[name]):
            side_tail = tail_of[name]
            add(bank_cell("n", c.pair, [1]), [f"{name.lower()}_s", side_tail, side_tail, "VSS"],
                "dummy pair gate")

    for side in "AB":
        add_port(c, side, folds[side], add)
    return parts


def add_port(c, side, fold, add):
    gn, gp, m, buffered = f"gn_{side}", f"gp_{side}", f"m_{side}", f"buffer_{side}"
    x = f"X{side}"
    fold_n, fold_p = f"fold_n_{side}", f"fold_p_{side}"

    # differential difference input stage
    folded = c.input_stage == "folded"
    drain_g, drain_m = (f"fg_{side}", f"fm_{side}") if folded else (gn, m)
    for k, (inp, inn) in enumerate(PAIRS[side], 1):
        add(pair.name("n", c.pair.w, c.pair.l, c.pair.fingers),
            [f"{inp.lower()}_s", f"{inn.lower()}_s", drain_g, drain_m, f"tail_{side}{k}", "VSS"], "input pair")
    if folded:
        add(bank_cell("p", c.cascode, [1]), ["cascode_bias", drain_m, m, "VDD"], "fold cascode")
        add(bank_cell("p", c.cascode, [1]), ["cascode_bias", drain_g, gn, "VDD"], "fold cascode")
        add(mirror_cell("n", c.nload, [1, 1]), [m, gn, "VSS"], "load")
        ahuja_node = drain_g
    else:
        add(bank_cell("p", c.load, [1, 1]), [m, "VDD", f"load_{side}1", f"load_{side}2", "VDD"], "load")
        add(bank_cell("p", c.cascode, [1]), ["cascode_bias", f"load_{side}1", m, "VDD"], "load cascode")
        add(bank_cell("p", c.cascode, [1]), ["cascode_bias", f"load_{side}2", gn, "VDD"], "load cascode")
        ahuja_node = f"load_{side}2"
    # Ahuja capacitor: without it the X loop rings near 10 MHz under the filter's node capacitance
    if c.ahuja_c:
        units, size = c.ahuja_c
        add(mim.name(units, size, size), [x, ahuja_node], "compensation")

    # class-AB output: NMOS gates on the loop node, PMOS gates through the buffer
    nout, pout = output_devices(c, side)
    plus = ["ZAP"] if side == "A" else ["ZBP"] + (["ZBPC"] if c.bp_direct else [])
    plus = [name for name in plus if name in c.outputs]
    drains = [x] + plus + ([fold_p] if fold else [])
    add(bank_cell("n", nout, [1] * len(drains)), [gn, "VSS"] + drains + ["VSS"], "output n")
    pdrains = [x] + plus + ([fold_n] if fold else [])
    add(bank_cell("p", pout, [1] * len(pdrains)), [gp, "VDD"] + pdrains + ["VDD"], "output p")
    add(follower_cell(c.native, c.buffer_units, c.unit), [gn, buffered, "IBIAS", "VDD", "VSS"], "gate buffer")
    units, size = c.shift_c
    add(mim.name(units, size, size), [gp, buffered], "gate coupling")
    w, l, bars = c.shift_r
    if c.iq_source == "replica":
        add(resistor.name(w, l, bars), ["iq_bias", gp, "VSS"], "gate bias")
    else:
        add(resistor.name(w, l, bars), [f"servo_{side}", gp, "VSS"], "gate bias")
        # DC servo of the PMOS gate, mirror-loaded for gain: it holds gn at the quiescent gate_q, so the
        # NMOS half carries Iq and the PMOS half whatever X needs on top
        add(pair.name("n", c.servo_pair.w, c.servo_pair.l, c.servo_pair.fingers),
            ["gate_q", gn, f"servo_{side}", f"servo_m_{side}", f"servo_tail_{side}", "VSS"], "servo pair")
        add(mirror_cell("p", c.servo_load, [1, 1]), [f"servo_m_{side}", f"servo_{side}", "VDD"], "servo load")
    add_fold(c, side, fold, add)


def add_fold(c, side, fold, add):
    fold_n, fold_p = f"fold_n_{side}", f"fold_p_{side}"
    if not fold:
        return
    # fold: each half mirrored once more for the "-" outputs
    minus = ["ZAN", "ZANC"] if side == "A" else ["ZBN", "ZBNC"]
    outs = [name for name in minus if name in c.outputs]
    secondary = side == "B" and "ZBPC" in c.outputs and not c.bp_direct
    fold_n_mos, fold_p_mos = fold_devices(c, side)
    if secondary:
        outs_p, outs_n = outs + ["second_n_B"], outs + ["second_p_B"]
    else:
        outs_p, outs_n = list(outs), list(outs)
    if outs_p:
        add(mirror_cell("p", fold_p_mos, [1] * (len(outs_p) + 1)), [fold_p] + outs_p + ["VDD"], "fold p")
        add(mirror_cell("n", fold_n_mos, [1] * (len(outs_n) + 1)), [fold_n] + outs_n + ["VSS"], "fold n")
    if secondary:
        add(mirror_cell("n", fold_n_mos, [1, 1]), ["second_n_B", "ZBPC", "VSS"], "BP tap n")
        add(mirror_cell("p", fold_p_mos, [1, 1]), ["second_p_B", "ZBPC", "VDD"], "BP tap p")


def output_devices(c, side):
    if side == "B":
        return c.nout_b or c.nout, c.pout_b or c.pout
    return c.nout, c.pout


def fold_devices(c, side):
    """A port's fold mirrors; port B's follow its own output devices where those differ."""
    if side == "B":
        return (c.nout_b or c.fold_n), (c.pout_b or c.fold_p)
    return c.fold_n, c.fold_p


def ports(c):
    check_outputs(c.outputs, c.bp_direct)
    return INPUTS + [name for name in OUTPUTS if name in c.outputs] + ["IBIAS", "VDD", "VSS"]


def cell_name(c):
    check_outputs(c.outputs)
    if set(c.outputs) == set(OUTPUTS):
        return "fdccii"
    missing = [name.lower() for name in OUTPUTS if name not in c.outputs]
    return "fdccii_no" + "_".join(missing)


def subckt(c):
    lines = [f".subckt {cell_name(c)} {' '.join(ports(c))}"]
    role = None
    for part in instances(c):
        if part.role != role:
            lines.append(f"* {part.role}")
            role = part.role
        lines.append(f"{part.name} {' '.join(part.nets)} {part.cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def cells(c):
    return sorted({part.cell for part in instances(c)})


def schematic(c):
    """The top subcircuit after every primitive it instantiates."""
    from barnacle.primitives import from_name

    texts = [from_name(name).spice() for name in cells(c)]
    header = f"* {cell_name(c)}: generated by barnacle.blocks.fdccii\n"
    return header + "".join(texts) + subckt(c)
