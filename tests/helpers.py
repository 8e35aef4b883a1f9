"""Assertions that several test files share."""

import pytest

from barnacle import build
from barnacle.primitives import ParameterError


def assert_refused(name, parameter, out):
    """Building name stops with an error that names parameter, and writes nothing into out."""
    with pytest.raises(ParameterError) as error:
        build.build(name, out)
    assert error.value.parameter == parameter
    assert str(error.value).startswith(parameter + ":")
    assert list(out.iterdir()) == []


def assert_check_refused(module, path, capsys, reason, never=()):
    """module.check refuses path with reason, and its command line exits 2 without a verdict."""
    with pytest.raises(module.CheckError, match=reason):
        module.check(path)
    assert module.main([str(path)]) == 2
    output = capsys.readouterr().out
    assert "ERROR, not checked" in output
    for text in ("pass", *never):
        assert text not in output
