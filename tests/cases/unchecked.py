"""Files the GDS checks must refuse: no GDS, part of one, or a cell with nothing to check."""

import random

import klayout.db as kdb

from barnacle.tech import LAYERS


def write_garbled(path, size=4096, seed=7):
    path.write_bytes(random.Random(seed).randbytes(size))
    return path


def write_truncated(path, source):
    data = source.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def write_metal_only(path):
    """One labelled met1 wire: no device and no tap."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("EMPTY")
    cell.shapes(layout.layer(*LAYERS["met1"]["drawing"])).insert(kdb.Box(0, 0, 1000, 300))
    cell.shapes(layout.layer(*LAYERS["met1"]["label"])).insert(kdb.Text("VSS", kdb.Trans(500, 150)))
    layout.write(str(path))
    return path
