"""Equations (2) to (7), and the non-ideal forms of each connection through matrix (8)."""

import math
from dataclasses import dataclass

GAINS = ("beta1", "beta2", "beta3", "beta4", "alpha_ap", "alpha_an", "alpha_bp", "alpha_bn",
         "alpha_bpc", "alpha_anc", "alpha_bnc")
IDEAL = dict.fromkeys(GAINS, 1.0)


@dataclass(frozen=True)
class Passives:
    r1: float = 10e3
    r2: float = 10e3
    c1: float = 10e-12
    c2: float = 10e-12

    @property
    def g1(self):
        return 1 / self.r1

    @property
    def g2(self):
        return 1 / self.r2

    @property
    def f0(self):
        return 1 / (2 * math.pi * math.sqrt(self.r1 * self.r2 * self.c1 * self.c2))


def _betas(gains):
    return (gains[name] for name in ("beta1", "beta2", "beta3", "beta4"))


def _responses(d, numerators, table):
    return {name: sum(numerators[current] for current in inputs) / d for name, inputs in table.items()}


# Fig. 2: one input at XA, the four passive currents and the two taps
def equation_2(s, p):
    d = s**2 * p.c1 * p.c2 + s * p.c1 * p.g2 + p.g1 * p.g2
    lp = p.g1 * p.g2 / d
    bp = p.c1 * p.g2 * s / d
    hp = p.c1 * p.c2 * s**2 / d
    return {"lp": lp, "bp1": bp, "bp2": bp, "hp": hp, "bp_tap": bp, "hp_tap": hp}


def equation_3(p):
    return math.sqrt(p.g1 * p.g2 / (p.c1 * p.c2)), math.sqrt(p.g1 * p.c2 / (p.g2 * p.c1))


def equation_9(p, gains):
    """(9a) and (9b): w0' and Q'."""
    b1, b2, b3, b4 = _betas(gains)
    an, bp, bn = gains["alpha_an"], gains["alpha_bp"], gains["alpha_bn"]
    root = math.sqrt(an * bp * (b1 * b3 + (b2 - b3) * b4) * p.g1 * p.g2)
    w0 = root / math.sqrt(p.c1 * p.c2)
    q = root * math.sqrt(p.c1 * p.c2) / (bp * (b1 - b4) * p.c2 * p.g2 + p.c1 * (an * (b3 - b2) * p.g1 + bn * b2 * p.g2))
    return w0, q


def fig2_nonideal(s, p, gains):
    b1, b2, b3, b4 = _betas(gains)
    an, bp = gains["alpha_an"], gains["alpha_bp"]
    w0, q = equation_9(p, gains)
    d = p.c1 * p.c2 * (s**2 + s * w0 / q + w0**2)

    # node voltages for a unit input, then the current in each passive and tap
    lag = s * p.c1 + bp * p.g2 * (b1 - b4)
    va = an * lag / d
    vb = bp * b2 * p.g2 * va / lag
    lp = p.g1 * (b1 * vb + (b3 - b2) * va)
    bp1 = p.g2 * ((b4 - b1) * vb + b2 * va)
    return {"lp": lp, "bp1": bp1, "bp2": s * p.c1 * vb, "hp": s * p.c2 * va,
            "bp_tap": gains["alpha_bpc"] * bp1,
            "hp_tap": gains["alpha_anc"] * (1 - lp) - gains["alpha_bnc"] * bp1}


# Fig. 3a: inputs I1 to I4, output ZB-
FIG3A_RESPONSES = {
    "lp": ("I1", "I4"),
    "bp_i1": ("I1",),
    "bp_i2": ("I2",),
    "hp": ("I3",),
    "bs_i1": ("I1", "I3", "I4"),
    "bs_i2": ("I2", "I3", "I4"),
    "ap": ("I1", "I2", "I3", "I4"),
}


def equation_4(s, p):
    """(4) with the constant term of its denominator as 2 G1 G2, which (5a) and Tab. 3 give."""
    return _equation_4(s, p, s**2 * p.c1 * p.c2 + s * p.c1 * p.g2 + 2 * p.g1 * p.g2)


def _equation_4(s, p, d):
    numerators = {
        "I1": -s * p.c2 * p.g2,
        "I2": -s * p.c2 * p.g2,
        "I3": s**2 * p.c1 * p.c2,
        "I4": s * p.c1 * p.g2 + 2 * p.g1 * p.g2,
    }
    return _responses(d, numerators, FIG3A_RESPONSES)


def equation_5(p):
    return math.sqrt(2 * p.g1 * p.g2 / (p.c1 * p.c2)), math.sqrt(2 * p.g1 * p.c2 / (p.g2 * p.c1))


def equation_11(p, gains):
    """(11a) and (11b): w0' and Q' of Fig. 3a."""
    b1, _, b3, b4 = _betas(gains)
    an, bp = gains["alpha_an"], gains["alpha_bp"]
    w0 = math.sqrt(an * bp * b4 * (b1 + b3) * p.g1 * p.g2) / math.sqrt(p.c1 * p.c2)
    q = math.sqrt(an * b4 * (b1 + b3) * p.c2 * p.g1) / (b1 * math.sqrt(bp * p.c1 * p.g2))
    return w0, q


def fig3a_nonideal(s, p, gains):
    """Tab. 3 for Fig. 3a, with alpha_bp in place of alpha_bn in the s term of D."""
    return _fig3a(s, p, gains, gains["alpha_bp"])


# Fig. 3b: inputs I1 to I3, output the ZB- copy ZBNC
FIG3B_RESPONSES = {
    "lp": ("I1",),
    "bp": ("I3",),
    "hp": ("I2",),
    "bs": ("I1", "I2"),
    "ap": ("I1", "I2", "I3"),
}


def equation_6(s, p):
    d = s**2 * p.c1 * p.c2 + s * p.c1 * p.g2 + p.g1 * p.g2
    numerators = {"I1": p.g1 * p.g2, "I2": s**2 * p.c1 * p.c2, "I3": -s * p.c1 * p.g2}
    return _responses(d, numerators, FIG3B_RESPONSES)


def equation_7(p):
    return math.sqrt(p.g1 * p.g2 / (p.c1 * p.c2)), math.sqrt(p.g1 * p.c2 / (p.g2 * p.c1))


def fig3b_nonideal(s, p, gains):
    """D of Fig. 2, and Tab. 3's numerators for Fig. 3b with the output gain alpha_bnc and -I3."""
    b1, b2, b3, b4 = _betas(gains)
    an, out = gains["alpha_an"], gains["alpha_bnc"]
    w0, q = equation_9(p, gains)
    d = p.c1 * p.c2 * (s**2 + s * w0 / q + w0**2)
    k = b1 * b3 + (b2 - b3) * b4
    numerators = {
        "I1": out * (s * p.c2 * p.g2 * (b1 - b4) + p.g1 * p.g2 * an * k),
        "I2": out * (s**2 * p.c1 * p.c2 + s * p.c1 * p.g1 * an * (b3 - b2)),
        "I3": -out * s * p.c1 * p.g2 * b2,
    }
    return _responses(d, numerators, FIG3B_RESPONSES)


# the printed forms that the proof does not use, to show how far they are from the runs
def equation_4_printed(s, p):
    """(4) as printed, its denominator s^2 C1 C2 + s C1 G2 + s C1 G2."""
    return _equation_4(s, p, s**2 * p.c1 * p.c2 + s * p.c1 * p.g2 + s * p.c1 * p.g2)


def fig3a_printed(s, p, gains):
    """Tab. 3 for Fig. 3a as printed, alpha_bn in the s term of D."""
    return _fig3a(s, p, gains, gains["alpha_bn"])


def _fig3a(s, p, gains, damping):
    b1, _, b3, b4 = _betas(gains)
    an, bp, bn = gains["alpha_an"], gains["alpha_bp"], gains["alpha_bn"]
    d = s**2 * p.c1 * p.c2 + s * p.c1 * p.g2 * damping * b1 + p.g1 * p.g2 * an * bp * b4 * (b1 + b3)
    numerators = {
        "I1": -s * b4 * p.c2 * p.g2 * bn,
        "I2": -s * an * b4 * p.c2 * p.g2 * bn,
        "I3": s**2 * p.c1 * p.c2 * bn,
        "I4": s * b1 * p.c1 * p.g2 * bn + p.g1 * p.g2 * an * bn * b4 * (b1 + b3),
    }
    return _responses(d, numerators, FIG3A_RESPONSES)


def fig3b_printed(s, p, gains):
    """Tab. 3 for Fig. 3b as printed, alpha_bn in every term of D and +I3, its output gain read as alpha_bnc."""
    b1, b2, b3, b4 = _betas(gains)
    an, bn, out = gains["alpha_an"], gains["alpha_bn"], gains["alpha_bnc"]
    k = b1 * b3 + (b2 - b3) * b4
    d = (s**2 * p.c1 * p.c2 + s * (p.c1 * p.g2 * bn * b2 + p.c1 * p.g1 * an * (b3 - b2) + p.c2 * p.g2 * bn * (b1 - b4))
         + p.g1 * p.g2 * an * bn * k)
    numerators = {
        "I1": out * (s * p.c2 * p.g2 * (b1 - b4) + p.g1 * p.g2 * an * k),
        "I2": out * (s**2 * p.c1 * p.c2 + s * p.c1 * p.g1 * an * (b3 - b2)),
        "I3": out * s * p.c1 * p.g2 * b2,
    }
    return _responses(d, numerators, FIG3B_RESPONSES)
