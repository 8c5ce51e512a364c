"""Controller through the stock flow on asap7"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from reports import ReportError, corner_figures, route_violations, worst_of

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME does not hold the stock flow: {home!r}")
    return Path(home)


def environment():
    # Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long
    return dict(os.environ, TMPDIR="/tmp", TERM="xterm")


def make_command(work, *targets):
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def flow_variables(work, names):
    """Values of the flow's own make variables, from its print- targets."""
    ran = subprocess.run(make_command(work, *(f"print-{name}" for name in names)), capture_output=True, text=True,
                         env=environment())
    if ran.returncode:
        raise FlowError(f"make could not print the flow's variables:\n{ran.stdout}{ran.stderr}")
    values = {}
    for line in ran.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow left {', '.join(missing)} empty")
    return values


def run_flow(work, log):
    """Synthesis to the final report in one make run; its output goes to the log."""
    # The default target ends at the final report. The flow's own LVS target fails as installed, so LVS is not run.
    print(f"running the stock flow in {work}, log {log}", flush=True)
    with open(log, "w") as output:
        ran = subprocess.run(make_command(work), stdout=output, stderr=subprocess.STDOUT, env=environment())
    if ran.returncode:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def time_corner(work, corner, liberty, folders):
    """Time the routed design at one corner with its own Liberty, and return that session's output."""
    results = Path(folders["RESULTS_DIR"][0])
    settings = environment() | {
        "FLOW_PLATFORM": folders["PLATFORM_DIR"][0],
        "FLOW_CORNER": corner,
        "FLOW_LIBERTY": " ".join(liberty),
        "FLOW_ODB": str(results / "6_final.odb"),
        "FLOW_SPEF": str(results / "6_final.spef"),
        "FLOW_SDC": str(FLOW / "constraint.sdc"),
    }
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(settings[name]).is_file():
            raise FlowError(f"the flow left no {settings[name]}")
    print(f"timing the routed design at the {corner} corner", flush=True)
    ran = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "signoff_sta.tcl")],
                         capture_output=True, text=True, env=settings, cwd=work)
    text = ran.stdout + ran.stderr
    (work / f"signoff_{corner}.log").write_text(text)
    if ran.returncode:
        raise FlowError(f"sign-off timing at {corner} failed:\n{text[-3000:]}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run"),
                        help="folder for the flow's work files")
    args = parser.parse_args()
    started = time.time()

    work = (args.build / "orfs").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    try:
        run_flow(work, work / "flow.log")
        names = ["RESULTS_DIR", "LOG_DIR", "PLATFORM_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(work, names)
        corners = {}
        for corner in CORNERS:
            text = time_corner(work, corner, variables[f"{corner.upper()}_LIB_FILES"], variables)
            corners[corner] = corner_figures(text, corner)
            print(f"{corner}: setup {corners[corner]['setup_slack_ps']:.2f} ps, "
                  f"hold {corners[corner]['hold_slack_ps']:.2f} ps, power {corners[corner]['power_mw']:.4f} mW")
        route_log = Path(variables["LOG_DIR"][0]) / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"the flow left no {route_log}")
        violations = route_violations(route_log.read_text(errors="replace"))
        worst = worst_of(corners)
    except (FlowError, ReportError) as error:
        print(f"error: {error}")
        print(f"cpu time {cpu_seconds():.1f} s, wall time {time.time() - started:.1f} s")
        return 1

    print("figures are the worst of the slow and fast corners, 5 percent derate, routed and extracted")
    print(f"setup_slack_ps = {worst['setup_slack_ps']:.2f}")
    print(f"hold_slack_ps = {worst['hold_slack_ps']:.2f}")
    print(f"route_violations = {violations}")
    print(f"cells = {worst['cells']}")
    print(f"power_mw = {worst['power_mw']:.4f}")
    print(f"cpu time {cpu_seconds():.1f} s, wall time {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
