"""Biquad decks: their power-up and its check, and the ac bench's lone passives."""

import re
import subprocess
from pathlib import Path

import pytest

from barnacle.blocks import biquad
from barnacle.primitives import parse_name

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "biquad"
POWER_UP = BENCHES / "power_up.inc"
OP_CHECK = BENCHES / "op_check.inc"
STANDIN = ROOT / "tests" / "cases" / "operating_point_standin.sp"
DEFAULTS = {"vdd": 1.2, "v_in": 0.6, "v_a": 0.6, "v_b": 0.6, "i_dd": 55e-6}


def run_check(tmp_path, text=None, **values):
    """op_physical from ngspice on the stand-in, or None where the check printed none."""
    params = {**DEFAULTS, **values}
    deck = text if text is not None else STANDIN.read_text()
    deck = re.sub(r"^\.param .*$", ".param " + " ".join(f"{k}={v!r}" for k, v in params.items()), deck,
                  count=1, flags=re.M)
    deck = deck.replace("POWER_UP", str(POWER_UP)).replace("OP_CHECK", str(OP_CHECK))
    path = tmp_path / "standin.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    found = re.findall(r"^op_physical = (\S+)$", result.stdout, flags=re.M)
    return float(found[-1]) if found else None


def test_standin_in_the_middle_is_physical(tmp_path):
    assert run_check(tmp_path) == 1


@pytest.mark.parametrize("node", ["v_in", "v_a", "v_b"])
@pytest.mark.parametrize("value, physical", [(-0.051, 0), (-0.049, 1), (1.251, 0), (1.249, 1)])
def test_nodes_just_past_the_rails(tmp_path, node, value, physical):
    assert run_check(tmp_path, **{node: value}) == physical


@pytest.mark.parametrize("value, physical", [(-1e-9, 0), (1e-9, 1), (0.999e-3, 1), (1.001e-3, 0)])
def test_supply_current_limits(tmp_path, value, physical):
    assert run_check(tmp_path, i_dd=value) == physical


def test_rails_follow_the_supply(tmp_path):
    assert run_check(tmp_path, vdd=1.08, v_b=1.125) == 1
    assert run_check(tmp_path, vdd=1.08, v_b=1.135) == 0


def test_missing_node_prints_no_verdict(tmp_path):
    text = STANDIN.read_text().replace("Vb b vss {v_b}\n", "")
    assert run_check(tmp_path, text=text) is None


def test_missing_check_file_prints_no_verdict(tmp_path):
    text = STANDIN.read_text().replace("OP_CHECK", str(tmp_path / "absent.inc"))
    assert run_check(tmp_path, text=text) is None


def deck_text(name):
    return (BENCHES / name).read_text()


@pytest.mark.parametrize("name", ["ac.sp", "conditions.sp", "offset.sp", "pm.sp", "recover.sp", "settle.sp",
                                  "supply.sp", "thd.sp", "zout.sp", "sat.sp", "noise.sp", "startup.sp"])
def test_every_deck_checks_its_operating_point(name):
    text = deck_text(name)
    power_up = ".endc\n.include $ROOT/benches/biquad/power_up.inc\n.control\n"
    check = ".endc\n.include $ROOT/benches/biquad/op_check.inc\n.control\n"
    assert text.count(power_up) == 1 and text.count(check) == 1
    first_analysis = re.search(r"^\s*(ac|tran|op|optran|noise|show)\b", text, flags=re.M)
    first_figure = re.search(r"^\s*(meas|fourier|echo (?!op_)\S+ = |echo begin operating points)", text, flags=re.M)
    assert text.index(power_up) < first_analysis.start()
    assert text.index(check) < first_figure.start()


def test_lone_passives_are_drawn_as_the_filter_has_them():
    text = deck_text("ac.sp")
    bars = re.findall(r"^Xr_bar\d+ \S+ \S+ 0 sky130_fd_pr__res_xhigh_po_(\S+) l=(\S+) mult=1e6$", text, flags=re.M)
    units = re.findall(r"^Xc_unit\d+ c 0 sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+) mult=1e6$", text, flags=re.M)
    _, resistor = parse_name(biquad.Filter().resistors)
    _, capacitor = parse_name(biquad.Filter().capacitors)
    assert resistor["connection"] == "series"
    assert bars == [(f"{resistor['w']:g}".replace(".", "p"), f"{resistor['l']:g}")] * resistor["units"]
    assert units == [(f"{capacitor['w']:g}", f"{capacitor['l']:g}")] * capacitor["units"][0]


def start_check():
    """The lines of the thd deck that hold a transient's first point to the checked operating point."""
    lines = deck_text("thd.sp").splitlines()
    first = lines.index("let start_mv = 1e3*abs(v(in)[0] - $op_in_v)")
    return "\n".join(lines[first:first + 4])


@pytest.mark.parametrize("shift, physical", [(0.9e-3, 1), (1.1e-3, 0), (-1.1e-3, 0)])
def test_transient_start_just_past_its_limit(tmp_path, shift, physical):
    # the checked voltage of node b is moved, so the stand-in's transient starts that far from it
    text = STANDIN.read_text().replace(".end\n", f""".control
set op_b_v = {0.6 + shift!r}
tran 1n 10n
{start_check()}
.endc
.end
""")
    assert run_check(tmp_path, text=text) == physical


def test_every_transient_from_the_operating_point_is_held_to_it():
    for name, count in (("thd.sp", 1), ("settle.sp", 1), ("recover.sp", 1)):
        assert deck_text(name).count("let op_physical = $op_physical & (start_mv le 1)") == count, name
