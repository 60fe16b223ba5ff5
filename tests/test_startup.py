import numpy as np
import pytest

from measure.startup import band_settle_time, frequency, mean_settle_time, settle_time

STEP = 0.5e-12


def growing(tau, delay=2e-9, f=40e9, final=0.3, stop=20e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    amplitude = final * (1 - np.exp(-np.clip(time - delay, 0, None) / tau))
    return time, amplitude * np.sin(2 * np.pi * f * time)


def test_settle_time_of_a_known_envelope():
    time, signal = growing(tau=1e-9)
    t90, final = settle_time(time, signal, 15e-9, 20e-9)
    assert final == pytest.approx(0.3, rel=0.02)
    assert t90 == pytest.approx(2e-9 + np.log(10) * 1e-9, abs=0.15e-9)


def test_slower_growth_reads_later():
    fast, _ = settle_time(*growing(tau=0.5e-9), 15e-9, 20e-9)
    slow, _ = settle_time(*growing(tau=1e-9), 15e-9, 20e-9)
    assert slow == pytest.approx(2 * fast - 2e-9, abs=0.2e-9)


def test_silent_core_is_an_error():
    time = np.arange(0, 20e-9 + STEP / 2, STEP)
    with pytest.raises(ValueError):
        settle_time(time, 1e-6 * np.sin(2 * np.pi * 40e9 * time), 15e-9, 20e-9, floor=1e-3)


def test_frequency_of_a_tone():
    time, signal = growing(tau=0.1e-9, f=39.3e9)
    assert frequency(time, signal, 10e-9, 20e-9) == pytest.approx(39.3e9, rel=1e-4)


def test_window_outside_the_record_fails():
    time, signal = growing(tau=0.1e-9)
    with pytest.raises(ValueError):
        frequency(time, signal, 10e-9, 30e-9)


# BIAS SETTLING

def rising_current(tau, delay=2e-9, final=2.4e-3, stop=20e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    mean = final * (1 - np.exp(-np.clip(time - delay, 0, None) / tau))
    return time, mean * (1 + 0.8 * np.sin(2 * np.pi * 80e9 * time))


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_mean_settle_time_of_a_known_rise(tau):
    time, current = rising_current(tau)
    assert mean_settle_time(time, current, 15e-9, 20e-9) == pytest.approx(2e-9 + np.log(10) * tau, abs=0.15e-9)


def test_mean_that_never_rises_is_an_error():
    time = np.arange(0, 20e-9 + STEP / 2, STEP)
    with pytest.raises(ValueError):
        mean_settle_time(time, np.zeros_like(time), 15e-9, 20e-9)
    time, current = rising_current(1e-9)
    current[time > 19.5e-9] *= 0.5
    with pytest.raises(ValueError, match="still under"):
        mean_settle_time(time, current, 15e-9, 20e-9)


# TAIL SETTLING BAND

CORE = 40e9


def settling_tail(tau, overshoot=0.5, start=5e-9, final=2.4e-3, stop=40e-9):
    """Class-C tail current at twice the core frequency, with some core frequency leaking in."""
    time = np.arange(0, stop + STEP / 2, STEP)
    mean = final * (1 + overshoot * np.exp(-np.clip(time - start, 0, None) / tau))
    mean[time < start] = 0
    carrier = 0.9 * np.sin(4 * np.pi * CORE * time) + 0.3 * np.sin(2 * np.pi * CORE * time)
    return time, mean * (1 + carrier)


@pytest.mark.parametrize("tau", [2e-9, 3e-9])
def test_band_settle_time_of_a_known_decay(tau):
    time, current = settling_tail(tau)
    expected = 5e-9 + tau * np.log(0.5 / 0.02)
    assert band_settle_time(time, current, 1 / CORE, 30e-9, 40e-9) == pytest.approx(expected, abs=0.05e-9)


def test_band_is_two_percent_either_side():
    time, current = settling_tail(2e-9, overshoot=-0.5)
    expected = 5e-9 + 2e-9 * np.log(0.5 / 0.02)
    assert band_settle_time(time, current, 1 / CORE, 30e-9, 40e-9) == pytest.approx(expected, abs=0.05e-9)


def test_mean_still_moving_at_the_end_fails():
    time, current = settling_tail(20e-9)
    with pytest.raises(ValueError, match="still outside"):
        band_settle_time(time, current, 1 / CORE, 30e-9, 40e-9)


def test_band_settle_needs_the_final_window_and_a_period():
    time, current = settling_tail(2e-9, stop=35e-9)
    with pytest.raises(ValueError):
        band_settle_time(time, current, 1 / CORE, 30e-9, 40e-9)
    time, current = settling_tail(2e-9)
    with pytest.raises(ValueError):
        band_settle_time(time, current, 0, 30e-9, 40e-9)
    with pytest.raises(ValueError):
        band_settle_time(time, np.zeros_like(current), 1 / CORE, 30e-9, 40e-9)
