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
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return list(data.get("library", {}).get("cells", []))


def build(name, out):
    if blocks.is_block(name):
        # a block's layout is not drawn yet, so only its schematic is written
        spice_path = out / "spice" / f"{name}.spice"
        spice_path.parent.mkdir(parents=True, exist_ok=True)
        spice_path.write_text(blocks.schematic(name))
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
            build(name, out)
        except primitives.ParameterError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        print(f"built {name} in {time.perf_counter() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
