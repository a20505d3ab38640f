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


def burst_case(offset, count=3000, step=25e-12):
    """A PRBS7 burst of 0.6 V amplitude with an offset given as a function of time."""
    bits = np.array(stimuli.prbs7(count), bool)
    time, volts = nrz(bits, 0.3, -0.3, delay=0.0, step=step)
    return bits, time, volts + offset(time)


def test_burst_of_no_offset_reads_zero_where_a_plain_mean_does_not():
    bits, time, volts = burst_case(lambda time: 0.0 * time)
    offsets, amplitudes = signal.burst_offsets(time, volts, bits, 0.0, BIT, 200)
    assert np.abs(offsets).max() < 0.1e-3
    assert amplitudes == pytest.approx(0.6, rel=1e-3)
    window = (time >= 200 * BIT) & (time <= 327 * BIT)
    assert np.trapezoid(volts[window], time[window]) / (127 * BIT) == pytest.approx(0.3 / 127, rel=0.02)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_burst_offset_that_grows_late_is_found_with_its_sign(sign):
    # zero until 1 us, then rising as 1 - exp(-t / 300 ns) toward 50 mV
    tau, final = 300e-9, 0.05
    bits, time, volts = burst_case(lambda time: sign * final * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / tau), 0.0))
    offsets, _ = signal.burst_offsets(time, volts, bits, 0.0, BIT, 200)
    assert np.abs(offsets[:int(1e-6 / BIT) - 327]).max() < 0.1e-3

    # the last window's mean of the offset, in closed form
    end = np.floor(time[-1] / BIT) * BIT
    start = end - 127 * BIT
    expected = final * (1 - tau / (end - start) * (np.exp(-(start - 1e-6) / tau) - np.exp(-(end - 1e-6) / tau)))
    assert offsets[-1] == pytest.approx(sign * expected, abs=0.2e-3)
    assert np.abs(offsets).max() == pytest.approx(expected, abs=0.2e-3)


def test_burst_windows_reach_the_end_of_the_run():
    bits, time, volts = burst_case(lambda time: 0.0 * time)
    run = time <= 2.0e-6
    offsets, _ = signal.burst_offsets(time[run], volts[run], bits, 0.0, BIT, 200)
    assert len(offsets) == 2500 - 127 - 200 + 1


def test_burst_run_too_short_for_one_window_fails():
    bits, time, volts = burst_case(lambda time: 0.0 * time, count=300)
    with pytest.raises(signal.MeasureError):
        signal.burst_offsets(time, volts, bits, 0.0, BIT, 200)


def limited_case(offset, count=700, tau=0.12e-9, step=10e-12):
    """A PRBS7 stream of 0.6 V amplitude, low-pass filtered so that each window's mean depends on its pattern, plus an offset of time."""
    bits = np.array(stimuli.prbs7(count), bool)
    time, volts = nrz(bits, 0.3, -0.3, delay=0.0, step=step)
    filtered = np.empty_like(volts)
    filtered[0] = volts[0]
    decay = np.exp(-step / tau)
    for index in range(1, len(volts)):
        filtered[index] = decay * filtered[index - 1] + (1 - decay) * volts[index]
    # the filtered stream's highs and lows differ by run length, so clip them the way a limiter does
    return bits, time, np.tanh(2.5 * filtered) / np.tanh(0.75) * 0.3 + offset(time)


def exponential_mean(amplitude, tau, start, end):
    """Mean of amplitude * exp(-t / tau) from start to end."""
    return amplitude * tau / (end - start) * (np.exp(-start / tau) - np.exp(-end / tau))


def test_short_windows_of_a_pattern_read_zero_where_their_plain_means_do_not():
    bits, time, volts = limited_case(lambda time: 0.0 * time)
    offsets = signal.short_offsets(time, volts, bits, 0.0, BIT, 100, 127)
    assert np.abs(offsets).max() < 0.2e-3
    plain = [np.mean(volts[(time >= k * BIT) & (time < (k + 32) * BIT)]) for k in range(100, 227)]
    assert np.abs(plain).max() > 20e-3


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_short_windows_follow_a_decaying_offset(sign):
    # 100 mV decaying as exp(-t / 12 ns), gone one period on: each window must read its own mean of that offset
    amplitude, tau = sign * 0.1, 12e-9
    bits, time, volts = limited_case(lambda time: amplitude * np.exp(-time / tau))
    start, count = 10, 127
    offsets = signal.short_offsets(time, volts, bits, 0.0, BIT, start, count)
    expected = [exponential_mean(amplitude, tau, k * BIT, (k + 32) * BIT) for k in range(start, start + count)]
    assert offsets == pytest.approx(expected, abs=0.2e-3)
    assert abs(offsets[0]) > 15e-3


def test_short_windows_need_the_run_to_reach_the_balanced_windows():
    bits, time, volts = limited_case(lambda time: 0.0 * time)
    # 127 windows from bit 100 need bits up to 100 + 127 - 47 + 126 + 127 = 433
    enough = time <= 434 * BIT
    assert len(signal.short_offsets(time[enough], volts[enough], bits, 0.0, BIT, 100, 127)) == 127
    short = time <= 420 * BIT
    with pytest.raises(signal.MeasureError, match="run holds"):
        signal.short_offsets(time[short], volts[short], bits, 0.0, BIT, 100, 127)


def test_short_windows_before_the_run_starts_fail():
    bits, time, volts = limited_case(lambda time: 0.0 * time)
    late = time >= 60 * BIT
    with pytest.raises(signal.MeasureError):
        signal.short_offsets(time[late], volts[late], bits, 0.0, BIT, 50, 127)
