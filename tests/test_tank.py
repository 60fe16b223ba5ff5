import math

import numpy as np
import pytest

from measure.tank import (
    TankError,
    crossings,
    injection_ratio,
    lock_band,
    lock_phase_deg,
    phase_at,
    phase_zeros,
)
from measure.wave import WaveError

F0 = 40e9
Q = 4.0


def parallel_rlc(f0=F0, q=Q, start=25e9, stop=60e9, points=1401):
    frequency = np.linspace(start, stop, points)
    detuning = q * (frequency / f0 - f0 / frequency)
    return frequency, -np.degrees(np.arctan(detuning))


def rlc_edge(limit_deg, f0=F0, q=Q):
    """Frequencies where a parallel RLC reaches +limit and -limit."""
    x = math.tan(math.radians(limit_deg)) / (2 * q)
    return f0 * (math.sqrt(1 + x * x) - x), f0 * (math.sqrt(1 + x * x) + x)


def tail(k, f=78.5e9, mean=2.4e-3, phase=0.7, stop=2e-9, step=0.25e-12):
    time = np.arange(0, stop + step / 2, step)
    current = mean * (1 + k * np.cos(2 * np.pi * f * time + phase) + 0.3 * np.cos(4 * np.pi * f * time))
    return time, current


# LOCK PHASE

def test_lock_phase_of_known_ratios():
    assert lock_phase_deg(0.5) == pytest.approx(math.degrees(math.atan(0.5 / math.sqrt(1 - 0.0625))))
    assert lock_phase_deg(0.68) == pytest.approx(35.9, abs=0.05)
    assert lock_phase_deg(0.68) > math.degrees(math.asin(0.68 / 2))


@pytest.mark.parametrize("k", [0, -0.3, 2, 2.5, float("nan")])
def test_ratio_outside_the_range_fails(k):
    with pytest.raises(TankError):
        lock_phase_deg(k)


# PHASE CROSSINGS

def test_zero_of_a_parallel_tank():
    frequency, phase = parallel_rlc()
    assert phase_zeros(frequency, phase) == [pytest.approx(F0, rel=1e-5)]


def test_band_edges_of_a_parallel_tank():
    frequency, phase = parallel_rlc()
    low, zero, high = lock_band(frequency, phase, 30.0)
    expected_low, expected_high = rlc_edge(30.0)
    assert low == pytest.approx(expected_low, rel=1e-4)
    assert zero == pytest.approx(F0, rel=1e-5)
    assert high == pytest.approx(expected_high, rel=1e-4)


def test_positive_phase_lies_below_the_zero():
    frequency, phase = parallel_rlc()
    rising = [where for where, falling in crossings(frequency, phase, 30.0)]
    assert rising == [pytest.approx(rlc_edge(30.0)[0], rel=1e-4)]
    assert phase_at(frequency, phase, 37e9) > 0 > phase_at(frequency, phase, 41.5e9)


def test_two_modes_need_a_centre():
    frequency = np.linspace(25e9, 60e9, 1401)
    _, low_mode = parallel_rlc(f0=34e9, q=8)
    _, high_mode = parallel_rlc(f0=46e9, q=8)
    phase = np.where(frequency < 40e9, low_mode, high_mode)
    assert len(phase_zeros(frequency, phase)) == 2
    with pytest.raises(TankError):
        lock_band(frequency, phase, 30.0)
    assert lock_band(frequency, phase, 30.0, centre=45e9)[1] == pytest.approx(46e9, rel=1e-4)


def test_band_off_the_sweep_fails():
    frequency, phase = parallel_rlc(q=0.5)
    with pytest.raises(TankError):
        lock_band(frequency, phase, 60.0)


def test_garbled_sweep_fails():
    frequency, phase = parallel_rlc()
    with pytest.raises(TankError):
        lock_band(frequency[::-1], phase[::-1], 30.0)
    with pytest.raises(TankError):
        lock_band(frequency, phase[:-1], 30.0)
    broken = phase.copy()
    broken[100] = np.nan
    with pytest.raises(TankError):
        lock_band(frequency, broken, 30.0)
    with pytest.raises(TankError):
        phase_zeros([], [])


# INJECTION RATIO

@pytest.mark.parametrize("k", [0.3, 0.68, 1.1])
def test_ratio_of_a_known_tail_current(k):
    time, current = tail(k)
    assert injection_ratio(time, current, 78.5e9, 1e-9, 2e-9) == pytest.approx(k, rel=0.01)


def test_ratio_ignores_the_second_harmonic_and_other_frequencies():
    time, current = tail(0.5)
    assert injection_ratio(time, current, 2 * 78.5e9, 1e-9, 2e-9) == pytest.approx(0.3, rel=0.02)
    assert injection_ratio(time, current, 39.25e9, 1e-9, 2e-9) < 0.01


def test_missing_record_fails():
    time, current = tail(0.5)
    with pytest.raises(TankError):
        injection_ratio([], [], 78.5e9, 1e-9, 2e-9)
    with pytest.raises(TankError):
        injection_ratio(time, current[:-1], 78.5e9, 1e-9, 2e-9)
    with pytest.raises(WaveError):
        injection_ratio(time, current, 78.5e9, 1e-9, 3e-9)
    with pytest.raises(TankError):
        injection_ratio(time, -current, 78.5e9, 1e-9, 2e-9)
