"""The three connections of the ideal FDCCII matrix and their ac decks."""

from dataclasses import dataclass

from barnacle.proof import equations
from barnacle.proof.equations import GAINS, IDEAL, Passives

PINS = ("Y1", "Y2", "Y3", "Y4", "XA", "XB", "ZAP", "ZAN", "ZBP", "ZBN", "ZBPC", "ZANC", "ZBNC", "IBIAS", "VDD", "VSS")
PASSIVES = Passives()
VDD = 1.2
VCM = 0.6
IBIAS = 1e-6
OSDI = "../../build/osdi/fdccii_ideal.osdi"

# f0/1000 to 100 f0 of the Fig. 2 values, so f0 falls on a point
POINTS_PER_DECADE = 40
START = round(PASSIVES.f0 / 1000, 3)
STOP = START * 1e5
POINTS = 5 * POINTS_PER_DECADE + 1

# every gain a little off one, and no two alike
SKEWED = dict(zip(GAINS, (0.97, 1.02, 0.95, 1.04, 0.94, 1.06, 0.96, 1.05, 0.98, 1.03, 0.93)))


@dataclass(frozen=True)
class Response:
    name: str
    meter: str  # the 0 V source whose current is the response
    inputs: tuple


@dataclass(frozen=True)
class Figure:
    name: str
    title: str
    pins: dict
    body: tuple  # netlist lines other than the FDCCII
    inputs: dict  # input current name: node
    responses: tuple
    equation: object  # ideal responses from (s, passives)
    nonideal: object  # non-ideal responses from (s, passives, gains)
    poles: object  # ideal (w0, Q) from passives
    poles_nonideal: object  # (w0', Q') from passives and gains
    poles_cited: str
    poles_nonideal_cited: str
    printed: tuple = ()  # (label, responses from (s, passives, gains), for the skewed bench or not)


@dataclass(frozen=True)
class Bench:
    name: str
    figure: Figure
    gains: dict

    @property
    def skewed(self):
        return self.gains != IDEAL

    def expected(self, s):
        if self.skewed:
            return self.figure.nonideal(s, PASSIVES, self.gains)
        return self.figure.equation(s, PASSIVES)

    def poles(self):
        if self.skewed:
            return self.figure.poles_nonideal(PASSIVES, self.gains)
        return self.figure.poles(PASSIVES)

    def printed(self):
        """(label, responses) of each printed form that the proof does not use."""
        return [(label, form) for label, form, skewed in self.figure.printed if skewed == self.skewed]

    @property
    def cited(self):
        return self.figure.poles_nonideal_cited if self.skewed else self.figure.poles_cited


def _passive(name, node, meter, value, ground):
    return [f"{name} {node} {name.lower()} {value}", f"{meter} {name.lower()} {ground} 0"]


def _fig2_body():
    return (
        "* XA: R1 (LP)",
        *_passive("R1", "xa", "Vlp", "10k", "vcm"),
        "* XB: R2 (BP1)",
        *_passive("R2", "xb", "Vbp1", "10k", "vcm"),
        "* node b: C1 (BP2), Y1, Y4, ZB+",
        *_passive("C1", "b", "Vbp2", "10p", "0"),
        "* node a: C2 (HP), Y2, Y3, ZA-, ZB-",
        *_passive("C2", "a", "Vhp", "10p", "0"),
        "* taps into VCM-held loads, ZA+ held at VCM",
        "Vbptap bptap vcm 0",
        "Vhptap hptap vcm 0",
        "Vzap zap vcm 0",
    )


FIG2 = Figure(
    name="fig2",
    title="Fig. 2 biquad",
    pins=dict(zip(PINS, ("b", "a", "a", "b", "xa", "xb", "zap", "a", "b", "a", "bptap", "hptap", "hptap",
                         "ibias", "vdd", "0"))),
    body=_fig2_body(),
    inputs={"Iin": "xa"},
    responses=(Response("lp", "Vlp", ("Iin",)), Response("bp1", "Vbp1", ("Iin",)), Response("bp2", "Vbp2", ("Iin",)),
               Response("hp", "Vhp", ("Iin",)), Response("bp_tap", "Vbptap", ("Iin",)),
               Response("hp_tap", "Vhptap", ("Iin",))),
    equation=equations.equation_2,
    nonideal=equations.fig2_nonideal,
    poles=equations.equation_3,
    poles_nonideal=equations.equation_9,
    poles_cited="(3a), (3b)",
    poles_nonideal_cited="(9a), (9b)",
)

FIG3A = Figure(
    name="fig3a",
    title="Fig. 3a filter",
    pins=dict(zip(PINS, ("a", "vcm", "a", "b", "xa", "xb", "vcm", "b", "a", "out", "vcm", "vcm", "vcm",
                         "ibias", "vdd", "0"))),
    body=(
        "* XA: R1, input I2",
        "R1 xa vcm 10k",
        "* XB: R2, input I3",
        "R2 xb vcm 10k",
        "* node a: C2, Y1, Y3, ZB+, input I4",
        "C2 a 0 10p",
        "* node b: C1, Y4, ZA-, input I1",
        "C1 b 0 10p",
        "* output ZB- into a VCM-held load, and Y2, ZA+ and the copies at VCM",
        "Vout out vcm 0",
    ),
    inputs={"I1": "b", "I2": "xa", "I3": "xb", "I4": "a"},
    responses=tuple(Response(name, "Vout", inputs) for name, inputs in equations.FIG3A_RESPONSES.items()),
    equation=equations.equation_4,
    nonideal=equations.fig3a_nonideal,
    poles=equations.equation_5,
    poles_nonideal=equations.equation_11,
    poles_cited="(5a), (5b)",
    poles_nonideal_cited="(11a), (11b)",
    printed=(("(4) as printed", lambda s, p, gains: equations.equation_4_printed(s, p), False),
             ("Tab. 3 as printed", equations.fig3a_printed, True)),
)

FIG3B = Figure(
    name="fig3b",
    title="Fig. 3b filter",
    pins=dict(zip(PINS, ("b", "a", "a", "b", "xa", "xb", "vcm", "a", "b", "a", "vcm", "vcm", "out",
                         "ibias", "vdd", "0"))),
    body=(
        "* XA: R1",
        "R1 xa vcm 10k",
        "* XB: R2, input I2",
        "R2 xb vcm 10k",
        "* node a: C2, Y2, Y3, ZA-, ZB-, input I3",
        "C2 a 0 10p",
        "* node b: C1, Y1, Y4, ZB+, input I1",
        "C1 b 0 10p",
        "* output ZBNC, the copy of ZB-, into a VCM-held load, and ZA+ and the other copies at VCM",
        "Vout out vcm 0",
    ),
    inputs={"I1": "b", "I2": "xb", "I3": "a"},
    responses=tuple(Response(name, "Vout", inputs) for name, inputs in equations.FIG3B_RESPONSES.items()),
    equation=equations.equation_6,
    nonideal=equations.fig3b_nonideal,
    poles=equations.equation_7,
    poles_nonideal=equations.equation_9,
    poles_cited="(7a), (7b)",
    poles_nonideal_cited="(9a), (9b)",
    printed=(("Tab. 3 as printed", equations.fig3b_printed, True),),
)

BENCHES = tuple(Bench(f"{figure.name}{suffix}", figure, gains)
                for figure in (FIG2, FIG3A, FIG3B)
                for suffix, gains in (("", IDEAL), ("_skewed", SKEWED)))


def frequencies():
    step = 10 ** (1 / POINTS_PER_DECADE)
    return [START * step**k for k in range(POINTS)]


def _number(value):
    return f"{value:.6g}"


def deck(bench):
    figure = bench.figure
    gains = " ".join(f"{name}={_number(bench.gains[name])}" for name in GAINS)
    kind = "skewed gains (see the model card)" if bench.skewed else "unit gains"
    lines = [
        f"* {figure.title} on the ideal FDCCII matrix, {kind}, generated by benches/proof/generate.py",
        ".control",
        "set num_threads=1",
        f"pre_osdi {OSDI}",
        ".endc",
        ".option itl1=100 itl2=50 gminsteps=10 srcsteps=10",
        f".model fdccii fdccii_ideal {gains}",
        "",
        f"Vdd vdd 0 {_number(VDD)}",
        f"Vcm vcm 0 {_number(VCM)}",
        f"Ib vdd ibias {_number(IBIAS)}",
    ]
    always = set.intersection(*(set(response.inputs) for response in figure.responses))
    lines.append("* input currents")
    for name, node in figure.inputs.items():
        lines.append(f"{name} vcm {node} dc 0 ac {1 if name in always else 0}")
    lines += figure.body
    lines += ["* " + " ".join(PINS),
              "N1 " + " ".join(figure.pins[pin] for pin in PINS) + " fdccii",
              "",
              ".control",
              "set wr_vecnames",
              "set wr_singlescale",
              "option numdgt=12"]

    # one ac run for each set of inputs, the inputs driven in every run left on
    groups = {}
    for response in figure.responses:
        groups.setdefault(response.inputs, []).append(response)
    for inputs, responses in groups.items():
        switched = [name for name in inputs if name not in always]
        lines += [f"alter @{name.lower()}[acmag] = 1" for name in switched]
        lines.append(f"ac dec {POINTS_PER_DECADE} {START:.6e} {STOP:.6e}")
        lines += [f"wrdata {response.name}.txt i({response.meter.lower()})" for response in responses]
        lines += [f"alter @{name.lower()}[acmag] = 0" for name in switched]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def runs_of(bench):
    """Number of ac analyses in the bench's deck."""
    return len({response.inputs for response in bench.figure.responses})

