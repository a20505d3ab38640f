import numpy as np
import pytest

from measure import signal
from benches import stimuli

BIT = 0.8e-9


def nrz(bits, high, low, delay, edge=80e-12, step=10e-12, sign=1.0):
    """A waveform of the bits with linear edges, delayed."""
    points = stimuli.pwl_points(bits, BIT, edge, delay, high, low)
    time = np.arange(0, delay + (len(bits) + 2) * BIT, step)
    point_times, point_values = zip(*points)
    # the first point is at 0; hold the first level until the delayed stream begins
    values = np.interp(time, (0.0,) + tuple(t for t in point_times[1:]), point_values)
    return time, sign * values


def test_eye_of_known_height():
    bits = stimuli.prbs7(127)
    time, volts = nrz(bits, 0.2, -0.2, delay=0.3e-9)
    delay, height, errors = signal.align(time, volts, bits, 0.0, BIT, 10, 100, 2e-9)
    assert height == pytest.approx(0.4, rel=0.02)
    assert delay == pytest.approx(0.3e-9, abs=0.25 * BIT)
    assert errors == 0


def test_inverted_eye_fails():
    bits = stimuli.prbs7(127)
    time, volts = nrz(bits, 0.2, -0.2, delay=0.0, sign=-1.0)
    _, height, errors = signal.align(time, volts, bits, 0.0, BIT, 10, 100, 0.5e-9)
    assert height < 0
    assert errors > 40


def test_eye_height_against_half_swing():
    bits = stimuli.prbs7(127)
    time, volts = nrz(bits, 0.1, -0.1, delay=0.0)
    _, height, _ = signal.align(time, volts, bits, 0.0, BIT, 10, 100, 0.5e-9)
    assert height == pytest.approx(0.2, rel=0.02)


def test_exponential_time_constant():
    time = np.linspace(0, 20e-9, 2001)
    volts = 0.7 - 0.5 * np.exp(-time / 2e-9)
    assert signal.time_constant(time, volts) == pytest.approx(2e-9, rel=0.02)


def test_exponential_falling():
    time = np.linspace(0, 40e-9, 4001)
    volts = 0.1 + 1.0 * np.exp(-time / 5e-9)
    assert signal.time_constant(time, volts) == pytest.approx(5e-9, rel=0.02)


def test_flat_waveform_has_no_time_constant():
    with pytest.raises(signal.MeasureError):
        signal.time_constant(np.linspace(0, 1e-9, 100), np.ones(100))


@pytest.mark.parametrize("values", [[12.0, 3.0], [3.0, 12.0]])
def test_worst_of_a_maximum_is_largest(values):
    assert signal.worst(values, "max") == 12.0


@pytest.mark.parametrize("values", [[12.0, 3.0], [3.0, 12.0]])
def test_worst_of_a_minimum_is_smallest(values):
    assert signal.worst(values, "min") == 3.0


def test_worst_refuses_nan_and_empty():
    with pytest.raises(signal.MeasureError):
        signal.worst([1.0, float("nan")], "max")
    with pytest.raises(signal.MeasureError):
        signal.worst([], "min")


def test_samples_outside_run_fail():
    with pytest.raises(signal.MeasureError):
        signal.samples([0, 1e-9], [0, 1], 0.0, BIT, 10)


def wake_bits():
    return np.array(stimuli.prbs7(600), bool)


def test_wake_of_a_healthy_receiver():
    bits = wake_bits()
    time, volts = nrz(bits, 0.3, -0.3, delay=0.0)
    offset, error = signal.wake_figures(time, volts, bits, 0.0, BIT, [200, 327], 0.6, 0.3)
    assert offset < 0.01
    assert error < 2.0


def test_wake_of_a_receiver_on_the_rail_fails():
    bits = wake_bits()
    time = np.arange(0, 500e-9, 10e-12)
    volts = np.full_like(time, -0.45)
    offset, _ = signal.wake_figures(time, volts, bits, 0.0, BIT, [200, 327], 0.6, 0.3)
    assert offset * 1e3 > 40


def test_wake_with_a_dead_final_run_fails():
    bits = wake_bits()
    time = np.arange(0, 500e-9, 10e-12)
    with pytest.raises(signal.MeasureError):
        signal.wake_figures(time, np.zeros_like(time), bits, 0.0, BIT, [200], 0.0, 0.3)


def test_wake_offset_sign_and_size():
    bits = wake_bits()
    time, volts = nrz(bits, 0.3, -0.3, delay=0.0)
    offset, _ = signal.wake_figures(time, volts + 0.05, bits, 0.0, BIT, [200], 0.6, 0.3)
    assert offset == pytest.approx(0.05, abs=0.006)


def loop(frequency, unity, pole, sign=1.0):
    s = 2j * np.pi * frequency
    return sign * (2 * np.pi * unity) / s / (1 + s / (2 * np.pi * pole))


def test_phase_margin_of_integrator_with_pole():
    frequency = np.logspace(3, 10, 2000)
    margin, crossing = signal.phase_margin(frequency, loop(frequency, 1e6, 1e6))
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.786)), abs=0.5)
    assert crossing == pytest.approx(0.786e6, rel=0.01)


def test_phase_margin_shrinks_with_a_lower_pole():
    frequency = np.logspace(3, 10, 2000)
    wide, _ = signal.phase_margin(frequency, loop(frequency, 1e6, 10e6))
    narrow, _ = signal.phase_margin(frequency, loop(frequency, 1e6, 0.3e6))
    assert wide == pytest.approx(84.3, abs=0.5)
    assert narrow < 35


def test_positive_feedback_has_no_margin():
    frequency = np.logspace(3, 10, 2000)
    margin, _ = signal.phase_margin(frequency, loop(frequency, 1e6, 10e6, sign=-1.0))
    assert margin < 0


def test_positive_feedback_with_dc_gain_has_no_margin():
    frequency = np.logspace(3, 10, 2000)
    gain = -100 / (1 + 1j * frequency / 1e5)
    margin, _ = signal.phase_margin(frequency, gain)
    assert margin < 5
