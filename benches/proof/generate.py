"""Write the proof decks, by default over the committed ones in benches/proof.

    python benches/proof/generate.py [OUTDIR]
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from barnacle.proof.benches import BENCHES, deck  # noqa: E402


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else HERE
    out.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        (out / f"{bench.name}.sp").write_text(deck(bench))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
