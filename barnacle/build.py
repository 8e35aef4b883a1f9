"""Build the GDS, SPICE and centroid views of every cell in a signoff configuration.

    python -m barnacle.build signoff/primitives.toml [--out build] [--cell NAME ...]
"""

import argparse
import json
import sys
import time
import tomllib
from pathlib import Path

from barnacle import blocks, primitives
from barnacle.layout import gds


def cells_of(config):
    """The cells of [library] cells."""
    return list(read(config).get("library", {}).get("cells", []))


def read(config):
    with open(config, "rb") as handle:
        return tomllib.load(handle)


def conveyor_of(config):
    """[vars] conveyor: "ideal" builds the filter around the Verilog-A matrix, into spice/ideal/."""
    value = read(config).get("vars", {}).get("conveyor", "transistor")
    if value not in ("transistor", "ideal"):
        raise primitives.ParameterError("conveyor", f"{value!r} is neither transistor nor ideal")
    return value


def build(name, out, conveyor="transistor"):
    if blocks.is_block(name):
        # a block's layout is not drawn yet, so only its schematic is written
        folder = out / "spice" / ("ideal" if conveyor == "ideal" else "")
        spice_path = folder / f"{name}.spice"
        spice_path.parent.mkdir(parents=True, exist_ok=True)
        spice_path.write_text(blocks.schematic(name, ideal=conveyor == "ideal"))
        return None
    cell = primitives.from_name(name)
    gds_path = out / "gds" / f"{name}.gds"
    spice_path = out / "spice" / f"{name}.spice"
    centroid_path = out / "centroids" / f"{name}.json"
    for path in (gds_path, spice_path, centroid_path):
        path.parent.mkdir(parents=True, exist_ok=True)
    gds.write(cell.design, gds_path)
    spice_path.write_text(cell.spice())
    centroid_path.write_text(json.dumps({"cell": name, "centroids_um": cell.centroids}, indent=1) + "\n")
    return cell


def _drawn_with(cell, feature):
    return cell.common_centroid if feature == "common-centroid" else cell.rings > 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cell", action="append", help="build only these cells")
    parser.add_argument("--list", action="store_true", help="print the swept cells and build nothing")
    parser.add_argument("--drawn-with", choices=["common-centroid", "rings"],
                        help="with --list, only the cells whose generator draws these")
    args = parser.parse_args(argv)
    names = args.cell or cells_of(args.config)
    if args.list:
        if args.drawn_with:
            names = [name for name in names
                     if not blocks.is_block(name) and _drawn_with(primitives.from_name(name), args.drawn_with)]
        print("\n".join(names))
        return 0
    out = Path(args.out)
    for name in names:
        start = time.perf_counter()
        try:
            # only a block reads the configuration's conveyor, so a primitive builds with any config name
            conveyor = conveyor_of(args.config) if blocks.is_block(name) else "transistor"
            build(name, out, conveyor)
        except primitives.ParameterError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        print(f"built {name} in {time.perf_counter() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
