"""Sizing of the conveyor from the budget, and the estimates printed for each candidate."""

import argparse
import math
import sys
from dataclasses import dataclass, replace

from barnacle.blocks import fdccii
from barnacle.blocks.fdccii import Conveyor, Mos
from barnacle.primitives.base import ParameterError
from barnacle.sizing.table import Table

F0 = 1.5915e6
OMEGA = 2 * math.pi * F0
R_LOOP = 10e3
C_IN = 0.5e-12
PEAK = 14.1e-6
FINGERS = 4
FINGER_STEP = 0.25
GRID = 0.005
# drains of the pairs or of the fold cascode and NMOS mirror, the bias-off switch, and the buffer's gate on each
# loop node
C_LOOP_PARASITIC = 30e-15
# the MiM's bottom plate and the gate-bias resistor on each PMOS gate node
C_GATE_PARASITIC = 20e-15
NMOS, PMOS, NATIVE = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"
# cascode and load need this much under VDD, and the PMOS gate must stay above its floor
NMOS_GATE_HEADROOM = 0.25
PMOS_GATE_FLOOR = 0.2
SIDE = ("ss", 1.08, 27)
FAST = ("ff", 1.2, 27)
PEAK_CORNER = ("ss", 1.08, -40)


@dataclass(frozen=True)
class Budget:
    """What a candidate spends: currents in A, mismatch of each output half as a fraction."""
    name: str
    iq: float = 2e-6
    tail: float = 2e-6
    follower: float = 1e-6
    buffer: float = 2e-6
    sigma_n: float = 0.046
    sigma_p: float = 0.036
    out_l: float = 2.0
    pair_l: float = 4.0
    pair_gm_id: float = 19.5
    # side of one MiM plate from X into the load cascode's source (the fold node when folded), um
    ahuja: float = 8.0
    # outputs, copies, folds and the NMOS replica drawn at this L at the W/L sized for out_l (speed at the
    # crossover for twice the mismatch), or None
    short_l: float = None
    # port B's quiescent current where it differs from port A's, by wider outputs and folds
    port_b_iq: float = None
    input_stage: str = "mirror"
    bp_direct: bool = False


CANDIDATES = [
    Budget("attempt 1"),
    Budget("attempt 2: halves at 2.5 %", sigma_n=0.025, sigma_p=0.025),
    Budget("attempt 3: 3 uA tails, 1.5 uA branches", iq=1.5e-6, tail=3e-6),
    # the conveyor study's folded_short_bp20
    Budget("second version: folded input stage, outputs at L 1 um, BP from port B's gates",
           short_l=1.0, input_stage="folded", bp_direct=True),
]
FIRST = CANDIDATES[0]
CHOSEN = CANDIDATES[3]

UNIT_CURRENT = 1e-6


def units(current, what):
    count = current / UNIT_CURRENT
    if count < 1 or abs(count - round(count)) > 1e-9:
        raise ParameterError(what, f"{current * 1e6:g} uA is not a whole number of {UNIT_CURRENT * 1e6:g} uA units")
    return int(round(count))


def on_grid(w):
    """Finger width rounded to the kit's 5 nm grid."""
    return round(round(w / GRID) * GRID, 3)


def finger_width(total):
    """Finger width on the sizing grid that gives at least total um in FINGERS fingers."""
    return math.ceil(total / FINGERS / FINGER_STEP - 1e-9) * FINGER_STEP


def solve_width(table, current, sigma, l, vds):
    """W whose current mismatch at its own gm/ID meets sigma."""
    if sigma <= 0:
        raise ParameterError("sigma", f"{sigma} is not a positive mismatch")
    width = 1.0
    for _ in range(50):
        gm_id = table.gm_id(l, table.gate_voltage(current / width, l, vds), vds)
        needed = 2 * (gm_id * table.a_vt / sigma) ** 2 / l
        if abs(needed - width) < 1e-3 * width:
            return needed
        width = needed
    raise ParameterError("sigma", f"the width for {sigma:.3g} did not settle at L {l} um")


def widen_for_peak(budget, finger):
    """Finger width at which the PMOS gate stays above its floor at Iq plus the peak, ss 1.08 V -40 C."""
    process, vdd, temp = PEAK_CORNER
    pmos = Table.load(PMOS, process, vdd, temp)
    for _ in range(200):
        gate = vdd - pmos.gate_voltage((budget.iq + PEAK) / (finger * FINGERS), budget.out_l, vdd / 2)
        if gate >= PMOS_GATE_FLOOR:
            return finger
        finger += FINGER_STEP
    raise ParameterError("out_l", f"no PMOS width up to {finger * FINGERS:g} um holds the gate above "
                                  f"{PMOS_GATE_FLOOR} V at L {budget.out_l} um")


def size(budget):
    """The conveyor that the budget buys."""
    vds = SIDE[1] / 2
    nmos = Table.load(NMOS, "tt", 1.2, 27)
    pmos = Table.load(PMOS, "tt", 1.2, 27)
    w_n = finger_width(solve_width(nmos, budget.iq, budget.sigma_n, budget.out_l, vds))
    w_p = finger_width(solve_width(pmos, budget.iq, budget.sigma_p, budget.out_l, vds))
    w_p = widen_for_peak(budget, w_p)
    density = nmos.bias(budget.pair_gm_id, budget.pair_l, 0.3)[1]
    pair_w = math.ceil(budget.tail / 2 / density / FINGERS / FINGER_STEP) * FINGER_STEP
    nout = Mos(w_n, budget.out_l, FINGERS)
    pout = Mos(w_p, budget.out_l, FINGERS)
    # replicas carry one unit, and each side of a servo's mirror load half a unit, at the outputs' own density
    replica = Mos(on_grid(w_p * UNIT_CURRENT / budget.iq), budget.out_l, FINGERS)
    nq_replica = Mos(on_grid(w_n * FINGERS * UNIT_CURRENT / budget.iq / 2), budget.out_l, 2)
    servo_load = Mos(finger_width(w_p * FINGERS * UNIT_CURRENT / 2 / budget.iq), budget.out_l, FINGERS)
    c = Conveyor(tail_units=units(budget.tail, "tail"), follower_units=units(budget.follower, "follower"),
                 buffer_units=units(budget.buffer, "buffer"), iq_units=1, pair=Mos(pair_w, budget.pair_l, FINGERS),
                 nq_replica=nq_replica, servo_load=servo_load,
                 nout=nout, pout=pout, iq_replica=replica, fold_n=nout, fold_p=pout,
                 ahuja_c=(1, budget.ahuja) if budget.ahuja else None, name=budget.name,
                 input_stage=budget.input_stage, bp_direct=budget.bp_direct)
    if budget.port_b_iq is not None:
        c = port_b_scaled(c, budget.port_b_iq / budget.iq)
    if budget.short_l is not None:
        c = short_outputs(c, budget.short_l)
    return c


def scaled(mos, factor):
    """The same device with its finger width scaled by factor, on the 5 nm grid."""
    return Mos(on_grid(mos.w * factor), mos.l, mos.fingers)


def at_length(mos, length):
    """The same W/L at another L."""
    return replace(scaled(mos, length / mos.l), l=length)


def short_outputs(c, length):
    """Outputs, copies, folds and the NMOS quiescent replica at length L, each at its own W/L."""
    changed = {name: at_length(getattr(c, name), length) for name in ("nout", "pout", "fold_n", "fold_p", "nq_replica")}
    for name in ("nout_b", "pout_b"):
        if getattr(c, name) is not None:
            changed[name] = at_length(getattr(c, name), length)
    return replace(c, **changed)


def port_b_scaled(c, factor):
    """Port B's outputs and folds wider by factor, so that it idles at factor times port A's current."""
    return replace(c, nout_b=scaled(c.nout_b or c.nout, factor), pout_b=scaled(c.pout_b or c.pout, factor))


def chosen():
    return size(CHOSEN)


def first():
    """The first version, which the conveyor study keeps as its baseline."""
    return size(FIRST)


@dataclass
class Estimate:
    corner: tuple
    l_x: float
    z_real: float
    gm_out: float
    gm_pair: float
    c_loop: float
    fold_lag: float
    follower_gain: float


def loop_gates(c, side="B"):
    """Output-type gates on a port's loop node; port B's is the heavier of the two."""
    part = next(p for p in fdccii.instances(c) if p.role == "output n" and p.nets[0] == f"gn_{side}")
    return len(part.nets) - 3


def estimate(budget, c, corner, side="B"):
    process, vdd, temp = corner
    nmos, pmos = Table.load(NMOS, process, vdd, temp), Table.load(PMOS, process, vdd, temp)
    native = Table.load(NATIVE, process, vdd, temp)
    vds = vdd / 2
    gates = loop_gates(c, side)

    nout, pout = fdccii.output_devices(c, side)
    iq = port_iq(budget, c, side)
    w_n, w_p = nout.width, pout.width
    vgs_n = nmos.gate_voltage(iq / w_n, nout.l, vds)
    vsg_p = pmos.gate_voltage(iq / w_p, pout.l, vds)
    gm_n = nmos.lookup("gm", nout.l, vgs_n, vds) * w_n
    gm_p = pmos.lookup("gm", pout.l, vsg_p, vds) * w_p
    c_n = nmos.lookup("cgg", nout.l, vgs_n, vds) * w_n
    c_p = pmos.lookup("cgg", pout.l, vsg_p, vds) * w_p

    # native follower at its own current, body at VSS
    w_f = c.native.width
    vsb = min(vdd / 2 + 0.2, 1.0)
    vgs_f = native.gate_voltage(budget.follower / w_f, c.native.l, 0.6, vsb)
    gm_f = native.lookup("gm", c.native.l, vgs_f, 0.6, vsb)
    gmb_f = native.lookup("gmb", c.native.l, vgs_f, 0.6, vsb)
    gds_f = native.lookup("gds", c.native.l, vgs_f, 0.6, vsb)
    follower_gain = gm_f / (gm_f + gmb_f + gds_f)

    # a pair of f fingers has f fingers a side
    pair_w = c.pair.w * c.pair.fingers
    vgs_pair = nmos.gate_voltage(budget.tail / 2 / pair_w, c.pair.l, 0.3)
    gm_pair = nmos.lookup("gm", c.pair.l, vgs_pair, 0.3) * pair_w * follower_gain
    gds_pair = nmos.lookup("gds", c.pair.l, vgs_pair, 0.3) * pair_w

    cc = c.shift_c[0] * (c.shift_c[1] * 1e-6) ** 2 * 2e-3
    coupling = follower_gain * cc / (cc + gates * c_p + C_GATE_PARASITIC)
    gm_out = gm_n + coupling * gm_p
    # the servo pair's gate on the loop node, one side at half the servo tail
    c_servo = 0.0
    if c.iq_source == "servo":
        w_servo = c.servo_pair.w * c.servo_pair.fingers
        vgs_servo = nmos.gate_voltage(c.servo_units * UNIT_CURRENT / 2 / w_servo, c.servo_pair.l, 0.3)
        c_servo = nmos.lookup("cgg", c.servo_pair.l, vgs_servo, 0.3) * w_servo
    c_loop = gates * c_n + c_servo + C_LOOP_PARASITIC
    l_x = c_loop / (gm_out * gm_pair)
    # each pair half looks into the other's source, so two pairs give ro of one device on the node; folded,
    # the NMOS mirror's output sets it
    g_node = gds_pair
    if c.input_stage == "folded":
        w_load = c.nload.width
        vgs_load = nmos.gate_voltage(c.fold_units * UNIT_CURRENT / w_load, c.nload.l, vgs_n)
        g_node = nmos.lookup("gds", c.nload.l, vgs_load, vgs_n) * w_load
    z_real = g_node / (gm_out * gm_pair)

    # fold diode node: three output-type PMOS gates driven by the diode's own gm
    fold_lag = math.degrees(math.atan(OMEGA * 3 * c_p / gm_p))
    return Estimate(corner, l_x, z_real, gm_out, gm_pair, c_loop, fold_lag, follower_gain)


def port_iq(budget, c, side):
    """A port's quiescent current: port B's outputs may be wider than port A's at the same gate voltage."""
    nout, _ = fdccii.output_devices(c, side)
    return budget.iq * nout.width / c.nout.width


def peak_gates(budget, c):
    """(NMOS gate, PMOS gate) at quiescent plus peak current, ss 1.08 V -40 C, and their limits."""
    process, vdd, temp = PEAK_CORNER
    nmos, pmos = Table.load(NMOS, process, vdd, temp), Table.load(PMOS, process, vdd, temp)
    current = budget.iq + PEAK
    gn = nmos.gate_voltage(current / c.nout.width, c.nout.l, vdd / 2)
    gp = vdd - pmos.gate_voltage(current / c.pout.width, c.pout.l, vdd / 2)
    return gn, vdd - NMOS_GATE_HEADROOM, gp, PMOS_GATE_FLOOR


GAP_CORNERS = (("ss", 1.08, -40), ("ff", 1.2, 85))


def gate_gap(budget, c, corner, side="A"):
    """PMOS gate less NMOS gate of a port's output devices at its Iq, with X at VDD/2."""
    process, vdd, temp = corner
    nmos, pmos = Table.load(NMOS, process, vdd, temp), Table.load(PMOS, process, vdd, temp)
    nout, pout = fdccii.output_devices(c, side)
    iq = port_iq(budget, c, side)
    gn = nmos.gate_voltage(iq / nout.width, nout.l, vdd / 2)
    gp = vdd - pmos.gate_voltage(iq / pout.width, pout.l, vdd / 2)
    return gp - gn


def sigmas(budget, c):
    nmos, pmos = Table.load(NMOS, "tt", 1.2, 27), Table.load(PMOS, "tt", 1.2, 27)
    vds = 0.6
    gm_id_n = nmos.gm_id(c.nout.l, nmos.gate_voltage(budget.iq / c.nout.width, c.nout.l, vds), vds)
    gm_id_p = pmos.gm_id(c.pout.l, pmos.gate_voltage(budget.iq / c.pout.width, c.pout.l, vds), vds)
    half_n = nmos.mismatch(gm_id_n, c.nout.width, c.nout.l)
    half_p = pmos.mismatch(gm_id_p, c.pout.width, c.pout.l)
    copy = math.hypot(half_n, half_p) / 2
    # a "-" output passes the fold's mirrors as well
    minus = math.hypot(copy, math.hypot(half_n, half_p) / 2)
    tail_w = c.unit.width * c.tail_units
    gm_id_t = nmos.gm_id(c.unit.l, nmos.gate_voltage(UNIT_CURRENT / c.unit.width, c.unit.l, 0.3), 0.3)
    tail = nmos.mismatch(gm_id_t, tail_w, c.unit.l)
    return {"half_n": half_n, "half_p": half_p, "copy": copy, "minus": minus, "tail": tail}


def count(budget, c):
    """VDD current branch by branch at the candidate's own currents, in A.

    Every class-AB branch starts at a PMOS drain that carries the quiescent current: the
    output banks' drains, and every device of the fold and BP-tap PMOS mirrors, diodes included.
    """
    parts = fdccii.instances(c)

    def drains(role):
        # a bank's nets are G, S, drains and rail; a mirror's are IN, outputs and rail, each at its port's Iq
        total = 0.0
        for p in parts:
            if p.role == role:
                side = "B" if p.nets[0].endswith("_B") else "A"
                total += (len(p.nets) - (3 if role.startswith("output") else 1)) * port_iq(budget, c, side)
        return total

    servo = c.iq_source == "servo"
    branches = {
        "IBIAS": c.ibias_ua * 1e-6,
        "cascode bias": UNIT_CURRENT,
        # servo: the replica's diode and its copy into the quiescent-gate diode; replica: the PMOS diode
        "quiescent replica": (2 if servo else 1) * c.iq_units * UNIT_CURRENT,
        "followers": 6 * c.follower_units * UNIT_CURRENT,
        "input tails": 4 * c.tail_units * UNIT_CURRENT,
        "gate buffers": 2 * c.buffer_units * UNIT_CURRENT,
        "servo loads": 2 * c.servo_units * UNIT_CURRENT if servo else 0.0,
        "class-AB outputs and copies": drains("output p"),
        "folds": drains("fold p"),
        "BP tap": drains("BP tap p"),
    }
    if c.input_stage == "folded":
        # the tails' current now comes through the fold sources; the diode and the fold current are extra
        branches["fold sources"] = (1 + 4 * c.fold_units) * UNIT_CURRENT
    return branches


def degrees(l_x):
    return math.degrees(OMEGA * l_x / R_LOOP)


def report(budget, out=None):
    out = out or sys.stdout
    c = size(budget)
    slow, fast = estimate(budget, c, SIDE), estimate(budget, c, FAST)
    spread = [slow.l_x, fast.l_x]
    middle = (max(spread) + min(spread)) / 2
    lead_in = math.degrees(OMEGA * C_IN * R_LOOP)
    gn, gn_max, gp, gp_min = peak_gates(budget, c)
    mismatch = sigmas(budget, c)
    branches = count(budget, c)
    total = sum(branches.values())
    print(f"## {budget.name}", file=out)
    print(f"NMOS output {c.nout.width:g}/{c.nout.l:g} um, PMOS output {c.pout.width:g}/{c.pout.l:g} um, pair "
          f"{c.pair.w * c.pair.fingers:g}/{c.pair.l:g} um, Iq {budget.iq * 1e6:g} uA, tails "
          f"{budget.tail * 1e6:g} uA", file=out)
    rows = [("", "ss 1.08 V", "ff 1.2 V")]
    # port A's loop node without ZAP, as in the biquad
    nozap = c.with_outputs([name for name in c.outputs if name != "ZAP"])
    for label, design, side in [("L_X port A (uH)", c, "A"), ("L_X port A without ZAP (uH)", nozap, "A")]:
        rows.append((label, *(f"{estimate(budget, design, corner, side).l_x * 1e6:.0f}" for corner in (SIDE, FAST))))
    for label, value in [
        ("L_X port B (uH)", lambda e: f"{e.l_x * 1e6:.0f}"),
        ("resistive Z_X (Ohm)", lambda e: f"{e.z_real:.0f}"),
        ("gm_out (uS)", lambda e: f"{e.gm_out * 1e6:.1f}"),
        ("gm_pair with follower (uS)", lambda e: f"{e.gm_pair * 1e6:.1f}"),
        ("loop-node C (fF)", lambda e: f"{e.c_loop * 1e15:.0f}"),
        ("excess phase before cancelling (deg)", lambda e: f"{2 * degrees(e.l_x) + e.fold_lag - lead_in:.2f}"),
        ("excess phase after cancelling (deg)",
         lambda e: f"{2 * degrees(abs(e.l_x - middle)) + abs(e.fold_lag - (slow.fold_lag + fast.fold_lag) / 2):.2f}"),
        ("f0 error from resistive Z_X (%)", lambda e: f"{-2.9 * e.z_real / 300:.2f}"),
    ]:
        rows.append((label, value(slow), value(fast)))
    for row in rows:
        print(f"| {row[0]:38s} | {row[1]:>9s} | {row[2]:>9s} |", file=out)
    print(f"mismatch: NMOS half {mismatch['half_n']:.2%}, PMOS half {mismatch['half_p']:.2%}, "
          f"+ copy {mismatch['copy']:.2%}, - output {mismatch['minus']:.2%}, tail {mismatch['tail']:.2%}", file=out)
    print("gp - gn at Iq: " + ", ".join(f"{process} {vdd:g} V {temp} C {gate_gap(budget, c, (process, vdd, temp)):+.3f} V"
                                        for process, vdd, temp in GAP_CORNERS), file=out)
    print(f"gates at Iq + 14.1 uA, ss 1.08 V -40 C: NMOS {gn:.3f} V (at most {gn_max:.2f}), "
          f"PMOS {gp:.3f} V (at least {gp_min:.2f})", file=out)
    print("supply count: " + ", ".join(f"{name} {value * 1e6:.1f}" for name, value in branches.items() if value)
          + f", total {total * 1e6:.1f} uA", file=out)
    return c


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    for budget in CANDIDATES:
        report(budget)
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
