"""Run a plain block deck by hand at one corner"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import ROOT, Setup, SimulationError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run a block deck with the kit's models and every subcircuit of spice/.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args()

    path = Path(args.deck)
    lines = path.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    folder = args.folder or ROOT / "build" / "hand" / args.corner / path.stem
    setup = Setup(folder, args.corner)

    print(f"running {path.name} at {args.corner} in {setup.folder}")
    try:
        text = setup.run(path.stem, lines[0].lstrip("* "), body)
    except SimulationError as error:
        print(f"failed: {error}")
        return 1
    print("\n".join(line for line in text.split("\n") if "=" in line and not line.startswith(("*", "Note"))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
