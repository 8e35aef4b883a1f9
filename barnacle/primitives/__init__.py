"""barnacle's primitives, found by cell name.

Each module turns one parameter set into a laygo2 design, a SPICE subcircuit
with the same devices and sizes, and the list of device centroids. Sizes are
given in um and drawn in nm. A module names its cells by PATTERN, reads a name
back with parse() and draws with build().
"""

import importlib

from barnacle.primitives.base import Cell, ParameterError  # noqa: F401

KINDS = ["mirror", "pair", "follower", "resistor", "mim", "ring", "bank"]


def module(kind):
    return importlib.import_module(f"barnacle.primitives.{kind}")


def parse_name(name):
    """(kind of primitive, its keyword parameters) from a sweep name."""
    for kind in KINDS:
        match = module(kind).PATTERN.fullmatch(name)
        if match:
            return kind, module(kind).parse(match)
    raise ParameterError("name", f"{name!r} names no primitive")


def from_name(name):
    """Build the cell that a sweep name describes."""
    kind, params = parse_name(name)
    return module(kind).build(**params)
