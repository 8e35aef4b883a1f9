"""Blocks composed from the primitives, found by cell name."""

from barnacle.primitives.base import ParameterError


def conveyor(name):
    """The chosen conveyor with the outputs that a block name asks for."""
    from barnacle.blocks import fdccii
    from barnacle.sizing.conveyor import chosen

    design = chosen()
    for outputs in (fdccii.OUTPUTS, [o for o in fdccii.OUTPUTS if o != "ZAP"]):
        candidate = design.with_outputs(outputs)
        if fdccii.cell_name(candidate) == name:
            return candidate
    return None


def is_block(name):
    return name == "biquad" or conveyor(name) is not None


def schematic(name, ideal=False):
    """The block's netlist; ideal puts the Verilog-A matrix in place of the conveyor, for the filter only."""
    from barnacle.blocks import biquad, fdccii

    if name == "biquad":
        design = biquad.Filter()
        return biquad.schematic(design.ideal() if ideal else design)
    design = conveyor(name)
    if design is None:
        raise ParameterError("name", f"{name!r} names no block")
    if ideal:
        raise ParameterError("conveyor", f"{name} has no ideal form; only the biquad has")
    return fdccii.schematic(design)
