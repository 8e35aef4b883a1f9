import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "side_by_side"
sys.path.insert(0, str(ROOT / "benches" / "biquad"))
import side_by_side  # noqa: E402

LIMITS = str(CASES / "limits.toml")


def run(transistor, ideal, tmp_path):
    out = tmp_path / "table.md"
    side_by_side.main([str(CASES / transistor), str(CASES / ideal), "--config", LIMITS, "--out", str(out)])
    return out.read_text()


# bad input
def test_missing_file_is_named(tmp_path):
    with pytest.raises(SystemExit, match=r"absent/spec/values.csv: no such file"):
        run("transistor", "absent", tmp_path)


def test_missing_configuration_is_named(tmp_path):
    with pytest.raises(SystemExit, match="nothing.toml: no such configuration"):
        side_by_side.spec_rows(tmp_path / "nothing.toml")


def test_garbled_value_is_refused(tmp_path):
    with pytest.raises(SystemExit, match=r"line 3: row f0_ratio at tt_1v08 has the value '0.96x'"):
        run("garbled", "ideal", tmp_path)
    assert not (tmp_path / "table.md").exists()


def test_missing_column_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no column value"):
        run("transistor", "no_value_column", tmp_path)


def test_row_outside_the_configuration_is_refused():
    rows = side_by_side.spec_rows(LIMITS)
    with pytest.raises(SystemExit, match="the ideal run has a row gain_db"):
        side_by_side.table(rows, [], [("gain_db", "tt_1v20", 40.0)])


# worst value, whichever comes first
@pytest.mark.parametrize("entry, low, high, expected", [
    ({"max": 60}, 48.0, 57.0, 57.0),
    ({"min": 1}, 1.2, 3.5, 1.2),
    ({"min": 0.95, "max": 1.05}, 0.96, 1.045, 1.045),
    ({"min": 0.95, "max": 1.05}, 0.955, 1.03, 0.955),
])
def test_worst_in_either_order(entry, low, high, expected):
    first = side_by_side.worst(entry, [(low, "a"), (high, "b")])
    second = side_by_side.worst(entry, [(high, "b"), (low, "a")])
    assert first == second
    assert first[0] == expected


# checked by hand against the case files
def test_table(tmp_path):
    assert run("transistor", "ideal", tmp_path) == (
        "| Row | Limit | Transistor | Where | Ideal | Where |\n"
        "|---|---|---|---|---|---|\n"
        "| supply_current | at most 60 uA | 57.125 | ff_1v20 | 1 | tt_1v20 |\n"
        "| f0_ratio | at least 0.95, at most 1.05 | 0.9625 | tt_1v08 | 1.0002 | tt_1v20 |\n"
        "| zout_bp | at least 1 MOhm | 1.85 | ss_1v08 | not measured |  |\n"
        "| mc_f0_q | at least 0.95 | 0.975 | ss_1v08, mean of 40 samples | 1 | tt_1v08, mean of 40 samples |\n"
        "| lp_offset | at most 100 nA (stretch) | -12.5 | tt_1v20 | 5.2e-09 | tt_1v20 |\n"
    )
