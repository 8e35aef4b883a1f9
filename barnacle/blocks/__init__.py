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
    return conveyor(name) is not None


def schematic(name):
    from barnacle.blocks import fdccii

    design = conveyor(name)
    if design is None:
        raise ParameterError("name", f"{name!r} names no block")
    return fdccii.schematic(design)
