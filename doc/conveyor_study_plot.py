"""Supply against THD and against the 40-sample count, one point an attempt, from the study's results."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from barnacle.sizing.conveyor_study import RESULTS, read_results  # noqa: E402


def number(line, column):
    value = line[column]
    if value == "none":
        return None
    return float(value)


def points(lines, column):
    """(supply, figure, attempt) for every attempt that has both; the supply is the largest at 1.2 V."""
    found = []
    for line in lines:
        supply, figure = number(line, "idd_max"), number(line, column)
        if supply is not None and figure is not None:
            found.append((supply, figure, line["attempt"]))
    if not found:
        raise SystemExit(f"no attempt has both idd_max and {column}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", default=RESULTS)
    parser.add_argument("--out", default="doc/conveyor_study.png")
    args = parser.parse_args(argv)
    lines = read_results(args.results)

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4), constrained_layout=True)
    for axis, column, label, limit in (
        (left, "thd_worst", "worst BP THD of tt 1.2 V, ss 1.08 V, ff 1.2 V (%)", 1.0),
        (right, "mc_pass", "samples passing f0 and Q, of 40 at ss 1.08 V", 38),
    ):
        if column == "thd_worst":
            for line in lines:
                values = [number(line, name) for name in ("thd_tt", "thd_ss", "thd_ff")]
                line["thd_worst"] = "none" if None in values else str(max(values))
        for supply, value, name in points(lines, column):
            axis.plot(supply, value, "o", color="tab:blue")
            axis.annotate(name, (supply, value), textcoords="offset points", xytext=(4, 4), fontsize=8)
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axis.axvline(60, color="tab:red", linestyle="--", linewidth=1)
        axis.set_xlabel("supply current, largest at the 1.2 V corners (uA)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    left.set_yscale("log")
    figure.savefig(args.out, dpi=120)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
