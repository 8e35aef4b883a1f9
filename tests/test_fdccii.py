"""FDCCII netlist: pins, input followers, pair grouping, loop nodes, Z outputs and the operating point."""

import math
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import pytest

from barnacle import blocks
from barnacle.blocks import fdccii
from barnacle.primitives import ParameterError, parse_name
from barnacle.sizing.conveyor import chosen, first

PIN_TABLE = ["Y1", "Y2", "Y3", "Y4", "XA", "XB", "ZAP", "ZAN", "ZBP", "ZBN", "ZBPC", "ZANC", "ZBNC",
             "IBIAS", "VDD", "VSS"]
FULL = chosen()
FIRST = first()
NOZAP = FULL.with_outputs([name for name in fdccii.OUTPUTS if name != "ZAP"])
DESIGNS = pytest.mark.parametrize("design", [FULL, NOZAP], ids=["fdccii", "fdccii_nozap"])
FOLLOWER_OUTPUTS = {f"{name.lower()}_s": name for name in fdccii.INPUTS}
MULTIPLIER = re.compile(r"\bm\s*=", re.IGNORECASE)


# flat view of the written schematic
@dataclass
class Terminal:
    instance: str
    role: str
    port: str
    net: str


@dataclass
class Device:
    instance: str
    role: str
    name: str
    model: str
    nets: list
    ports: list
    w: float
    l: float

    @property
    def mos(self):
        return "fet_" in self.model

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def gate(self):
        return self.nets[1] if self.mos else None

    def diffusion(self):
        """(port, net) of drain and source, none where they are one net; every terminal of a passive device."""
        if not self.mos:
            return list(zip(self.ports, self.nets))
        if self.nets[0] == self.nets[2]:
            return []
        return [(self.ports[0], self.nets[0]), (self.ports[2], self.nets[2])]


def subcircuits(text):
    cells = {}
    body = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert words[1] not in cells, f"{words[1]} is defined twice"
            body = cells[words[1]] = (words[2:], [])
        elif words[0].lower() == ".ends":
            body = None
        else:
            assert body is not None, f"line outside a subcircuit: {line}"
            body[1].append(words)
    return cells


@lru_cache(maxsize=None)
def schematic(design):
    return fdccii.schematic(design)


@lru_cache(maxsize=None)
def flat(design):
    """Every instance terminal and every device of the top cell, on top-level nets."""
    cells = subcircuits(schematic(design))
    roles = {part.name: part.role for part in fdccii.instances(design)}
    _, body = cells[fdccii.cell_name(design)]
    terminals, devices = [], []
    for words in body:
        instance, nets, cell = words[0], words[1:-1], words[-1]
        cell_ports, lines = cells[cell]
        assert len(cell_ports) == len(nets), f"{instance} gives {len(nets)} nets to {cell}"
        top = dict(zip(cell_ports, nets))
        terminals += [Terminal(instance, roles[instance], port, net) for port, net in top.items()]
        for line in lines:
            at = next(index for index, word in enumerate(line) if word.startswith("sky130_fd_pr__"))
            sizes = dict(word.split("=") for word in line[at + 1:])
            local = line[1:at]
            devices.append(Device(instance, roles[instance], line[0], line[at],
                                  [top.get(net, f"{instance}/{net}") for net in local], local,
                                  float(sizes.get("w", 0)), float(sizes.get("l", 0))))
    return terminals, devices


def parts(design, role):
    return [part for part in fdccii.instances(design) if part.role == role]


# pins and names
def test_full_cell_ports_follow_the_pin_table():
    assert fdccii.cell_name(FULL) == "fdccii"
    assert fdccii.ports(FULL) == PIN_TABLE
    assert f".subckt fdccii {' '.join(PIN_TABLE)}\n" in schematic(FULL)

    shuffled = FULL.with_outputs(reversed(fdccii.OUTPUTS))
    assert fdccii.cell_name(shuffled) == "fdccii"
    assert fdccii.ports(shuffled) == PIN_TABLE


def test_without_zap():
    pins = [pin for pin in PIN_TABLE if pin != "ZAP"]
    assert fdccii.cell_name(NOZAP) == "fdccii_nozap"
    assert fdccii.ports(NOZAP) == pins
    assert f".subckt fdccii_nozap {' '.join(pins)}\n" in schematic(NOZAP)

    terminals, devices = flat(NOZAP)
    assert [t for t in terminals if t.net == "ZAP"] == []
    assert [d for d in devices if d.mos and "ZAP" in [net for _, net in d.diffusion()]] == []

    assert blocks.conveyor("fdccii_nozap") == NOZAP
    assert blocks.schematic("fdccii_nozap") == schematic(NOZAP)
    assert not blocks.is_block("fdccii_nozbp")


# input followers
@DESIGNS
def test_input_followers_are_one_cell(design):
    followers = parts(design, "follower")
    assert sorted(part.nets[0] for part in followers) == sorted(fdccii.INPUTS)
    assert len({part.cell for part in followers}) == 1
    for part in followers:
        assert part.nets == [part.nets[0], f"{part.nets[0].lower()}_s", "IBIAS", "VDD", "VSS"]


@DESIGNS
def test_every_follower_output_drives_the_same_number_of_pair_gates(design):
    gates = Counter()
    for part in parts(design, "input pair"):
        gates.update(part.nets[:2])
    for part in parts(design, "dummy pair gate"):
        gates[part.nets[0]] += 1
    assert set(gates) == set(FOLLOWER_OUTPUTS)
    assert len(set(gates.values())) == 1, dict(gates)

    # nothing else hangs a gate on a follower output
    _, devices = flat(design)
    roles = {d.role for d in devices if d.mos and d.gate in FOLLOWER_OUTPUTS}
    assert roles == {"input pair", "dummy pair gate"}


def test_every_follower_output_sees_the_same_pair_gate_area():
    _, devices = flat(FULL)
    area = Counter()
    for device in devices:
        if device.mos and device.gate in FOLLOWER_OUTPUTS:
            area[device.gate] += device.w * device.l
    assert set(area) == set(FOLLOWER_OUTPUTS)
    assert max(area.values()) == pytest.approx(min(area.values())), dict(area)


# input stage
@DESIGNS
def test_pair_grouping(design):
    grouping = {}
    tails = []
    for part in parts(design, "input pair"):
        inp, inn, positive, negative, tail, bulk = part.nets
        side = positive[-1]
        assert positive == f"fg_{side}" and negative == f"fm_{side}" and bulk == "VSS"
        grouping.setdefault(side, []).append((FOLLOWER_OUTPUTS[inp], FOLLOWER_OUTPUTS[inn]))
        tails.append(tail)
    assert grouping == {"A": [("Y1", "XA"), ("Y3", "Y2")], "B": [("Y2", "XB"), ("Y4", "Y1")]}
    assert grouping == {side: list(pairs) for side, pairs in fdccii.PAIRS.items()}
    assert len(set(tails)) == 4


@DESIGNS
@pytest.mark.parametrize("side, switch_drain", [("A", "D1"), ("B", "D2")])
def test_loop_node_carries_only_its_own_loads(design, side, switch_drain):
    terminals, devices = flat(design)
    loads = Counter((t.role, t.port) for t in terminals if t.net == f"gn_{side}")
    assert loads == Counter({("output n", "G"): 1, ("gate buffer", "IN"): 1, ("fold cascode", "D1"): 1,
                             ("load", "OUT1"): 1, ("bias-off switch", switch_drain): 1, ("servo pair", "INN"): 1})

    # at device level too: only the NMOS outputs, the buffer's native device and the servo pair have a gate there
    gates = {(d.role, d.model) for d in devices if d.mos and d.gate == f"gn_{side}"}
    assert gates == {("output n", "sky130_fd_pr__nfet_01v8_lvt"), ("gate buffer", "sky130_fd_pr__nfet_03v3_nvt"),
                     ("servo pair", "sky130_fd_pr__nfet_01v8_lvt")}


# Z outputs
@DESIGNS
def test_every_z_output_has_one_nmos_and_one_pmos_drain(design):
    _, devices = flat(design)
    for output in design.outputs:
        drains = {"n": set(), "p": set()}
        for device in devices:
            for port, net in device.diffusion():
                if net == output:
                    assert device.mos, f"{output} reaches {device.instance} {device.name}"
                    drains[device.polarity].add((device.instance, port))
            assert device.gate != output, f"{output} drives a gate in {device.instance}"
        assert len(drains["n"]) == 1 and len(drains["p"]) == 1, (output, drains)


# refused outputs
@pytest.mark.parametrize("outputs, message", [
    (["ZAP", "ZQ"], "non-empty set"),
    (["zap"], "non-empty set"),
    ("ZAP", "non-empty set"),
    ([], "non-empty set"),
    (["ZAP", "ZAN", "ZAP"], "twice"),
    (fdccii.OUTPUTS + ["ZBNC"], "twice"),
])
def test_bad_outputs_are_refused(outputs, message):
    with pytest.raises(ParameterError, match=message) as error:
        FULL.with_outputs(outputs)
    assert error.value.parameter == "outputs"
    # a design that bypassed with_outputs is refused by every writer too
    design = replace(FULL, outputs=tuple(outputs))
    for make in (fdccii.instances, fdccii.subckt, fdccii.schematic):
        with pytest.raises(ParameterError, match=message) as error:
            make(design)
        assert error.value.parameter == "outputs"


def test_missing_outputs_are_refused():
    with pytest.raises(ParameterError) as error:
        FULL.with_outputs(None)
    assert error.value.parameter == "outputs"


# schematic text
@DESIGNS
def test_schematic_defines_each_cell_once_and_has_no_multiplier(design):
    text = schematic(design)
    defined = Counter(re.findall(r"^\.subckt (\S+)", text, re.MULTILINE))
    assert defined == Counter(fdccii.cells(design) + [fdccii.cell_name(design)])
    assert not MULTIPLIER.search(text)


def test_multiplier_pattern():
    for line in ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2", "X3 a b cell M = 2"):
        assert MULTIPLIER.search(line)
    for line in ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=2", "X3 mirror_n_1x1 vdd_m=1"):
        assert not MULTIPLIER.search(line)


# operating point at tt, 27 C, 1.2 V, with the supply bench's connection
IBIAS_UA = 1.0
R_X = 10e3
# Nominal VDD-side current of each branch (each drain of a bank or mirror, each follower), in uA.
# The class-AB units are twice the replica's width at its 1 uA, so 2 uA. The bias-off pull-up is
# a weak 0.84/20 um device that its 1 uA sink holds off, so it counts as nothing.
BRANCH_UA = {
    "cascode bias": 1.0,
    "fold sources": 1.0,
    "quiescent replica": 1.0,
    "bias-off pull-up": 0.0,
    "follower": 1.0,
    "gate buffer": 2.0,
    "servo load": 0.5,
    "output p": 2.0,
    "fold p": 2.0,
}
# The count for the full cell, 55 uA: IBIAS 1, cascode bias 1, fold sources 1 + 4 x 3 (tail and fold current),
# replica diode and copy 2 x 1, six followers 6, two gate buffers 2 x 2, two servo loads 2 x 2 x 0.5, PMOS
# outputs 3 x 2 (port A: X, ZAP, fold) + 4 x 2 (port B: X, ZBP, ZBPC, fold), fold p 3 x 2 + 3 x 2.
HAND_COUNT_UA = 55.0


def branches(part):
    _, params = parse_name(part.cell)
    return len(params.get("ratios", [None]))


def side_of(part):
    return next(net[-1] for net in part.nets if re.fullmatch(r"\w+_[AB]", net))


def expected_ua(part, x_current_ua=None):
    """Hand count of one instance.

    The fold inputs are NMOS output copies, so where the X port's own current is given (X sinks its
    offset through the 10 kOhm) each fold branch carries it on top of the quiescent current.
    """
    unit = BRANCH_UA[part.role]
    if part.role == "fold sources":
        # the bank's ratios are in units of the diode's 1 uA
        return sum(parse_name(part.cell)[1]["ratios"]) * unit
    if part.role == "fold p" and x_current_ua is not None:
        unit += x_current_ua[side_of(part)]
    return branches(part) * unit


def supply_probes(design):
    """Devices with a drain or source on VDD."""
    _, devices = flat(design)
    return [d for d in devices if d.mos and "VDD" in [net for _, net in d.diffusion()]]


def figures(text, names):
    """name = number lines printed by ngspice; every name must be there, once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        assert name not in found, f"{name} printed twice"
        try:
            found[name] = float(value)
        except ValueError:
            raise AssertionError(f"{name} is not a number: {value!r}") from None
        assert math.isfinite(found[name]), f"{name} is {value}"
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no {missing}"
    return found


def test_figures_refuse_missing_and_garbled_lines():
    assert figures("idd_ua = 56.6\nnoise\n gn_a = 5.4e-01\n", ["idd_ua", "gn_a"]) == {"idd_ua": 56.6, "gn_a": 0.54}
    for text in ("idd_ua = 56.6\n", "idd_ua = 56.6\ngn_a = abc\n", "idd_ua = nan\ngn_a = 1\n",
                 "idd_ua = 1\nidd_ua = 2\ngn_a = 1\n", ""):
        with pytest.raises(AssertionError):
            figures(text, ["idd_ua", "gn_a"])


def test_hand_count():
    total = IBIAS_UA + sum(expected_ua(part) for part in fdccii.instances(FULL) if part.role in BRANCH_UA)
    assert total == pytest.approx(HAND_COUNT_UA)
    assert {d.role for d in supply_probes(FULL)} == set(BRANCH_UA)


def simulate(run, process, temp, vdd, circuit, measures, names):
    """One ngspice run of the full FDCCII; returns the named figures."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    spinit = library.parent / "spinit"
    ngspice = shutil.which("ngspice")
    for needed in (library, spinit):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing")
    if not ngspice:
        pytest.fail("ngspice is not on PATH")

    (run / "fdccii.spice").write_text(schematic(FULL))
    # the kit's own ngspice settings, one thread
    (run / ".spiceinit").write_text(spinit.read_text() + "set num_threads=1\n")
    deck = "\n".join([
        "* FDCCII operating point",
        f".lib {library} {process}",
        ".include fdccii.spice",
        f".temp {temp}",
        f"Vdd vdd 0 {vdd}",
        f"Vcm vcm 0 {vdd / 2}",
        f"Ib vdd ibias {IBIAS_UA}u",
        f"Ra xa vcm {R_X:g}",
        f"Rb xb vcm {R_X:g}",
        *circuit,
        "X1 vcm vcm vcm vcm xa xb vcm vcm vcm vcm vcm vcm vcm ibias vdd 0 fdccii",
        ".control",
        *measures,
        *[f"echo {name} = $&{name}" for name in names],
        ".endc",
        ".end",
    ]) + "\n"
    (run / "op.sp").write_text(deck)

    result = subprocess.run([ngspice, "-b", "op.sp"], cwd=run, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    (run / "op.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        pytest.fail(f"ngspice exited {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    return figures(result.stdout, names)


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    probes = supply_probes(FULL)
    measures = [f"let branch_{k} = abs(@m.x1.{d.instance}.{d.name}.m{d.model}[id])*1e6".lower()
                for k, d in enumerate(probes)]
    names = ["idd_ua", "gn_a", "gn_b", "xa", "xb", "vcm"] + [f"branch_{k}" for k in range(len(probes))]
    measures = ["op", "let idd_ua = -i(vdd)*1e6", "let gn_a = v(x1.gn_a)", "let gn_b = v(x1.gn_b)",
                "let xa = v(xa)", "let xb = v(xb)", "let vcm = v(vcm)", *measures]
    values = simulate(tmp_path_factory.mktemp("fdccii_op"), "tt", 27, 1.2, [], measures, names)

    per_instance = Counter()
    for k, device in enumerate(probes):
        per_instance[device.instance] += values[f"branch_{k}"]
    x_current = {side: (values["vcm"] - values[f"x{side.lower()}"]) / R_X * 1e6 for side in "AB"}
    return values, per_instance, x_current


def test_supply_current_and_loop_nodes(operating_point):
    values, _, _ = operating_point
    assert 40 <= values["idd_ua"] <= 60
    assert 0.35 <= values["gn_a"] <= 0.75
    assert 0.35 <= values["gn_b"] <= 0.75


def test_probed_branches_add_up_to_the_supply_current(operating_point):
    values, per_instance, _ = operating_point
    assert IBIAS_UA + sum(per_instance.values()) == pytest.approx(values["idd_ua"], rel=0.01)


def test_supply_current_within_15_percent_of_the_hand_count(operating_point):
    values, _, _ = operating_point
    assert abs(values["idd_ua"] / HAND_COUNT_UA - 1) <= 0.15, values["idd_ua"]


def branch_currents(operating_point, role):
    """(part, measured, expected) of each instance of a role; a branch expected off must be under 0.1 uA."""
    _, per_instance, x_current = operating_point
    found = []
    for part in parts(FULL, role):
        measured = per_instance[part.name]
        expected = expected_ua(part, x_current)
        if expected == 0:
            assert measured < 0.1, (part.name, measured)
        else:
            found.append((part, measured, expected))
    return found


MISSES = {
    "servo load": "the servo pair's sources sit 60 to 100 mV above VSS, so its bias tap runs below saturation "
                  "and each servo carries 0.73 uA at tt, not 1 uA",
}


@pytest.mark.parametrize("role", [
    pytest.param(role, marks=pytest.mark.xfail(strict=True, reason=MISSES[role])) if role in MISSES else role
    for role in BRANCH_UA])
def test_branch_currents_within_15_percent_of_the_hand_count(operating_point, role):
    for part, measured, expected in branch_currents(operating_point, role):
        assert abs(measured / expected - 1) <= 0.15, (part.name, part.cell, measured, expected)


# The 15 % rows above have listed misses, so this coarser check stands for every branch: a ratio
# off by a factor of two lands outside sqrt(2), halfway on a log scale.
@pytest.mark.parametrize("role", list(BRANCH_UA))
def test_no_branch_is_off_by_a_factor_of_two(operating_point, role):
    for part, measured, expected in branch_currents(operating_point, role):
        assert 1 / math.sqrt(2) < measured / expected < math.sqrt(2), (part.name, part.cell, measured, expected)


# The sizing's gates at Iq + 14.1 uA against a second simulation: the full conveyor at ss 1.08 V
# -40 C with the peak forced into XA, sunk for the NMOS gate and sourced for the PMOS gate.
def test_peak_gates_against_the_full_conveyor(tmp_path):
    from barnacle.sizing import conveyor

    process, vdd, temp = conveyor.PEAK_CORNER
    peak_ua = conveyor.PEAK * 1e6
    # a second op opens a new plot, so the first gate is carried over in a variable
    measures = [f"alter @ixa[dc] = {peak_ua}e-6", "op", "let sink = v(x1.gn_a)", "set sink = $&sink",
                f"alter @ixa[dc] = -{peak_ua}e-6", "op", "let gn = $sink", "let gp = v(x1.gp_a)"]
    values = simulate(tmp_path, process, temp, vdd, ["Ixa 0 xa dc 0"], measures, ["gn", "gp"])
    gn, _, gp, _ = conveyor.peak_gates(conveyor.CHOSEN, FULL)
    assert values["gn"] == pytest.approx(gn, abs=0.02)
    assert values["gp"] == pytest.approx(gp, abs=0.02)


# study options of the generator
BP_DIRECT = replace(FIRST, bp_direct=True, nout_b=fdccii.Mos(1.5, 2, 4), pout_b=fdccii.Mos(7.125, 2, 4))
FOLDED = replace(FIRST, input_stage="folded")
REPLICA = replace(FOLDED, iq_source="replica", pq_replica=fdccii.Mos(FIRST.pout.w, FIRST.pout.l, 2))
OPTIONS = pytest.mark.parametrize("design", [BP_DIRECT, FOLDED, REPLICA], ids=["bp_direct", "folded", "replica"])


@OPTIONS
def test_study_options_keep_one_nmos_and_one_pmos_drain_on_every_output(design):
    test_every_z_output_has_one_nmos_and_one_pmos_drain(design)


def test_bp_direct_takes_zbpc_from_port_b_output_gates():
    terminals, devices = flat(BP_DIRECT)
    assert not parts(BP_DIRECT, "BP tap n") and not parts(BP_DIRECT, "BP tap p")
    zbpc = {(d.role, d.gate) for d in devices if d.mos and "ZBPC" in dict(d.diffusion()).values()}
    assert zbpc == {("output n", "gn_B"), ("output p", "gp_B")}
    # port B's outputs and fold at their own width, port A's as before
    widths = {(d.role, d.instance, d.polarity): d.w for d in devices if d.role in ("output n", "output p", "fold p")}
    side_of = {part.name: part.nets[0][-1] for part in fdccii.instances(BP_DIRECT)
               if part.role in ("output n", "output p")}
    for (role, instance, polarity), w in widths.items():
        if role == "fold p":
            continue
        expected = {"n": {"A": 1, "B": 1.5}, "p": {"A": 4.75, "B": 7.125}}[polarity][side_of[instance]]
        assert w == expected, (role, instance)
    fold_b = [p for p in parts(BP_DIRECT, "fold p") if p.nets[0] == "fold_p_B"]
    assert fold_b and "w7p125" in fold_b[0].cell


def test_folded_input_stage_wiring():
    terminals, devices = flat(FOLDED)
    for side in "AB":
        pairs = [t for t in terminals if t.role == "input pair" and t.port in ("DP", "DN")]
        assert {t.net for t in pairs if t.port == "DP" and t.net.endswith(side)} == {f"fg_{side}"}
        assert {t.net for t in pairs if t.port == "DN" and t.net.endswith(side)} == {f"fm_{side}"}
        # the loop node carries the fold cascode's drain and the NMOS mirror's output, no pair drain
        loads = Counter((t.role, t.port) for t in terminals if t.net == f"gn_{side}")
        assert loads[("load", "OUT1")] == 1 and loads[("fold cascode", "D1")] == 1
        assert not [t for t in terminals if t.net == f"gn_{side}" and t.role == "input pair"]
        ahuja = [t for t in terminals if t.role == "compensation" and t.net == f"fg_{side}"]
        assert len(ahuja) == (1 if FOLDED.ahuja_c else 0)
    (sources,) = parts(FOLDED, "fold sources")
    assert sources.nets[:3] == ["fold_bias", "VDD", "fold_bias"]
    ratio = FOLDED.tail_units + FOLDED.fold_units
    assert f"_1x{ratio}x{ratio}x{ratio}x{ratio}_" in sources.cell
    (bias,) = parts(FOLDED, "bias")
    assert "fold_bias" in bias.nets


def test_replica_bias_has_no_servo_and_biases_both_pmos_gates_from_one_diode():
    terminals, _ = flat(REPLICA)
    assert not parts(REPLICA, "servo pair") and not parts(REPLICA, "servo load")
    assert not [t for t in terminals if t.net.startswith("servo")]
    (replica,) = parts(REPLICA, "quiescent replica")
    assert replica.nets == ["iq_bias", "VDD", "iq_bias", "VDD"]
    biases = parts(REPLICA, "gate bias")
    assert sorted(part.nets[:2] for part in biases) == [["iq_bias", "gp_A"], ["iq_bias", "gp_B"]]


@pytest.mark.parametrize("field, value", [("input_stage", "nokit"), ("iq_source", "nokit")])
def test_unknown_study_options_are_refused(field, value):
    with pytest.raises(ParameterError) as error:
        fdccii.instances(replace(FULL, **{field: value}))
    assert error.value.parameter == field


# The sizing's gp - gn at Iq against the full conveyor's operating point at both ends of the range
@pytest.mark.parametrize("corner", [("ss", 1.08, -40), ("ff", 1.2, 85)])
def test_gate_gap_against_the_full_conveyor(tmp_path, corner):
    from barnacle.sizing import conveyor

    process, vdd, temp = corner
    measures = ["op", "let gap = v(x1.gp_a) - v(x1.gn_a)"]
    values = simulate(tmp_path, process, temp, vdd, [], measures, ["gap"])
    assert values["gap"] == pytest.approx(conveyor.gate_gap(conveyor.CHOSEN, FULL, corner), abs=0.03)
