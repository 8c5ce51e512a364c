"""ngspice runs for the benches"""

import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "deskew.limits.toml"

# Parents are included by the decks, since signoff lists only the leaf cells.
PARENTS = ["vcdl", "det_pd", "deskew_analog"]

# A failed measure is not a failed run: the bench that reads it finds its value missing.
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)(?!:\s+measure\b)|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                     r"could not find", re.I | re.M)


# the last field of a transient line with a maximum step
TRAN_STEP = re.compile(r"(?im)^(tran\s+\S+\s+\S+\s+\S+\s+)(?!uic\b)\S+(\s+uic)?[ \t]*$")


class SimulationError(RuntimeError):
    pass


def set_max_step(deck, step):
    """The deck with the maximum step of its one transient line replaced; any other deck fails."""
    text, count = TRAN_STEP.subn(lambda match: f"{match.group(1)}{step:g}{match.group(2) or ''}", deck)
    if count != 1:
        raise SimulationError(f"the deck has {count} transient lines with a maximum step, not one")
    return text


def corner_table(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner {name}; the corners are {', '.join(corners)}")
    return corners[name]


def hand_header(name):
    """The model and parameter lines of a corner, for runs outside signoff."""
    corner = corner_table(name)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def leaf_files():
    return sorted(path for path in (ROOT / "spice").glob("*.sp") if path.stem not in PARENTS)


def parent_lines():
    paths = [ROOT / "spice" / f"{name}.sp" for name in PARENTS]
    return [f'.include "{path}"' for path in paths if path.exists()]


def write_whole(path, text):
    """Write a file that ngspice runs of other workers may be reading, so they see the old or the new text whole."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


class Setup:
    """Where a bench's decks find their header and cells: signoff's files, or the hand-made ones."""

    def __init__(self, folder=None, corner="tt"):
        if os.environ.get("SIGNOFF_HEADER"):
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.env = dict(os.environ)
        else:
            self.folder = Path(folder or ROOT / "build" / "hand" / corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = hand_header(corner)
            self.cells = "\n".join(path.read_text() for path in leaf_files())
            self.corner = corner
            table = corner_table(corner)
            self.vdd, self.temp = float(table["vdd"]), float(table["temp"])
            pdk = os.environ.get("PDK_ROOT", "")
            write_whole(self.folder / ".spiceinit",
                f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
            self.env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        self.env["OMP_NUM_THREADS"] = "1"
        write_whole(self.folder / "cells.spice", self.cells)

    def deck(self, title, body, parents=True):
        lines = [f"* {title}", self.header, f'.include "{self.folder / "cells.spice"}"']
        lines += parent_lines() if parents else []
        return "\n".join(lines + [body, ".end", ""])

    def run(self, name, title, body, parents=True):
        """Run one deck in the bench's folder; return the log. Any ngspice failure raises.

        The run's own CPU time is read when it is reaped, so that runs made by several threads at
        once are each charged only their own; a thread that reads cpu_seconds keeps its own copy
        of the setup."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(title, body, parents))
        with tempfile.TemporaryFile() as output, tempfile.TemporaryFile() as errors:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder, env=self.env,
                                       stdin=subprocess.DEVNULL, stdout=output, stderr=errors)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            text = read_back(output) + read_back(errors)
        log.write_text(text)
        seconds = usage.ru_utime + usage.ru_stime
        self.cpu_seconds = seconds
        print(f"    {name}: {seconds:.1f} s CPU", flush=True)
        check_log(text, process.returncode, log)
        return text

    def run_stepped(self, name, title, body_at, steps, parents=True):
        """Run body_at(step) at each largest step in turn, moving on only from a time step too small.

        Returns the log, the CPU of every try and the step that ran."""
        cpu = 0.0
        for step in steps:
            try:
                text = self.run(name, title, body_at(step), parents)
            except SimulationError:
                cpu += self.cpu_seconds
                log = (self.folder / f"{name}.log").read_text().lower()
                if "timestep too small" not in log or step == steps[-1]:
                    raise
                print(f"    {name} stopped at a {step * 1e12:g} ps step, repeating with a shorter one", flush=True)
            else:
                return text, cpu + self.cpu_seconds, step
        raise SimulationError(f"{name}: no step to run at")


def read_back(stream):
    """The whole text written to a temporary file."""
    stream.seek(0)
    return stream.read().decode(errors="replace")


def check_log(text, returncode, where="ngspice"):
    """ngspice can abort with exit code 0, so the log is read as well."""
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}; see {where}")
    if match := FAILURE.search(text):
        raise SimulationError(f"ngspice failed: {match.group(0).strip()}; see {where}")
    if "Transient solution failed" in text or "run simulation(s) aborted" in text:
        raise SimulationError(f"ngspice transient failed; see {where}")
