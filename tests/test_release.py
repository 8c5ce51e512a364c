"""Release bench: first correction from waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from release import WaveformError, cases, first_correction, pulses  # noqa: E402

VDD = 0.7
STEP = 0.5e-12


def wave(time, edges, ramp=10e-12):
    """A full-swing signal with linear ramps, high between each (rise, fall) pair of 50% times."""
    out = np.zeros_like(time)
    for rise, fall in edges:
        out += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - fall) / ramp + 0.5, 0, 1)
    return VDD * out


def test_pulses_find_known_starts_and_widths():
    time = np.arange(0, 1e-9, STEP)
    found = pulses(time, wave(time, [(100e-12, 130e-12), (400e-12, 460e-12)]), VDD / 2)
    print("pulses found:", found)
    assert np.allclose(found, [(100e-12, 130e-12), (400e-12, 460e-12)], atol=0.1e-12)


def test_dn_first_when_it_starts_first():
    time = np.arange(0, 1.5e-9, STEP)
    dn = wave(time, [(500e-12, 560e-12)])
    up = wave(time, [(540e-12, 560e-12)])
    assert first_correction(time, up, dn, VDD / 2, after=300e-12) == -1


def test_up_first_when_it_starts_first():
    time = np.arange(0, 1.5e-9, STEP)
    up = wave(time, [(500e-12, 560e-12)])
    dn = wave(time, [(540e-12, 560e-12)])
    assert first_correction(time, up, dn, VDD / 2, after=300e-12) == 1


def test_a_pulse_too_narrow_does_not_count():
    time = np.arange(0, 1.5e-9, STEP)
    up = wave(time, [(400e-12, 403e-12)], ramp=2e-12)
    dn = wave(time, [(500e-12, 530e-12)])
    assert first_correction(time, up, dn, VDD / 2, after=300e-12, min_width=5e-12) == -1
    assert first_correction(time, up, dn, VDD / 2, after=300e-12, min_width=2e-12) == 1


def test_pulses_before_the_release_are_ignored():
    time = np.arange(0, 1.5e-9, STEP)
    up = wave(time, [(200e-12, 260e-12), (700e-12, 720e-12)])
    dn = wave(time, [(600e-12, 720e-12)])
    assert first_correction(time, up, dn, VDD / 2, after=300e-12) == -1
    assert first_correction(time, up, dn, VDD / 2, after=100e-12) == 1


def test_no_pulse_and_a_tie_give_no_sign():
    time = np.arange(0, 1e-9, STEP)
    quiet = np.zeros_like(time)
    both = wave(time, [(500e-12, 540e-12)])
    assert first_correction(time, quiet, quiet, VDD / 2, after=0) == 0
    assert first_correction(time, both, both, VDD / 2, after=0) == 0


def test_cases_straddle_one_period_and_skip_it():
    period = 1 / 3.2e9
    table = cases(3.2e9)
    delays = sorted({delay for _, delay in table})
    phases = sorted({phase for phase, _ in table})
    assert len(table) >= 48 and len(phases) >= 8 and len(delays) >= 6
    assert period / 2 < delays[0] and delays[-1] < 1.5 * period
    assert all(abs(delay - period) > 0.05 * period for delay in delays)
    assert sum(delay < period for delay in delays) == sum(delay > period for delay in delays)
    assert phases[0] == 0 and phases[-1] < period <= phases[-1] + phases[1]


def test_first_correction_refuses_mismatched_vectors():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(WaveformError):
        first_correction(time, np.zeros(10), np.zeros_like(time), VDD / 2, after=0)
