import math

import numpy as np
import pytest

from measure.tank import (
    TankError,
    crossings,
    held_lines,
    held_loop_phase,
    injected_phase_swing,
    injection_ratio,
    lock_phase_deg,
    phase_at,
    phase_zeros,
    ratio_from_swing,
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


def test_positive_phase_lies_below_the_zero():
    frequency, phase = parallel_rlc()
    rising = [where for where, falling in crossings(frequency, phase, 30.0)]
    assert rising == [pytest.approx(rlc_edge(30.0)[0], rel=1e-4)]
    assert phase_at(frequency, phase, 37e9) > 0 > phase_at(frequency, phase, 41.5e9)


def test_two_modes_give_two_zeros():
    frequency = np.linspace(25e9, 60e9, 1401)
    _, low_mode = parallel_rlc(f0=34e9, q=8)
    _, high_mode = parallel_rlc(f0=46e9, q=8)
    phase = np.where(frequency < 40e9, low_mode, high_mode)
    assert phase_zeros(frequency, phase) == [pytest.approx(34e9, rel=1e-4), pytest.approx(46e9, rel=1e-4)]


def test_garbled_sweep_fails():
    frequency, phase = parallel_rlc()
    with pytest.raises(TankError):
        phase_zeros(frequency[::-1], phase[::-1])
    with pytest.raises(TankError):
        crossings(frequency, phase[:-1], 30.0)
    broken = phase.copy()
    broken[100] = np.nan
    with pytest.raises(TankError):
        phase_zeros(frequency, broken)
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


# PHASE SWING OF A HELD TANK

HELD = 39.25e9
TURN = 2.5e9  # the injection's phase against the held voltage turns at this rate


def held_pair(k, tilt=0.0, sign=1.0, amplitude=0.3, stop=1.2e-9, step=0.25e-12):
    """A voltage held at HELD and a pair current whose phasor against it runs round the ellipse
    1 + (k/2) cos a + j (k sin a + tilt cos a) as a turns."""
    time = np.arange(0, stop + step / 2, step)
    turn = 2 * np.pi * TURN * time + 0.4
    phasor = 1 + 0.5 * k * np.cos(turn) + 1j * (sign * k * np.sin(turn) + tilt * np.cos(turn))
    carrier = np.exp(2j * np.pi * HELD * time)
    voltage = amplitude * np.real(carrier)
    current = 4e-3 * np.real(phasor * carrier)
    return time, voltage, current


def ellipse_extremes(k, tilt):
    turn = np.linspace(0, 2 * np.pi, 20001)
    phase = np.degrees(np.angle(1 + 0.5 * k * np.cos(turn) + 1j * (k * np.sin(turn) + tilt * np.cos(turn))))
    return phase.max(), phase.min()


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("k", [0.3, 0.7, 1.2])
def test_swing_of_a_known_ellipse(k, sign):
    # two whole turns from 0.3 ns
    time, voltage, current = held_pair(k, sign=sign)
    high, low = injected_phase_swing(time, voltage, current, HELD, TURN, 0.3e-9, 1.1e-9)
    assert high == pytest.approx(lock_phase_deg(k), abs=0.3)
    assert low == pytest.approx(-lock_phase_deg(k), abs=0.3)
    assert ratio_from_swing((high - low) / 2) == pytest.approx(k, rel=0.01)


def test_tilted_ellipse_swings_unequally():
    time, voltage, current = held_pair(0.6, tilt=0.15)
    high, low = injected_phase_swing(time, voltage, current, HELD, TURN, 0.3e-9, 1.1e-9)
    expected_high, expected_low = ellipse_extremes(0.6, 0.15)
    assert expected_high - expected_low > 0 and abs(expected_high + expected_low) > 3
    assert high == pytest.approx(expected_high, abs=0.3)
    assert low == pytest.approx(expected_low, abs=0.3)


def test_swing_does_not_depend_on_scale():
    time, voltage, current = held_pair(0.5)
    window = (TURN, 0.3e-9, 1.1e-9)
    assert injected_phase_swing(time, 2 * voltage, current / 3, HELD, *window) == pytest.approx(
        injected_phase_swing(time, voltage, current, HELD, *window), abs=1e-6)


def test_ratio_from_swing_inverts_the_lock_limit():
    for k in (0.1, 0.5, 1.0, 1.6):
        assert ratio_from_swing(lock_phase_deg(k)) == pytest.approx(k, rel=1e-9)
    with pytest.raises(TankError):
        ratio_from_swing(0.0)
    with pytest.raises(TankError):
        ratio_from_swing(95.0)


def test_broken_held_record_fails():
    time, voltage, current = held_pair(0.5)
    with pytest.raises(TankError):
        injected_phase_swing(time, voltage, current[:-1], HELD, TURN, 0.3e-9, 1.1e-9)
    with pytest.raises(TankError):
        injected_phase_swing(time, 0 * voltage, current, HELD, TURN, 0.3e-9, 1.1e-9)
    with pytest.raises(TankError):
        injected_phase_swing(time, voltage, current, HELD, TURN, 0.3e-9, 0.6e-9)
    with pytest.raises(WaveError):
        injected_phase_swing(time, voltage, current, HELD, TURN, 0.3e-9, 1.5e-9)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(TankError):
        injected_phase_swing(time, voltage, broken, HELD, TURN, 0.3e-9, 1.1e-9)


def test_held_lines_of_known_phasors():
    time = np.arange(0, 1.2e-9, 0.25e-12)
    phasors = [0.2 - 0.1j, 1.0 + 0.5j, -0.3 + 0.05j]
    lines = [HELD - TURN, HELD, HELD + TURN]
    signal = 0.7 + sum(np.real(a * np.exp(2j * np.pi * f * time)) for a, f in zip(phasors, lines))
    signal = signal + 0.4 * np.cos(2 * np.pi * 3 * HELD * time)
    found = held_lines(time, signal, HELD, TURN, 0.3e-9, 1.1e-9)
    assert np.allclose(found, phasors, atol=2e-3)


@pytest.mark.parametrize("load_deg", [25.0, -25.0])
def test_loop_phase_of_a_known_load(load_deg):
    # The pair draws -G V, the rest of the circuit V / Z with Z at load_deg, and the source the sum.
    time, voltage, _ = held_pair(0.5)
    held = np.exp(2j * np.pi * HELD * time)
    pair_draw = -8e-3 * np.real(0.3 * np.exp(1j * np.radians(-4.0)) * held)
    rest_draw = np.real(0.3 / (100 * np.exp(1j * np.radians(load_deg))) * held)
    phase = held_loop_phase(time, voltage, pair_draw, pair_draw + rest_draw, HELD, TURN, 0.3e-9, 1.1e-9)
    assert phase == pytest.approx(load_deg - 4.0, abs=0.05)
    with pytest.raises(TankError):
        held_loop_phase(time, voltage, pair_draw, pair_draw, HELD, TURN, 0.3e-9, 1.1e-9)
