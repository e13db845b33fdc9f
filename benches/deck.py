#!/usr/bin/env python3
"""Deck bench in a simulation slot

Runs one plain deck on the header and netlist that signoff gives, through the
same runner as the command benches, and prints the figures that it names. The
run takes a simulation slot, so the mismatch samples of a deck share the cores
with the conversions, and a deck that another bench of the same sign-off run
has simulated (the model's mismatch seeds of clock_charge) is read, not run
again.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from simulation import ROOT, BenchError, simulate  # noqa: E402


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the deck, from the project's root")
    parser.add_argument("figures", nargs="+", help="the names that the deck prints and the rows read")
    args = parser.parse_args(argv)

    path = ROOT / args.deck
    try:
        figures = simulate(path.stem, path.read_text(), args.figures)
    except (BenchError, OSError) as error:
        print(f"{args.deck}: {error}", file=sys.stderr)
        return 1
    for name in args.figures:
        print(f"{name} = {figures[name]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
