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
