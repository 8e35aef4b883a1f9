"""Write the primitives' testbenches for every swept cell of a configuration.

    python benches/primitives/generate.py signoff/primitives.toml OUTDIR
"""

import importlib
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
sys.path.insert(0, str(HERE))

from barnacle.build import cells_of  # noqa: E402
from barnacle.primitives import parse_name  # noqa: E402

DECKS = ["mirror", "pair", "follower", "resistor", "mim", "bank"]


def main(argv):
    config, out = argv[1], Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    parsed = [(name, parse_name(name)) for name in cells_of(config)]
    for deck in DECKS:
        module = importlib.import_module(deck)
        cells = [(name, params) for name, (primitive, params) in parsed if primitive == module.PRIMITIVE]
        (out / f"{deck}.sp").write_text(module.deck(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
