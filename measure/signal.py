"""Eye, bit error, settling and worst-case figures"""

import numpy as np


class MeasureError(ValueError):
    """A waveform from which the figure cannot be taken."""


def samples(time, volts, start_s, bit_s, count, delay_s=0.0):
    """Values at bit centres: start + delay + (k + 1/2) bit."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    at = start_s + delay_s + (np.arange(count) + 0.5) * bit_s
    if count < 1 or at[0] < time[0] or at[-1] > time[-1]:
        raise MeasureError(f"bit centres {at[0] if count else start_s:.4g} to {at[-1] if count else start_s:.4g} s lie outside the run")
    return np.interp(at, time, volts)


def eye_height(values, bits):
    """Vertical opening at one phase: lowest one less highest zero."""
    values, bits = np.asarray(values, float), np.asarray(bits, bool)
    if len(values) != len(bits):
        raise MeasureError("as many samples as bits are needed")
    if bits.all() or not bits.any():
        raise MeasureError("an eye needs both ones and zeros")
    return float(values[bits].min() - values[~bits].max())


def bit_errors(values, bits):
    """Decisions at zero threshold that differ from the bits sent (one is positive)."""
    values, bits = np.asarray(values, float), np.asarray(bits, bool)
    if len(values) != len(bits):
        raise MeasureError("as many samples as bits are needed")
    return int(np.count_nonzero((values > 0) != bits))


def align(time, volts, bits, first_bit_s, bit_s, skip_bits, count, max_delay_s, steps_per_bit=16):
    """Best latency and phase: the delay within 0 to max_delay_s that opens the eye widest.

    The bits sent start at first_bit_s; the eye is judged on bits skip_bits to skip_bits + count.
    Returns (delay_s, eye_height, bit_errors) at that delay.
    """
    bits = np.asarray(bits, bool)
    if skip_bits + count > len(bits):
        raise MeasureError(f"{skip_bits + count} bits are judged but only {len(bits)} were sent")
    sent = bits[skip_bits:skip_bits + count]
    delays = np.arange(int(max_delay_s / bit_s * steps_per_bit) + 1) * bit_s / steps_per_bit
    heights = [eye_height(samples(time, volts, first_bit_s + skip_bits * bit_s, bit_s, count, delay), sent) for delay in delays]

    # take the middle of the widest-open run of delays, not its first edge
    top = int(np.argmax(heights))
    tolerance = 0.02 * abs(heights[top])
    last = top
    while last + 1 < len(delays) and heights[last + 1] >= heights[top] - tolerance:
        last += 1
    delay = delays[(top + last) // 2]
    values = samples(time, volts, first_bit_s + skip_bits * bit_s, bit_s, count, delay)
    return float(delay), eye_height(values, sent), bit_errors(values, sent)


def time_constant(time, volts):
    """Time constant of a single-pole settling waveform, from a straight-line fit of log distance to the end value."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if len(time) < 8:
        raise MeasureError("too few points for a time constant")
    final = volts[-1]
    distance = np.abs(volts - final)
    start = distance[0]
    if start <= 0:
        raise MeasureError("the waveform does not move")
    keep = (distance < 0.9 * start) & (distance > 0.05 * start)
    if np.count_nonzero(keep) < 4:
        raise MeasureError("the waveform has no exponential part between 90% and 5% of its step")
    slope = np.polyfit(time[keep], np.log(distance[keep]), 1)[0]
    if slope >= 0:
        raise MeasureError("the waveform grows away from its end value")
    return float(-1.0 / slope)


def worst(values, limit):
    """The value nearest to failing: the largest for a maximum, the smallest for a minimum."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no value to pick the worst from")
    if any(np.isnan(values)):
        raise MeasureError("a value is not a number")
    if limit == "max":
        return max(values)
    if limit == "min":
        return min(values)
    raise MeasureError(f"limit is 'max' or 'min', not {limit!r}")


def window_levels(time, volts, bits, start_s, bit_s):
    """Mean, and mean high less mean low at bit centres, over the bits of one window."""
    bits = np.asarray(bits, bool)
    values = samples(time, volts, start_s, bit_s, len(bits))
    window = (np.asarray(time) >= start_s) & (np.asarray(time) <= start_s + len(bits) * bit_s)
    mean = float(np.trapezoid(np.asarray(volts)[window], np.asarray(time)[window]) / (len(bits) * bit_s))
    if bits.all() or not bits.any():
        raise MeasureError("a window needs both ones and zeros")
    return mean, float(values[bits].mean() - values[~bits].mean())


def wake_figures(time, volts, bits, first_bit_s, bit_s, windows, final_amplitude, limited_swing, window_bits=127):
    """Worst offset (absolute window mean) and amplitude error (percent of final) over 127-bit windows.

    bits are the bits sent from first_bit_s on; each window's bit centres are taken in step with them.
    The final amplitude must reach the limiter's swing, so a receiver that never wakes fails.
    """
    if final_amplitude < limited_swing:
        raise MeasureError(f"final amplitude {final_amplitude * 1e3:.1f} mV is below the limited swing {limited_swing * 1e3:.1f} mV")
    bits = np.asarray(bits, bool)
    offsets, errors = [], []
    for start_bit in windows:
        chosen = bits[start_bit:start_bit + window_bits]
        if len(chosen) < window_bits:
            raise MeasureError(f"window at bit {start_bit} runs past the bits sent")
        mean, amplitude = window_levels(time, volts, chosen, first_bit_s + start_bit * bit_s, bit_s)
        offsets.append(abs(mean))
        errors.append(abs(amplitude - final_amplitude) / final_amplitude * 100.0)
    return worst(offsets, "max"), worst(errors, "max")


def bit_integrals(time, volts, first_bit_s, bit_s, start_bit, last_bit):
    """Integral of the waveform from its first point to each bit boundary start_bit to last_bit, exact between its points."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (volts[1:] + volts[:-1]) / 2)))
    edges = first_bit_s + np.arange(start_bit, last_bit + 1) * bit_s
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    at_edges = np.interp(edges, time, volts)
    return area[index] + (edges - time[index]) * (volts[index] + at_edges) / 2


def burst_offsets(time, volts, bits, first_bit_s, bit_s, start_bit, window_bits=127):
    """Offset and amplitude of every window of window_bits from start_bit on, as far as the run reaches.

    bits are the bits sent from first_bit_s on, and window k covers bits start_bit + k onwards.
    The offset is the window's mean less the mean that a receiver with no offset shows for the
    same bits, half the amplitude times the window's ones less zeros over its length.
    """
    time, volts, bits = np.asarray(time, float), np.asarray(volts, float), np.asarray(bits, bool)
    last_bit = min(len(bits), int(np.floor((time[-1] - first_bit_s) / bit_s + 1e-9)))
    count = last_bit - window_bits - start_bit + 1
    if start_bit < 0 or count < 1:
        raise MeasureError(f"the run holds no window of {window_bits} bits from bit {start_bit} on")

    integral = bit_integrals(time, volts, first_bit_s, bit_s, start_bit, last_bit)
    means = (integral[window_bits:] - integral[:-window_bits]) / (window_bits * bit_s)

    # mean high less mean low at bit centres, window by window
    values = samples(time, volts, first_bit_s + start_bit * bit_s, bit_s, last_bit - start_bit)
    ones = bits[start_bit:last_bit]

    def sliding(array):
        total = np.concatenate(([0.0], np.cumsum(array)))
        return total[window_bits:] - total[:-window_bits]

    high_count, high_sum = sliding(ones.astype(float)), sliding(np.where(ones, values, 0.0))
    low_count, low_sum = window_bits - high_count, sliding(np.where(ones, 0.0, values))
    if np.any(high_count == 0) or np.any(low_count == 0):
        raise MeasureError("a window needs both ones and zeros")
    amplitudes = high_sum / high_count - low_sum / low_count
    pattern = amplitudes / 2 * (high_count - low_count) / window_bits
    return means - pattern, amplitudes


def short_offsets(time, volts, bits, first_bit_s, bit_s, start_bit, count, short_bits=32, period_bits=127):
    """Offset of each short window of short_bits that starts at bits start_bit to start_bit + count - 1.

    A short window of data carries the pattern's own mean, from its run lengths and edges. So each
    one is taken less the mean of the same bits one pattern period later, and the balanced mean of
    the period_bits window centred on that later window (as burst_offsets reads it) is added back.
    The reading is the short window's own mean where the offset one period later is level over the
    balanced window; a slope there is read as it is, a curvature adds its difference between the two
    windows. The run must reach the end of the last of those balanced windows.
    """
    time, volts, bits = np.asarray(time, float), np.asarray(volts, float), np.asarray(bits, bool)
    if count < 1 or short_bits < 1 or short_bits >= period_bits:
        raise MeasureError(f"{count} windows of {short_bits} bits against a period of {period_bits} bits cannot be read")
    later = start_bit + period_bits
    balanced_start = later - (period_bits - short_bits) // 2
    needed = balanced_start + count - 1 + period_bits
    reached = min(len(bits), int(np.floor((time[-1] - first_bit_s) / bit_s + 1e-9)))
    if start_bit < 0 or time[0] > first_bit_s + start_bit * bit_s or needed > reached:
        raise MeasureError(f"windows of {short_bits} bits from bit {start_bit} need bits {start_bit} to {needed} one period on, "
                           f"and the run holds bits up to {reached}")
    integral = bit_integrals(time, volts, first_bit_s, bit_s, start_bit, later + count - 1 + short_bits)

    def means(first):
        at = first - start_bit + np.arange(count)
        return (integral[at + short_bits] - integral[at]) / (short_bits * bit_s)

    balanced, _ = burst_offsets(time, volts, bits[:needed], first_bit_s, bit_s, balanced_start, period_bits)
    if len(balanced) != count:
        raise MeasureError(f"{len(balanced)} balanced windows were read where {count} are needed")
    return means(start_bit) - means(later) + balanced


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency of a negative-feedback loop gain, at its first unity crossing."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain starts below unity")
    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not len(falling):
        raise MeasureError("the loop gain never falls through unity")
    index = falling[0]

    # unwrap from the low-frequency phase, taken within (-225, 45] so that a positive-feedback loop reads a negative margin
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.ceil((phase[0] - 45.0) / 360.0)
    fraction = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    at = phase[index] + fraction * (phase[index + 1] - phase[index])
    crossing = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
    return float(180.0 + at), float(crossing)
