from pathlib import Path

import numpy as np
import pytest
from helpers import figures, run_module

from generate import CARRIER, RIPPLE, phase_modulated, sidebands, time_grid
from measure.spur import measure_spur, spur_window
from measure.wave import WaveError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
START, STOP = 10e-9, 40e-9


def run_spur(*arguments):
    return run_module("measure.spur", *arguments)


@pytest.fixture(scope="module")
def time():
    return time_grid(0.0, STOP, 1e-12)


# PHASE MODULATION

@pytest.mark.parametrize("beta, expected", [(0.02, -40.0), (0.04, -33.98)])
def test_phase_sidebands(time, beta, expected):
    result = measure_spur(time, phase_modulated(time, beta=beta), CARRIER, START, STOP)
    assert result.lower_dbc == pytest.approx(expected, abs=1.0)
    assert result.upper_dbc == pytest.approx(expected, abs=1.0)
    assert result.spur_dbc == max(result.lower_dbc, result.upper_dbc)


def test_phase_sidebands_on_limited_output():
    # A limiting stage passes the phase index unchanged to the fundamental, but
    # every harmonic carries sidebands as large as the fundamental's.
    time = time_grid(0.0, STOP, 0.5e-12)
    output = 0.4 * np.tanh(4 * phase_modulated(time)) + 0.05
    result = measure_spur(time, output, CARRIER, START, STOP)
    assert result.lower_dbc == pytest.approx(-40.0, abs=1.0)
    assert result.upper_dbc == pytest.approx(-40.0, abs=1.0)


def test_level_and_offset_do_not_matter(time):
    signal = phase_modulated(time)
    base = measure_spur(time, signal, CARRIER, START, STOP)
    scaled = measure_spur(time, 2 * signal - 0.3, CARRIER, START, STOP)
    assert scaled.lower_dbc == pytest.approx(base.lower_dbc, abs=0.01)
    assert scaled.upper_dbc == pytest.approx(base.upper_dbc, abs=0.01)


def test_clean_carrier_has_no_sidebands(time):
    result = measure_spur(time, np.cos(2 * np.pi * CARRIER * time), CARRIER, START, STOP)
    assert result.spur_dbc < -80


# UNEQUAL SIDEBANDS

@pytest.mark.parametrize("lower, upper", [(-46.0, -40.0), (-40.0, -46.0)])
def test_unequal_sidebands_report_the_worse(time, lower, upper):
    result = measure_spur(time, sidebands(time, lower, upper), CARRIER, START, STOP)
    assert result.lower_dbc == pytest.approx(lower, abs=1.0)
    assert result.upper_dbc == pytest.approx(upper, abs=1.0)
    assert result.spur_dbc == pytest.approx(-40.0, abs=1.0)


# COMMAND LINE

def test_command_line_reads_file():
    run = run_spur(CASES / "spur.dat", "--carrier", CARRIER, "--start", START, "--stop", STOP)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert set(values) == {"spur_dbc", "spur_lower_dbc", "spur_upper_dbc"}
    assert values["spur_dbc"] == pytest.approx(-40.0, abs=1.0)
    assert values["spur_lower_dbc"] == pytest.approx(-46.0, abs=1.0)
    assert values["spur_upper_dbc"] == pytest.approx(-40.0, abs=1.0)


def test_command_line_offset():
    run = run_spur(
        CASES / "spur.dat", "--carrier", CARRIER, "--start", START, "--stop", STOP,
        "--signal", "vout", "--offset", 2 * RIPPLE,
    )
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["spur_dbc"] < -60


@pytest.mark.parametrize(
    "arguments",
    [
        ("spur.dat", "--start", 5e-9, "--stop", 35e-9),
        ("spur.dat", "--start", 11e-9, "--stop", 41e-9),
        ("spur.dat", "--start", START, "--stop", STOP, "--signal", "vcore"),
        ("spur.dat", "--start", 30e-9, "--stop", STOP),
        ("truncated.dat", "--start", 0.1e-9, "--stop", 1e-9),
        ("absent.dat", "--start", START, "--stop", STOP),
    ],
)
def test_command_line_fails_on_bad_reading(arguments):
    name, *rest = arguments
    run = run_spur(CASES / name, "--carrier", CARRIER, *rest)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "error" in run.stderr


# WINDOW

def test_longer_window_of_whole_periods_reads(time):
    result = measure_spur(time, phase_modulated(time), CARRIER, 0.0, STOP)
    assert result.spur_dbc == pytest.approx(-40.0, abs=1.0)


@pytest.mark.parametrize(
    "carrier, start, match",
    [
        (CARRIER, 30e-9, "at least 3"),
        (CARRIER, 15e-9, "offset .* not a whole number"),
        (39.25e9, START, "carrier .* not a whole number"),
    ],
)
def test_window_must_hold_whole_periods(time, carrier, start, match):
    with pytest.raises(ValueError, match=match):
        measure_spur(time, phase_modulated(time, carrier=carrier), carrier, start, STOP)


def test_window_checks(time):
    signal = phase_modulated(time)
    with pytest.raises(WaveError, match="not covered"):
        measure_spur(time, signal, CARRIER, START, 45e-9)
    with pytest.raises(ValueError, match="no carrier"):
        measure_spur(time, np.zeros_like(time), CARRIER, START, STOP)


# WINDOW FROM THE CARRIER

@pytest.mark.parametrize(
    "carrier, expected",
    [(CARRIER, 30e-9), (39.25e9, 40e-9), (40.5e9, 30e-9), (37.01e9, 100e-9)],
)
def test_window_from_carrier(carrier, expected):
    assert spur_window(carrier) == pytest.approx(expected, rel=1e-12)


def test_carrier_off_bin_reads_in_its_own_window():
    # An input of 78.5 GHz puts the carrier on a half bin of a 30 ns window.
    carrier = 39.25e9
    stop = START + spur_window(carrier)
    time = time_grid(0.0, stop, 1e-12)
    result = measure_spur(time, phase_modulated(time, carrier=carrier), carrier, START, stop)
    assert result.lower_dbc == pytest.approx(-40.0, abs=1.0)
    assert result.upper_dbc == pytest.approx(-40.0, abs=1.0)


@pytest.mark.parametrize("carrier, offset", [(39.2512345e9, RIPPLE), (50e6, RIPPLE)])
def test_window_from_carrier_fails_when_none_fits(carrier, offset):
    with pytest.raises(ValueError):
        spur_window(carrier, offset)
