"""Deck edits of the ngspice runs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from spicerun import SimulationError, set_max_step  # noqa: E402


def test_set_max_step_replaces_only_the_last_field():
    deck = "* title\nVdd vdd 0 0.7\n.control\ntran 1p 1.005949e-08 0 1p uic\nwrdata x v(a)\n.endc\n"
    assert "tran 1p 1.005949e-08 0 2e-12 uic\n" in set_max_step(deck, 2e-12)
    assert set_max_step(deck, 2e-12).replace("2e-12", "1p") == deck


def test_set_max_step_keeps_a_line_without_uic():
    assert set_max_step("tran 1p 2.87e-09 0 1p", 2e-12) == "tran 1p 2.87e-09 0 2e-12"


@pytest.mark.parametrize("deck", ["tran 1p 2.87e-09", "tran 1p 2.87e-09 0 uic", "op\n", "tran 1p 1e-9 0 1p uic\ntran 1p 2e-9 0 1p uic"])
def test_set_max_step_refuses_a_deck_without_exactly_one_stepped_transient(deck):
    with pytest.raises(SimulationError):
        set_max_step(deck, 2e-12)


class FakeSetup:
    """Setup's stepped run around a run that stops at the steps given, with a log of the reason."""

    run_stepped = __import__("spicerun").Setup.run_stepped

    def __init__(self, folder, stops, reason="doAnalyses: TRAN:  Timestep too small; time = 1e-9"):
        self.folder, self.stops, self.reason, self.tried = folder, stops, reason, []

    def run(self, name, title, body, parents=True):
        self.tried.append(body)
        self.cpu_seconds = 2.0
        if body in self.stops:
            (self.folder / f"{name}.log").write_text(self.reason)
            raise SimulationError(f"{name} stopped")
        return f"ran {body}"


def test_stepped_run_moves_to_a_shorter_step_after_a_time_step_too_small(tmp_path):
    setup = FakeSetup(tmp_path, stops={2e-12})
    text, cpu, step = setup.run_stepped("deck", "title", lambda largest: largest, (2e-12, 1e-12))
    assert (text, step, setup.tried) == (f"ran {1e-12}", 1e-12, [2e-12, 1e-12])
    assert cpu == pytest.approx(4.0)


def test_stepped_run_keeps_the_first_step_that_runs(tmp_path):
    setup = FakeSetup(tmp_path, stops=set())
    assert setup.run_stepped("deck", "title", lambda largest: largest, (2e-12, 1e-12))[1:] == (2.0, 2e-12)
    assert setup.tried == [2e-12]


def test_stepped_run_raises_on_any_other_failure_and_on_the_last_step(tmp_path):
    with pytest.raises(SimulationError):
        FakeSetup(tmp_path, {2e-12}, reason="Error: unknown subckt").run_stepped("deck", "t", lambda s: s, (2e-12, 1e-12))
    with pytest.raises(SimulationError):
        FakeSetup(tmp_path, {2e-12, 1e-12}).run_stepped("deck", "t", lambda s: s, (2e-12, 1e-12))


FAKE_NGSPICE = """#!{python}
import sys, time
start = time.process_time()
while time.process_time() - start < {burn}:
    pass
print("stdout line")
print("{error}", file=sys.stderr)
sys.exit({status})
"""


def fake_setup(folder, burn=0.5, error="stderr line", status=0):
    """A setup whose ngspice is a script that uses `burn` seconds of CPU, then prints and exits."""
    from spicerun import Setup
    tools = folder / "tools"
    tools.mkdir(exist_ok=True)
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, burn=burn, error=error, status=status))
    script.chmod(0o755)
    setup = Setup(folder / "run", "tt")
    setup.env["PATH"] = f"{tools}:{setup.env['PATH']}"
    return setup


def test_run_reads_its_own_cpu_time_and_keeps_stdout_before_stderr(tmp_path):
    setup = fake_setup(tmp_path, burn=0.5)
    text = setup.run("deck", "title", "")
    assert 0.45 <= setup.cpu_seconds <= 0.75
    assert text.index("stdout line") < text.index("stderr line")
    assert (setup.folder / "deck.log").read_text() == text


def test_runs_side_by_side_are_each_charged_only_their_own(tmp_path):
    import copy
    from concurrent.futures import ThreadPoolExecutor

    setup = fake_setup(tmp_path, burn=0.5)

    def run(number):
        own = copy.copy(setup)
        own.run(f"deck{number}", "title", "")
        return own.cpu_seconds

    with ThreadPoolExecutor(max_workers=2) as pool:
        seconds = list(pool.map(run, range(2)))
    assert all(0.45 <= value <= 0.75 for value in seconds), seconds


@pytest.mark.parametrize("error, status", [("stderr line", 1), ("Error: unknown subckt", 0)])
def test_a_failed_or_erring_run_raises(tmp_path, error, status):
    with pytest.raises(SimulationError):
        fake_setup(tmp_path, burn=0.0, error=error, status=status).run("deck", "title", "")


def test_a_missing_ngspice_raises(tmp_path):
    from spicerun import Setup
    setup = Setup(tmp_path / "run", "tt")
    setup.env["PATH"] = str(tmp_path / "nothing")
    with pytest.raises(FileNotFoundError):
        setup.run("deck", "title", "")
