import io
import sys

import pytest

from barnacle.sizing import study


def test_config_takes_the_fdccii_decks():
    text = study.config_text("build/study/attempt1")
    assert 'schematic = "build/study/attempt1/{cell}.spice"' in text
    assert 'include = "signoff/fdccii.limits.toml"' in text
    for bench in study.BENCHES:
        assert f'deck = "benches/fdccii/{bench}.sp"' in text


def test_config_without_a_bench_is_refused(tmp_path):
    config = tmp_path / "fdccii.toml"
    config.write_text('include = "x.toml"\n[[bench]]\nname = "supply"\ndeck = "supply.sp"\n')
    with pytest.raises(SystemExit, match="no bench xport, gains, zout"):
        study.config_text("folder", config)
    (tmp_path / "garbled.toml").write_text("include = \n")
    with pytest.raises(Exception):
        study.config_text("folder", tmp_path / "garbled.toml")


def python(code):
    return [sys.executable, "-c", code]


def test_run_keeps_a_missed_row():
    log = io.StringIO()
    study.run(python("print('supply tt_1v20: idd_ua=56.6'); raise SystemExit(1)"), "supply", log)
    assert "idd_ua=56.6" in log.getvalue()


@pytest.mark.parametrize("code", [
    "print('supply tt_1v20: idd_ua=56.6'); raise SystemExit(2)",
    "print('no figure here')",
    "print('xport tt_1v20: zx_a_ohm=1793')",
    "print('supply ss_1v08: ngspice: Error: RHS \"a = b\" invalid'); raise SystemExit(1)",
])
def test_run_refuses_an_error_or_no_figure(code):
    with pytest.raises(SystemExit):
        study.run(python(code), "supply", io.StringIO())
