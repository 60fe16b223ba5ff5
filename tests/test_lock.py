from pathlib import Path

import numpy as np
import pytest
from helpers import figures, run_module

from generate import CORE_LEVEL, FIN, beating, divider, phase_steps, time_grid
from measure.lock import demodulate, judge_lock, lock_file
from measure.wave import WaveError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURES = {"locked", "drift_deg", "slips", "envelope_ratio", "amplitude", "purity"}


def run_lock(*arguments):
    return run_module("measure.lock", *arguments)


def judge(time, waves, start, stop):
    return judge_lock(time, *waves, FIN, start, stop)


@pytest.fixture(scope="module")
def long_time():
    return time_grid(0.0, 22e-9, 1e-12)


# FILES AND COMMAND LINE

def test_clean_locked_file():
    result = lock_file(CASES / "locked.dat", FIN, 0.5e-9, 2e-9)
    assert result.locked
    assert result.drift_deg < 0.5
    assert result.slips == 0
    assert result.envelope_ratio > 0.99
    assert result.amplitude == pytest.approx(CORE_LEVEL, rel=0.02)
    assert result.purity > 0.95


def test_command_line_locked():
    run = run_lock(CASES / "locked.dat", "--fin", FIN, "--start", 0.5e-9, "--stop", 2e-9)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert set(values) == FIGURES
    assert values["locked"] == 1
    assert values["slips"] == 0
    assert values["amplitude"] == pytest.approx(CORE_LEVEL, rel=0.02)


def test_beating_file_unlocked():
    result = lock_file(CASES / "beating.dat", FIN, 0.5e-9, 2e-9)
    assert not result.locked
    assert result.drift_deg > 15
    assert result.envelope_ratio < 0.8

    run = run_lock(CASES / "beating.dat", "--fin", FIN, "--start", 0.5e-9, "--stop", 2e-9)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["locked"] == 0


def test_command_line_names_vectors(tmp_path):
    text = (CASES / "locked.dat").read_text().replace(" vout ", " outp ", 1)
    (tmp_path / "renamed.dat").write_text(text)
    run = run_lock(tmp_path / "renamed.dat", "--fin", FIN, "--start", 0.5e-9, "--stop", 2e-9, "--output", "outp")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["locked"] == 1


@pytest.mark.parametrize(
    "arguments",
    [
        ("truncated.dat", "--start", 0.5e-9, "--stop", 1e-9),
        ("garbled.dat", "--start", 0.1e-9, "--stop", 0.5e-9),
        ("absent.dat", "--start", 0.5e-9, "--stop", 2e-9),
        ("locked.dat", "--start", 0.5e-9, "--stop", 2.5e-9),
        ("locked.dat", "--start", 0.5e-9, "--stop", 2e-9, "--core", "vcp"),
        ("locked.dat", "--start", 0.5e-9, "--stop", 0.6e-9),
    ],
)
def test_command_line_fails_on_bad_reading(arguments):
    name, *rest = arguments
    run = run_lock(CASES / name, "--fin", FIN, *rest)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "error" in run.stderr


# PHASE READING

def test_output_phase_sign_and_scale():
    time = time_grid(0.0, 2e-9, 1e-12)
    reference = demodulate(time, *divider(time), FIN, 0.5e-9, 2e-9).phase_deg
    shifted = demodulate(time, *divider(time, phase=0.3), FIN, 0.5e-9, 2e-9).phase_deg
    assert np.mean(shifted - reference) == pytest.approx(np.degrees(0.3), abs=0.2)

    vin, vout, vcore = divider(time)
    inverted = demodulate(time, vin, -vout, vcore, FIN, 0.5e-9, 2e-9).phase_deg
    assert np.mean(inverted - reference) % 360 == pytest.approx(180, abs=0.2)


def test_input_off_nominal_tracked_reads_locked():
    # The input phase runs 360 degrees over the window, so a wrong sign or a
    # missing half on the input phase shows as drift.
    time = time_grid(0.0, 6e-9, 1e-12)
    result = judge(time, divider(time, fin=FIN + 200e6), 1e-9, 6e-9)
    assert result.locked
    assert result.drift_deg < 1


def test_output_off_half_input_reads_unlocked():
    time = time_grid(0.0, 12e-9, 1e-12)
    offset = 20e6
    result = judge(time, divider(time, phase=2 * np.pi * offset * time), 2e-9, 12e-9)
    centers = demodulate(time, *divider(time), FIN, 2e-9, 12e-9).center
    expected = 360 * offset * (centers[-1] - centers[0])
    assert not result.locked
    assert result.drift_deg == pytest.approx(expected, rel=0.03)
    assert result.slips == 0


def test_periodic_slips_read_unlocked(long_time):
    phase = phase_steps(long_time, [5e-9, 10e-9, 15e-9], [np.pi, -np.pi, np.pi])
    result = judge(long_time, divider(long_time, phase=phase), 2e-9, 20e-9)
    assert not result.locked
    assert result.slips == 3


# RIPPLE STEPS

@pytest.mark.parametrize(
    "sizes, drift",
    [([1, -1, 1, -1], 1.0), ([1, 1, 1, 1], 4.0)],
    ids=["square", "staircase"],
)
def test_one_degree_ripple_steps_read_locked(long_time, sizes, drift):
    phase = phase_steps(long_time, [5e-9, 10e-9, 15e-9, 20e-9], np.radians(sizes))
    result = judge(long_time, divider(long_time, phase=phase), 2e-9, 22e-9)
    assert result.locked
    assert result.slips == 0
    assert result.drift_deg == pytest.approx(drift, abs=0.2)


def test_pi_step_reads_unlocked(long_time):
    # Step on a window edge, so that only the slip can give it away.
    edge = 2e-9 + 88 * 8 / FIN
    phase = phase_steps(long_time, [edge], [np.pi])
    result = judge(long_time, divider(long_time, phase=phase), 2e-9, 22e-9)
    assert not result.locked
    assert result.slips == 1
    assert result.drift_deg == pytest.approx(180, abs=2)
    assert result.envelope_ratio > 0.9
    assert result.purity > 0.9


# ENVELOPE AND LEVEL

@pytest.mark.parametrize("dip, locked", [(0.75, False), (0.9, True)])
def test_core_envelope(long_time, dip, locked):
    envelope = np.where((long_time > 6e-9) & (long_time < 9e-9), dip, 1.0)
    result = judge(long_time, divider(long_time, envelope=envelope), 2e-9, 12e-9)
    assert result.locked is locked
    assert result.envelope_ratio == pytest.approx(dip, abs=0.01)
    assert result.drift_deg < 0.5


@pytest.mark.parametrize("scale", [0.5, 1.0, 2.0])
def test_core_amplitude_scale(scale):
    time = time_grid(0.0, 2e-9, 1e-12)
    result = judge(time, divider(time, envelope=scale), 0.5e-9, 2e-9)
    assert result.amplitude == pytest.approx(scale * CORE_LEVEL, rel=0.02)


def test_dead_output_reads_unlocked():
    time = time_grid(0.0, 2e-9, 1e-12)
    vin, vout, vcore = divider(time)
    assert not judge(time, (vin, np.zeros_like(vout), vcore), 0.5e-9, 2e-9).locked
    assert not judge(time, (vin, 0.2 * vin, vcore), 0.5e-9, 2e-9).locked


def test_beating_core_reads_unlocked():
    time = time_grid(0.0, 3e-9, 1e-12)
    result = judge(time, beating(time, offset=0.3e9, level=0.2), 0.5e-9, 3e-9)
    assert not result.locked


# WINDOW

def test_window_must_hold_three_periods_and_lie_in_data():
    time = time_grid(0.0, 2e-9, 1e-12)
    waves = divider(time)
    with pytest.raises(ValueError, match="windows"):
        judge(time, waves, 0.5e-9, 0.7e-9)
    with pytest.raises(WaveError, match="not covered"):
        judge(time, waves, 0.5e-9, 2.5e-9)
