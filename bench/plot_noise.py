"""Phase noise of the spine by source"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CSV = ROOT / "build" / "noise" / "tt" / "phase_noise.csv"
DEFAULT_PNG = ROOT / "doc" / "plots" / "phase_noise.png"


def read_table(path):
    """Offsets and each source's phase noise from the noise bench's CSV; a missing or garbled file raises."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "offset_hz" or len(rows[0]) < 3:
        raise ValueError(f"{path} is not a phase-noise table")
    names = [name.removesuffix("_dbc_hz") for name in rows[0][1:]]
    columns = {name: [] for name in ["offset_hz", *names]}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names) + 1:
            raise ValueError(f"{path}, line {number}: {len(row)} fields for {len(names) + 1} columns")
        for name, field in zip(columns, row):
            columns[name].append(float(field))
    return columns


def main():
    parser = argparse.ArgumentParser(description="Draw the spine's phase noise by source from the noise bench's CSV.")
    parser.add_argument("--csv", default=str(DEFAULT_CSV))
    parser.add_argument("--out", default=str(DEFAULT_PNG))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        table = read_table(args.csv)
    except (OSError, ValueError) as error:
        print(f"failed: {error}")
        return 1

    # draw each source and the total
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    offsets = table.pop("offset_hz")
    for name, values in table.items():
        axes.semilogx(offsets, values, linewidth=2.0 if name == "total" else 1.2,
                      color="black" if name == "total" else None, label=name)
    axes.set_xlabel("Offset from the 3.2 GHz carrier (Hz)")
    axes.set_ylabel("Phase noise (dBc/Hz)")
    axes.set_title(f"Spine phase noise by source, {args.corner}, estimate from .noise and ISF")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()

    # save a small PNG
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out} from {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
