#!/usr/bin/env python3
"""Search for the Fig. 3a and Fig. 3b connections of equations (4) and (6), held against Tab. 3.

    python benches/proof/connections.py > benches/proof/connections.txt
"""

import itertools
import sys

import numpy as np

NODES = ["XA", "XB", "a", "b"]
Y_PLACES = NODES + ["VCM"]
Z_PLACES = NODES + ["VCM"]
Y_NAMES = ["Y1", "Y2", "Y3", "Y4"]
Z_NAMES = ["ZA+", "ZA-", "ZB+", "ZB-"]
GAINS = ["beta1", "beta2", "beta3", "beta4", "alpha_ap", "alpha_an", "alpha_bp", "alpha_bn"]
TOLERANCE = 1e-8

# random values keep accidental cancellations out of the comparison
rng = np.random.default_rng(20260101)
G1, G2, C1, C2 = rng.uniform(0.5, 2.0, 4)
SKEWED = dict(zip(GAINS, rng.uniform(0.93, 1.07, len(GAINS))))
IDEAL = dict.fromkeys(GAINS, 1.0)
POINTS = np.array([0.3 + 1.1j, -0.7 + 0.4j, 1.3 - 0.2j, 0.5 + 2.1j])


# equations (4) and (6), numerators by input
def equation_4(s):
    d = s**2 * C1 * C2 + s * C1 * G2 + 2 * G1 * G2
    return d, {"I1": -s * C2 * G2, "I2": -s * C2 * G2, "I3": s**2 * C1 * C2, "I4": s * C1 * G2 + 2 * G1 * G2}


def equation_6(s):
    d = s**2 * C1 * C2 + s * C1 * G2 + G1 * G2
    return d, {"I1": G1 * G2, "I2": s**2 * C1 * C2, "I3": -s * C1 * G2}


# Tab. 3 as printed: for each of s^2, s and 1, its terms as (text, value)
def table_3a(g):
    b1, b3, b4 = g["beta1"], g["beta3"], g["beta4"]
    an, bp, bn = g["alpha_an"], g["alpha_bp"], g["alpha_bn"]
    return {
        "D": [[("C1 C2", C1 * C2)], [("C1 G2 a_bn b1", C1 * G2 * bn * b1)],
              [("G1 G2 a_an a_bp b4 (b1 + b3)", G1 * G2 * an * bp * b4 * (b1 + b3))]],
        "I1": [[], [("-C2 G2 a_bn b4", -C2 * G2 * bn * b4)], []],
        "I2": [[], [("-C2 G2 a_an a_bn b4", -C2 * G2 * an * bn * b4)], []],
        "I3": [[("C1 C2 a_bn", C1 * C2 * bn)], [], []],
        "I4": [[], [("C1 G2 a_bn b1", C1 * G2 * bn * b1)],
               [("G1 G2 a_an a_bn b4 (b1 + b3)", G1 * G2 * an * bn * b4 * (b1 + b3))]],
    }


def table_3b(g):
    b1, b2, b3, b4 = g["beta1"], g["beta2"], g["beta3"], g["beta4"]
    an, bn = g["alpha_an"], g["alpha_bn"]
    k = b1 * b3 + (b2 - b3) * b4
    return {
        "D": [[("C1 C2", C1 * C2)],
              [("C1 G2 a_bn b2", C1 * G2 * bn * b2), ("C1 G1 a_an (b3 - b2)", C1 * G1 * an * (b3 - b2)),
               ("C2 G2 a_bn (b1 - b4)", C2 * G2 * bn * (b1 - b4))],
              [("G1 G2 a_an a_bn (b1 b3 + (b2 - b3) b4)", G1 * G2 * an * bn * k)]],
        "I1": [[], [("C2 G2 a_bn (b1 - b4)", C2 * G2 * bn * (b1 - b4))],
               [("G1 G2 a_an a_bn (b1 b3 + (b2 - b3) b4)", G1 * G2 * an * bn * k)]],
        "I2": [[("C1 C2 a_bn", C1 * C2 * bn)], [("C1 G1 a_an a_bn (b3 - b2)", C1 * G1 * an * bn * (b3 - b2))], []],
        "I3": [[], [("C1 G2 a_bn b2", C1 * G2 * bn * b2)], []],
    }


# circuit
def z_entries(gains):
    """For each Z output, its matrix entries at each place (none on VCM)."""
    columns = [(4, gains["alpha_ap"]), (4, -gains["alpha_an"]), (5, gains["alpha_bp"]), (5, -gains["alpha_bn"])]
    entries = np.zeros((4, 5, 6, 6))
    for k, (column, gain) in enumerate(columns):
        for place in range(4):
            entries[k, place, place, column] = gain
    return entries


def base(r1, r2, y, s, gains):
    """Nodal matrix without the Z outputs (unknowns V_XA, V_XB, V_a, V_b, I_XA, I_XB), one per point of s."""
    m = np.zeros((len(s), 6, 6), complex)
    m[:, r1, r1] += G1
    m[:, r2, r2] += G2
    m[:, 2, 2] += s * C2
    m[:, 3, 3] += s * C1
    m[:, 0, 4] += 1
    m[:, 1, 5] += 1
    m[:, 4, 0] += 1
    m[:, 5, 1] += 1
    row_a = [-gains["beta1"], gains["beta2"], -gains["beta3"], 0]
    row_b = [gains["beta1"], -gains["beta2"], 0, -gains["beta4"]]
    for place, ga, gb in zip(y, row_a, row_b):
        if place < 4:
            m[:, 4, place] += ga
            m[:, 5, place] += gb
    return m


def matrices(connection, s, gains):
    r1, r2, y, z = connection
    entries = z_entries(gains)
    return base(r1, r2, y, s, gains) + sum(entries[k, place] for k, place in enumerate(z))


def outputs(connection, gains, s=POINTS):
    """Current out of each Z output (or its copy) for a unit current into each node: [point, Z, node]."""
    m = matrices(connection, s, gains)
    x = np.linalg.solve(m, np.eye(6)[None, :, :4].repeat(len(s), 0))
    i_xa, i_xb = x[:, 4], x[:, 5]
    return np.stack([-gains["alpha_ap"] * i_xa, gains["alpha_an"] * i_xa,
                     -gains["alpha_bp"] * i_xb, gains["alpha_bn"] * i_xb], axis=1)


# every connection whose poles are the equation's
def candidates(equation):
    d, _ = equation(POINTS)
    ratio = d / d[0]
    zs = np.array(list(itertools.product(range(5), repeat=4)))
    entries = z_entries(IDEAL)
    z_part = sum(entries[k][zs[:, k]] for k in range(4))
    found = []
    for r1, r2 in itertools.product(range(4), repeat=2):
        for y in itertools.product(range(5), repeat=4):
            det = np.linalg.det(base(r1, r2, y, POINTS, IDEAL)[None] + z_part[:, None])
            good = np.abs(det[:, 0]) > 1e-9
            close = np.all(np.abs(det[good] / det[good][:, :1] - ratio) < TOLERANCE, axis=1)
            found += [(r1, r2, y, tuple(zs[i])) for i in np.flatnonzero(good)[close]]
    return found


def matches(connection, equation):
    """(output, sign, inputs) for each way this connection gives the equation."""
    d, numerators = equation(POINTS)
    currents = outputs(connection, IDEAL)
    found = []
    for output, sign in itertools.product(range(4), (1, -1)):
        nodes = {name: [n for n in range(4)
                        if np.allclose(sign * currents[:, output, n], numerator / d, rtol=TOLERANCE, atol=0)]
                 for name, numerator in numerators.items()}
        for choice in itertools.product(*nodes.values()):
            found.append((output, sign, dict(zip(nodes, choice))))
    return found


# non-ideal coefficients, with D scaled to s^2 C1 C2
def coefficients(connection, output, sign, inputs, gains):
    s = POINTS[:3]
    vandermonde = np.stack([s**2, s, np.ones(3)], axis=1)
    d = np.linalg.solve(vandermonde, np.linalg.det(matrices(connection, s, gains)))
    d *= C1 * C2 / d[0]
    currents = outputs(connection, gains, s)
    result = {"D": d}
    for name, node in inputs.items():
        result[name] = np.linalg.solve(vandermonde, sign * currents[:, output, node] * (vandermonde @ d))
    return result


def verdict(value, terms, swapped_terms):
    """How the coefficient's value follows from the printed terms: as printed, or with some terms swapped or negated."""
    if not terms:
        return "as printed (none)" if abs(value) < 1e-9 else f"not in Tab. 3 ({value.real:+.4g})"
    for sign in (1, -1):
        for swaps in itertools.product((False, True), repeat=len(terms)):
            total = sum(swapped[1] if swap else term[1] for term, swapped, swap in zip(terms, swapped_terms, swaps))
            if np.isclose(value, sign * total, rtol=1e-9, atol=1e-12):
                notes = [f"alpha_bp for alpha_bn in {term[0]}" for term, swap in zip(terms, swaps) if swap]
                notes += ["opposite sign"] if sign < 0 else []
                return ", ".join(notes) or "as printed"
    return "differs"


def compare(table, connection, output, sign, inputs):
    values = coefficients(connection, output, sign, inputs, SKEWED)
    printed = table(SKEWED)
    swapped = table(dict(SKEWED, alpha_bn=SKEWED["alpha_bp"], alpha_bp=SKEWED["alpha_bn"]))
    rows = []
    for key in ["D", *inputs]:
        for power in range(3):
            rows.append((f"{key} s^{2 - power}", verdict(values[key][power], printed[key][power], swapped[key][power])))
    return [row for row in rows if row[1] != "as printed (none)"]


def label(connection, output, sign, inputs):
    r1, r2, y, z = connection
    parts = [f"R1 on {NODES[r1]}", f"R2 on {NODES[r2]}"]
    parts += [f"{name} on {Y_PLACES[place]}" for name, place in zip(Y_NAMES, y)]
    parts += [f"{name} on {Z_PLACES[place]}" for name, place in zip(Z_NAMES, z)]
    copy = " copy" if z[output] < 4 else ""
    driven = ", ".join(f"{name} into {NODES[node]}" for name, node in inputs.items())
    return f"  {', '.join(parts)}\n    output {Z_NAMES[output]}{copy} (sign {sign:+d}), {driven}"


def report(name, equation, table):
    print(name)
    found = [(connection, *match) for connection in candidates(equation) for match in matches(connection, equation)]
    print(f"  {len(found)} connections, each choice of output and input nodes counted, give the equation "
          "with the ideal matrix")
    if not found:
        return False

    scored = []
    for entry in found:
        rows = compare(table, *entry)
        differs = sum(text == "differs" or text.startswith("not in") for _, text in rows)
        notes = sum(text.count("alpha_bp for") + text.count("opposite") for _, text in rows)
        scored.append((differs, notes, entry, rows))
    best = min(row[:2] for row in scored)
    print(f"  nearest to Tab. 3: {best[0]} coefficient(s) differ, {best[1]} label swap(s) or sign(s)")
    for differs, notes, entry, rows in scored:
        if (differs, notes) == best:
            print(label(*entry))
            for coefficient, text in rows:
                print(f"    {coefficient}: {text}")
    return True


if __name__ == "__main__":
    print("# generated by benches/proof/connections.py")
    done = [report("Fig. 3a, equation (4)", equation_4, table_3a), report("Fig. 3b, equation (6)", equation_6, table_3b)]
    sys.exit(0 if all(done) else 1)
