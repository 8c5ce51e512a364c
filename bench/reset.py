"""Reset test of the logic in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "bench" / "reset_tb.sv"
CHECK = re.compile(r"^check (\S+) (\w+) ([01xzXZ]+)$")


class ResetError(RuntimeError):
    pass


def unknown_bits(lines):
    """Output bits that read x or z in any check, as a sorted list of 'name[bit]'.

    Raises ResetError when a line is not understood, when there are no checks, or when the run did not finish.
    """
    unknown = set()
    checks = 0
    finished = False
    for line in lines:
        line = line.strip()
        if not line or line.startswith("VCD info"):
            continue
        if line == "done":
            finished = True
            continue
        match = CHECK.match(line)
        if not match:
            raise ResetError(f"unparsed line from the testbench: {line!r}")
        _, name, value = match.groups()
        checks += 1
        for bit, digit in enumerate(reversed(value)):
            if digit in "xzXZ":
                unknown.add(f"{name}[{bit}]")
    if not checks:
        raise ResetError("the testbench printed no checks")
    if not finished:
        raise ResetError("the testbench did not finish")
    return sorted(unknown)


def simulate(rtl, build):
    """Build the testbench with the design in Icarus, run it, and return its output lines."""
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_tb.vvp"
    for tool in ("iverilog", "vvp"):
        if subprocess.run(["which", tool], capture_output=True).returncode:
            raise ResetError(f"missing tool: {tool}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(TESTBENCH), str(rtl)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise ResetError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
    (build / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise ResetError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return ran.stdout.splitlines()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "deskew_ctrl.sv")
    parser.add_argument("--build", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset")))
    args = parser.parse_args()

    print(f"reset test of {args.rtl.name} in Icarus, inputs unknown in reset, then every output after release")
    try:
        unknown = unknown_bits(simulate(args.rtl, args.build))
    except ResetError as error:
        print(f"error: {error}")
        return 1
    for name in unknown:
        print(f"unknown: {name}")
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
