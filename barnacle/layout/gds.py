"""Write a laygo2 Design to GDS through klayout.db, flat, with labelled pins."""

import numpy as np
import klayout.db as kdb
import laygo2
from laygo2.util import transform as tf

from barnacle.tech import gds_layer

DBU_UM = 0.001  # 1 nm database unit


def _box(xy, origin, transform, hextension=0, vextension=0):
    xy = np.sort(np.asarray(xy), axis=0)
    xy = xy + np.array([[-hextension, -vextension], [hextension, vextension]])
    xy = np.asarray(origin) + np.dot(xy, tf.Mt(transform).T)
    x0, x1 = sorted(int(v) for v in xy[:, 0])
    y0, y1 = sorted(int(v) for v in xy[:, 1])
    return kdb.Box(x0, y0, x1, y1)


def flatten(design):
    """Yield (layer name, purpose, kdb.Box, netname or None) for every shape."""
    for obj in design.elements.values():
        yield from _flatten(obj, (0, 0), "R0")


def _flatten(obj, origin, transform):
    if isinstance(obj, laygo2.object.physical.Pin):
        yield obj.layer[0], "pin", _box(obj.xy, origin, transform), obj.netname
    elif isinstance(obj, laygo2.object.physical.Rect):
        box = _box(obj.xy, origin, transform, obj.hextension, obj.vextension)
        yield obj.layer[0], obj.layer[1], box, None
    elif isinstance(obj, laygo2.object.physical.VirtualInstance):
        inner_origin = np.asarray(origin) + np.dot(np.asarray(obj.xy), tf.Mt(transform).T)
        inner_transform = tf.combine(obj.transform, transform)
        for element in obj.native_elements.values():
            yield from _flatten(element, inner_origin, inner_transform)
    elif isinstance(obj, (list, tuple)):
        for item in obj:
            yield from _flatten(item, origin, transform)
    else:
        raise TypeError(f"cannot write {type(obj).__name__} to GDS")


def to_layout(design, cellname=None):
    """Return a klayout.db Layout holding the design as one flat cell."""
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(cellname or design.cellname)
    indexes = {}
    labels = set()

    def layer_index(name, purpose):
        key = gds_layer(name, purpose)
        if key not in indexes:
            indexes[key] = layout.layer(kdb.LayerInfo(*key))
        return indexes[key]

    for name, purpose, box, netname in flatten(design):
        if box.width() == 0 or box.height() == 0:
            raise ValueError(f"zero-area {name} shape at {box}")
        cell.shapes(layer_index(name, purpose)).insert(box)
        if netname is not None:
            text = kdb.Text(netname, kdb.Trans(box.center().x, box.center().y))
            cell.shapes(layer_index(name, "label")).insert(text)
            labels.add(gds_layer(name, "label"))
    # merge drawn shapes; label layers hold texts only
    for key, index in indexes.items():
        if key in labels:
            continue
        region = kdb.Region(cell.shapes(index)).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    return layout


def write(design, path, cellname=None):
    layout = to_layout(design, cellname)
    layout.write(str(path))
    return path
