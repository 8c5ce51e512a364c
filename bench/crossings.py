"""Block benches at crossed corners"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "deskew.toml"
TABLE = ROOT / "doc" / "crossings.csv"
PYTHON = ROOT / ".venv" / "bin" / "python"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Crossing:
    name: str
    corner: str
    temp: float | None = None
    vdd: float | None = None
    params: dict = field(default_factory=dict)

    def shifts(self):
        """The corner's settings that this crossing replaces, as NAME=VALUE words."""
        settings = {"temp": self.temp, "vdd": self.vdd} | self.params
        return [f"{name}={value:g}" for name, value in settings.items() if value is not None]


@dataclass
class Bench:
    name: str
    cells: list
    deck: str | None = None
    signoff: bool = False


CROSSINGS = [
    Crossing("slow_cold", "ss", temp=0, vdd=0.665),
    Crossing("fast_hot_low_supply", "ff", temp=105, vdd=0.665),
    Crossing("fast_high_passives", "ff", params={"rscale": 1.15, "cscale": 1.15}),
    Crossing("slow_low_passives", "ss", params={"rscale": 0.85, "cscale": 0.85}),
]

# Each cell is covered by the shortest bench that exercises it. The gate bench covers rx and
# vcdl_stage as well, since it must run for obuf anyway and is shorter than the line deck.
BENCHES = [
    Bench("bias_start", ["bias"], deck="bench/tb_bias_start.sp"),
    Bench("lf", ["lf"], deck="bench/tb_lf.sp"),
    Bench("div8", ["div8"], deck="bench/tb_div8.sp"),
    Bench("refmon", ["refmon"], deck="bench/tb_refmon.sp"),
    Bench("lockdet", ["lockdet"], deck="bench/tb_lockdet.sp"),
    Bench("wcomp", ["wcomp"], deck="bench/tb_wcomp.sp"),
    Bench("release", ["pet_pd", "net_pd", "pd_merge", "pd_release"], signoff=True),
    Bench("gate", ["rx", "vcdl_stage", "obuf"], deck="bench/tb_gate.sp", signoff=True),
    Bench("pump_deck", ["cp"], deck="bench/tb_pump.sp"),
    Bench("pump", ["cp_matched", "bias_banded"], signoff=True),
]

FIELDS = ["block", "bench", "crossing", "item", "value", "held", "worked", "note"]


@dataclass
class Outcome:
    bench: Bench
    crossing: Crossing
    ran: bool = True
    note: str = ""
    cpu_seconds: float = math.nan
    figures: dict = field(default_factory=dict)
    missing: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)

    def worked(self):
        return self.ran and not self.missing and all(map(math.isfinite, self.figures.values()))

    def lines(self):
        """Table lines of this run: a summary, then every figure and row. Nothing is dropped."""
        block = " ".join(self.bench.cells)
        head = [block, self.bench.name, self.crossing.name]
        state = "yes" if self.worked() else "failed"
        note = "; ".join(filter(None, [self.note, f"missing {', '.join(self.missing)}" if self.missing else ""]))
        if not note and state == "failed":
            note = "a figure is not a number"
        lines = [head + ["run", f"{self.cpu_seconds:.1f}", "", state, note]]
        for name, value in self.figures.items():
            lines.append(head + [name, f"{value:.6g}", "", "yes" if math.isfinite(value) else "failed",
                                 "" if math.isfinite(value) else "not a number"])
        lines += [head + [name, "", "", "failed", "missing"] for name in self.missing]
        for name, (value, held) in self.rows.items():
            text = "" if value is None or not math.isfinite(value) else f"{value:.6g}"
            lines.append(head + [f"row {name}", text, held, state, ""])
        return lines


def figure_patterns(deck_text):
    """Regular expressions of the names that a deck prints with echo or print, {$var} standing for any word."""
    names = []
    for line in deck_text.split("\n"):
        words = line.strip()
        if re.match(r"print\s", words, re.I):
            names += [word for word in words.split()[1:] if re.fullmatch(r"[A-Za-z_]\w*", word)]
        elif re.match(r"echo\s", words, re.I):
            # skip trace lines, which start with a label in place of a name = value pair
            said = words[4:].strip().strip('"')
            if re.match(r"[\w{}$]+\s*=", said):
                names += re.findall(r"([A-Za-z_{][\w{}$]*)\s*=", said)
    patterns = {}
    for name in names:
        parts = re.split(r"\{\$\w+\}|\$\w+", name)
        patterns.setdefault(name, re.compile(r"\w+".join(map(re.escape, parts)), re.I))
    return patterns


def parse_number(text):
    return float(text) if re.fullmatch(NUMBER, text) else math.nan


def log_values(text):
    """{name: last value} of every 'name = value' pair in a log, nan where the value is not a number."""
    found = {}
    for line in text.split("\n"):
        for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\S+)", line):
            found[name.lower()] = parse_number(value.rstrip(","))
    return found


def deck_figures(deck_text, log_text):
    """(figures, missing): the deck's printed figures found in its log, and the patterns never printed."""
    values = log_values(log_text)
    figures, missing = {}, []
    for source, pattern in figure_patterns(deck_text).items():
        hits = {name: value for name, value in values.items() if pattern.fullmatch(name)}
        if not hits:
            missing.append(source)
        figures.update(hits)
    return figures, missing


def row_limits(bench_name, config=CONFIG):
    """{row: (figure, min, max)} of the sign-off configuration's rows, with its included limits, that a bench feeds."""
    text = tomllib.loads(Path(config).read_text())
    rows = list(text.get("spec", []))
    if "include" in text:
        rows += tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])
    return {row["name"]: (row["figure"].split(".", 1)[1], row.get("min"), row.get("max"))
            for row in rows if row["figure"].split(".")[0] == bench_name}


def signoff_rows(bench_name, config=CONFIG):
    return list(row_limits(bench_name, config))


def judge_rows(bench_name, figures, config=CONFIG):
    """Rows judged here against their limits, for a signoff bench that ran by hand; a missing figure fails."""
    rows = {}
    for name, (figure, least, most) in row_limits(bench_name, config).items():
        value = figures.get(figure.lower(), math.nan)
        if not math.isfinite(value):
            rows[name] = (value, "failed")
            continue
        held = (least is None or value >= least) and (most is None or value <= most)
        rows[name] = (value, "yes" if held else "no")
    return rows


def signoff_summary(bench_name, output):
    """(figures, rows, fault) from the printout of signoff sim for one bench and one point."""
    figures, rows, fault = {}, {}, ""
    summaries = []
    for line in output.split("\n"):
        if match := re.match(r"row (\w+), ([^:]+): (.*)", line):
            value = re.match(NUMBER, match[3].strip())
            rows[match[1]] = (float(value[0]) if value else math.nan, "yes" if match[2].startswith("met") else "no")
        elif line.startswith(f"{bench_name} ") and ": " in line:
            summaries.append(line.split(": ", 1)[1].strip())
    if len(summaries) != 1:
        return figures, rows, f"expected one summary line of {bench_name}, found {len(summaries)}"
    pairs = [word.split("=", 1) for word in summaries[0].split(", ")]
    if not all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0]) for pair in pairs):
        return figures, rows, summaries[0][:200]
    # a name printed several times in one run comes as least..greatest
    for name, value in pairs:
        value = re.sub(r"\(sigma [^)]*\)$", "", value)
        if re.fullmatch(rf"{NUMBER}\.\.{NUMBER}", value):
            least, greatest = value.split("..")
            figures[f"{name} least"], figures[f"{name} greatest"] = parse_number(least), parse_number(greatest)
        else:
            figures[name] = parse_number(value)
    return figures, rows, fault


def first_cause(log_text):
    """The first line of an ngspice log that tells why a run stopped, or an empty string."""
    for line in log_text.split("\n"):
        if re.search(r"solution failed|timestep too small|singular matrix|gmin stepping failed|"
                     r"source stepping failed|no such vector|^\s*error\b", line, re.I):
            return line.strip().rstrip(" -")
    return ""


def run_child(command, log):
    """Run a command with its output in a file; return (exit status, CPU seconds of it and its children)."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        child = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    return child.returncode, usage.ru_utime + usage.ru_stime


def run_one(bench, crossing, folder, reread=False):
    """Run one bench at one crossing and read its figures, or only read those of the last run."""
    where = Path(folder) / crossing.name / bench.name
    where.mkdir(parents=True, exist_ok=True)
    outcome = Outcome(bench, crossing)

    # signoff sim refuses a parameter that the deck's own text never uses, though its cells may
    deck_text = (ROOT / bench.deck).read_text() if bench.deck else ""
    by_hand = bench.deck and any(not re.search(rf"\b{name}\b", deck_text) for name in crossing.params)
    through_signoff = bench.signoff and not by_hand
    if through_signoff:
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench.name, "--corner", crossing.corner,
                   "-j", "1", "--out", str(where / "signoff")]
        command += [word for shift in crossing.shifts() for word in ("--at", shift)]
    else:
        command = [str(PYTHON), "bench/run_deck.py", bench.deck, "--corner", crossing.corner,
                   "--folder", str(where / "run")]
        for shift in crossing.shifts():
            name, value = shift.split("=")
            command += [f"--{name}", value] if name in ("temp", "vdd") else ["--param", shift]
    log = where / "output.txt"
    if reread:
        words = (where / "status.txt").read_text().split()
        status, outcome.cpu_seconds = int(words[0]), float(words[1])
    else:
        status, outcome.cpu_seconds = run_child(command, log)
        (where / "status.txt").write_text(f"{status} {outcome.cpu_seconds:.3f}\n")
    output = log.read_text()

    if through_signoff:
        outcome.figures, outcome.rows, fault = signoff_summary(bench.name, output)
        expected = signoff_rows(bench.name)
        outcome.rows.update({name: (None, "failed") for name in expected if name not in outcome.rows})
        if fault:
            outcome.ran, outcome.note = False, fault
        elif not outcome.figures:
            outcome.ran, outcome.note = False, "no figure printed"
        elif any(held == "failed" for _, held in outcome.rows.values()):
            outcome.ran, outcome.note = False, "a row was not judged"
    elif status != 0:
        outcome.ran = False
        lines = [line for line in output.split("\n") if line.startswith("failed")]
        outcome.note = (lines[0] if lines else f"run_deck.py exited with {status}")[:200]
        deck_log = where / "run" / f"{Path(bench.deck).stem}.log"
        if deck_log.exists() and (cause := first_cause(deck_log.read_text())):
            outcome.note = f"{cause}; {outcome.note}"[:300]
    else:
        deck_log = where / "run" / f"{Path(bench.deck).stem}.log"
        outcome.figures, outcome.missing = deck_figures(deck_text, deck_log.read_text())
        if bench.signoff:
            outcome.rows = judge_rows(bench.name, outcome.figures)
            outcome.note = "run by bench/run_deck.py, rows judged against their limits here"
    return outcome


def library_cells(config=CONFIG):
    return tomllib.loads(Path(config).read_text())["library"]["cells"]


def check_coverage(benches, cells):
    """Every library cell must be exercised by exactly one chosen bench."""
    covered = [cell for bench in benches for cell in bench.cells]
    unknown = sorted(set(covered) - set(cells))
    if unknown:
        raise ValueError(f"benches name cells outside the library: {', '.join(unknown)}")
    twice = sorted({cell for cell in covered if covered.count(cell) > 1})
    if twice:
        raise ValueError(f"cells covered twice: {', '.join(twice)}")
    left = [cell for cell in cells if cell not in covered]
    if left:
        raise ValueError(f"cells without a bench: {', '.join(left)}")


def write_table(outcomes, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write("# Generated by bench/crossings.py, which rewrites it on every run; do not edit by hand.\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(FIELDS)
        for outcome in outcomes:
            table.writerows(outcome.lines())


def describe(outcome):
    name = f"{outcome.bench.name} at {outcome.crossing.name}"
    if not outcome.worked():
        reason = outcome.note or (f"missing {', '.join(outcome.missing)}" if outcome.missing else "a figure is not a number")
        return f"{name}: FAILED ({reason}), {outcome.cpu_seconds:.0f} s"
    missed = [row for row, (_, held) in outcome.rows.items() if held != "yes"]
    rows = f", rows missed: {', '.join(missed)}" if missed else ", every row held" if outcome.rows else ""
    return f"{name}: worked{rows}, {outcome.cpu_seconds:.0f} s"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every block's shortest bench at the crossed corners.")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs at once, one thread each")
    parser.add_argument("--bench", action="append", help="only this bench (repeat for more)")
    parser.add_argument("--crossing", action="append", help="only this crossing (repeat for more)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "cross"))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--reread", action="store_true", help="read the last runs in the folder again, without simulating")
    args = parser.parse_args(argv)

    check_coverage(BENCHES, library_cells())
    benches = [bench for bench in BENCHES if not args.bench or bench.name in args.bench]
    crossings = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
    unknown = set(args.bench or []) - {bench.name for bench in BENCHES}
    unknown |= set(args.crossing or []) - {crossing.name for crossing in CROSSINGS}
    if unknown or not benches or not crossings:
        parser.error(f"nothing to run; unknown names: {', '.join(sorted(unknown)) or 'none'}")

    # run the cheap benches first, every crossing of one bench together
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    print(f"{len(jobs)} runs, {args.jobs} at a time")
    outcomes = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(run_one, bench, crossing, args.folder, args.reread): index for index, (bench, crossing) in enumerate(jobs)}
        for future in futures:
            index = futures[future]
            try:
                outcomes[index] = future.result()
            except (OSError, ValueError, IndexError) as error:
                bench, crossing = jobs[index]
                outcomes[index] = Outcome(bench, crossing, ran=False, note=f"could not run: {error}"[:200])
            print(describe(outcomes[index]), flush=True)
            write_table([outcome for outcome in outcomes if outcome], args.table)

    cpu = sum(outcome.cpu_seconds for outcome in outcomes)
    failed = [outcome for outcome in outcomes if not outcome.worked()]
    print(f"{len(jobs) - len(failed)} of {len(jobs)} runs worked, {cpu:.0f} s of CPU in all; table in {args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
