"""Run a plain block deck by hand at one corner"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import ROOT, Setup, SimulationError  # noqa: E402


def parse_params(words):
    """NAME=VALUE words as a dict; a word without a name or a value raises."""
    params = {}
    for word in words or []:
        name, _, value = word.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", name.strip()) or not value.strip():
            raise ValueError(f"--param takes NAME=VALUE, not {word!r}")
        params[name.strip()] = value.strip()
    return params


def shift_header(header, temp=None, vdd=None, params=None):
    """The corner's header with its temperature, supply or parameters replaced."""
    lines = header.rstrip("\n").split("\n")
    wanted = dict(params or {})
    if vdd is not None:
        wanted["vdd"] = vdd
    if temp is not None:
        found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
        if not found:
            raise SimulationError("the header has no .temp line")
        for index in found:
            lines[index] = f".temp {temp}"

    # replace a parameter where the header sets it, else add it
    for name, value in wanted.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=", re.I)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        for index in found:
            lines[index] = f".param {name}={value}"
        if not found:
            lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def run_deck(deck, corner="tt", folder=None, temp=None, vdd=None, params=None):
    """Run one block deck; return (setup, log text). A failed simulation raises SimulationError."""
    path = Path(deck)
    lines = path.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    setup = Setup(folder or ROOT / "build" / "hand" / corner / path.stem, corner)
    if temp is not None or vdd is not None or params:
        setup.header = shift_header(setup.header, temp, vdd, params)
        setup.temp = float(temp) if temp is not None else setup.temp
        setup.vdd = float(vdd) if vdd is not None else setup.vdd
    text = setup.run(path.stem, lines[0].lstrip("* "), body)
    return setup, text


def main():
    parser = argparse.ArgumentParser(description="Run a block deck with the kit's models and every subcircuit of spice/.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V in place of the corner's")
    parser.add_argument("--param", action="append", metavar="NAME=VALUE", help="set a parameter, e.g. rscale=1.15")
    args = parser.parse_args()

    try:
        params = parse_params(args.param)
    except ValueError as error:
        parser.error(str(error))
    path = Path(args.deck)
    shifts = [f"temp {args.temp}"] * (args.temp is not None) + [f"vdd {args.vdd}"] * (args.vdd is not None)
    shifts += [f"{name} {value}" for name, value in params.items()]
    where = args.corner + (f" with {', '.join(shifts)}" if shifts else "")

    print(f"running {path.name} at {where}")
    try:
        setup, text = run_deck(path, args.corner, args.folder, args.temp, args.vdd, params)
    except SimulationError as error:
        print(f"failed: {error}")
        return 1
    print(f"ran in {setup.folder}, {setup.cpu_seconds:.1f} s of CPU")
    print("\n".join(line for line in text.split("\n") if "=" in line and not line.startswith(("*", "Note"))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
