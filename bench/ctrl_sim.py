"""Controller simulation in Icarus with cocotb"""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "deskew_ctrl.sv"
TESTS = ROOT / "bench" / "logic"
TOPLEVEL = "deskew_ctrl"


def build(build_dir: Path):
    """Compile the controller into build_dir and return the runner; raises when Icarus or cocotb can't build it."""
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"missing tool: {tool}")
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=build_dir, timescale=("1ps", "1fs"),
                 build_args=["-g2012"], always=True, log_file=build_dir / "build.log")
    return runner


def run(testcase: str, params_json: Path | None, result_json: Path, build_dir: Path,
        extra_env: dict | None = None) -> int:
    """Run one test of bench/logic/test_ctrl.py around the loop model.

    Returns 0 when the test passes, and non-zero when it fails, writes no result or the simulator can't run.
    """
    build_dir = Path(build_dir).resolve()
    result_json = Path(result_json)
    if result_json.exists():
        result_json.unlink()
    try:
        runner = build(build_dir)
    except Exception as error:  # a build that can't run is a failed run, never a pass
        print(f"error: can't build {RTL.name}: {error}", file=sys.stderr)
        return 2

    # The runner hands its own sys.path to the simulator's Python
    for folder in (str(TESTS), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = {"DESKEW_RESULT": str(result_json.resolve())}
    if params_json is not None:
        env["DESKEW_PARAMS"] = str(Path(params_json).resolve())
    env.update({key: str(value) for key, value in (extra_env or {}).items()})

    test_dir = build_dir / testcase
    test_dir.mkdir(parents=True, exist_ok=True)
    # The runner exits under pytest or when the simulator fails, so its results file is read here either way
    results = (test_dir / "results.xml").resolve()
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module="test_ctrl", hdl_toplevel=TOPLEVEL, testcase=testcase, build_dir=build_dir, seed=1,
                    test_dir=test_dir, extra_env=env, timescale=("1ps", "1fs"), results_xml=str(results),
                    log_file=test_dir / "sim.log")
    except (Exception, SystemExit) as error:
        print(f"note: the runner stopped on {testcase}: {error!r}", file=sys.stderr)

    from cocotb_tools.check_results import get_results
    try:
        total, failed = get_results(results)
    except Exception as error:
        print(f"error: no results from {testcase}: {error}", file=sys.stderr)
        return 2
    if total < 1:
        print(f"error: {testcase} ran no test", file=sys.stderr)
        return 2
    if not result_json.exists():
        print(f"error: {testcase} wrote no result", file=sys.stderr)
        return 2
    return 1 if failed else 0
