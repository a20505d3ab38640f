"""Figures of the receiver benches, read from each run's raw files"""

import argparse
import os
import pathlib
import sys

import numpy as np

from . import raw, signal

STIMULI = pathlib.Path("build/stimuli")

BIT_S = 0.8e-9
WINDOW_BITS = 127
LIMITED_SWING_V = 0.3

# burst bench: the second burst starts at bit 282 (225.6 ns) and is judged from 150 ns on
BURST_JUDGED_FROM_BIT = 470
BURST_JUDGED_BITS = 300

# wake bench: three windows from 150 ns after each release; the final run is read from 150 ns
WAKE_JUDGED_AFTER_S = 150e-9
WAKE_WINDOW_COUNT = 3
WAKE_FINAL_FROM_BIT = 188
WAKE_PARK_READ_S = 1e-9
WAKE_SHORT_RUNS = ("ones", "zeros")
WAKE_LONG_RUNS = ("long_ones", "long_zeros")

# wake bench, short windows: every 32-bit window that starts in the period from 150 ns, against the same bits one period later
WAKE_SHORT_BITS = 32
WAKE_SHORT_STARTS = WINDOW_BITS

# wake at a chosen bit: the PD pin's 50 % crossing lies within this of the bit's start
RELEASE_EDGE_S = 0.2e-9

# long burst bench: released from the power-down operating point, every window to 2 us after release
BURST_RUN = "long_ones"
BURST_S = 2e-6
BURST_REPORT_S = (0.25e-6, 0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6)

# power-up bench: VDD in range at 99 % of the corner's supply; parked once both integrators and the
# replica level stay within 2 mV of where the run ends
POWERUP_IN_RANGE = 0.99
POWERUP_PARKED_V = 2e-3

# stability bench: the loop gains in the order that the deck writes them
LOOPS = ["tia_p_0", "tia_n_0", "tia_p_500u", "tia_n_500u", "az_track_50u", "az_track_500u", "az_fast_50u", "az_fast_500u"]

# test mode: codes 1 to 7 from 1 us, 1.2 us each, read over the last 0.4 us of each
CODE_START_S, CODE_S, CODE_READ_S = 1.0e-6, 1.2e-6, 0.4e-6

MAX_LATENCY_S = 2.0e-9


def say(name, value):
    print(f"{name} = {value:.6g}")


def bits_of(name, folder=STIMULI):
    path = pathlib.Path(folder) / f"{name}_bits.txt"
    if not path.is_file():
        raise signal.MeasureError(f"{path} is missing: run benches/stimuli.py first")
    text = path.read_text().strip()
    if not text or set(text) - {"0", "1"}:
        raise signal.MeasureError(f"{path} is not a bit string")
    return np.array([char == "1" for char in text])


def wake_releases(folder=STIMULI):
    """PD release times of the wake runs, from the parameters that the deck includes."""
    path = pathlib.Path(folder) / "wake_phases.inc"
    if not path.is_file():
        raise signal.MeasureError(f"{path} is missing: run benches/stimuli.py first")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        name, equals, value = words[-1].partition("=")
        if len(words) != 2 or words[0].lower() != ".param" or not equals:
            raise signal.MeasureError(f"{path} line {number} is not a .param line: {line[:60]!r}")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise signal.MeasureError(f"{path} line {number} has no number: {line[:60]!r}") from None
    releases = {}
    for run in WAKE_SHORT_RUNS + WAKE_LONG_RUNS:
        release = values.get(f"release_{run}")
        if release is None:
            raise signal.MeasureError(f"{path} gives no release_{run}")
        if not np.isfinite(release) or release <= 0:
            raise signal.MeasureError(f"{path} gives release_{run} = {release}, not a time in the run")
        releases[run] = release
    return releases


def levels_against_replica(plot, at):
    """Each integrator against the replica level at one time, in mV."""
    time = plot["time"]
    replica = float(np.interp(at, time, plot["v(xdut.xaz.vref)"]))
    return {side: (float(np.interp(at, time, plot[f"v(xdut.{side})"])) - replica) * 1e3 for side in ("vgp", "vgn")}


def park_levels(plot, release_s):
    """Each integrator against the replica level just before PD falls, in mV."""
    time = plot["time"]
    at = release_s - WAKE_PARK_READ_S
    if at <= time[0] or at > time[-1]:
        raise signal.MeasureError(f"the park is read at {at * 1e9:.1f} ns, outside the run")
    return levels_against_replica(plot, at)


def power_down_start(plot):
    """Each integrator against the replica level at the operating point of a run that starts in power-down, in mV."""
    pd = plot["v(pd)"]
    if not pd[0] > 0.5 * pd.max():
        raise signal.MeasureError("the run does not start in power-down")
    return levels_against_replica(plot, plot["time"][0])


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise signal.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def ac(folder):
    plot = raw.read(folder / "ac.raw", "ac")
    frequency = plot["frequency"].real
    zt = np.abs(plot["v(xdut.top)"] - plot["v(xdut.ton)"])
    reference = float(np.interp(100e6, frequency, zt))
    above = frequency >= 100e6
    below = np.flatnonzero(zt[above] < reference / np.sqrt(2))
    if not len(below):
        raise signal.MeasureError("the response never falls 3 dB below its 100 MHz value")
    index = np.flatnonzero(above)[below[0]]
    low, high = index - 1, index
    # interpolate the -3 dB crossing in log frequency
    fraction = (zt[low] - reference / np.sqrt(2)) / (zt[low] - zt[high])
    bandwidth = 10 ** (np.log10(frequency[low]) + fraction * (np.log10(frequency[high]) - np.log10(frequency[low])))
    say("zt_dbohm", 20 * np.log10(reference))
    say("bw_mhz", bandwidth / 1e6)
    say("peaking_db", 20 * np.log10(zt[above].max() / reference))


def stability(folder):
    expected = {f"stability_{loop}.raw" for loop in LOOPS}
    unknown = sorted(path.name for path in folder.glob("stability_*.raw") if path.name not in expected)
    if unknown:
        raise signal.MeasureError(f"{', '.join(unknown)} is not one of the loops measured here")
    margins, crossovers = [], []
    for loop in LOOPS:
        plot = raw.read(folder / f"stability_{loop}.raw", "ac")
        returned, injected = (plot.vectors.get(name, plot.vectors.get(f"v({name})")) for name in ("returned", "injected"))
        if returned is None or injected is None:
            raise signal.MeasureError(f"stability_{loop}.raw should hold the vectors returned and injected")
        margin, crossing = signal.phase_margin(plot["frequency"].real, -returned / injected)
        print(f"stability: {loop}: crossover {crossing / 1e6:.3f} MHz, margin {margin:.1f} deg")
        margins.append(margin)
        crossovers.append(crossing / 1e6)
    for margin in margins:
        say("pm_deg", margin)
    for crossover in crossovers:
        say("crossover_mhz", crossover)


def burst(folder):
    plot = raw.read(folder / "burst.raw", "tran")
    time = plot["time"]
    output = plot["v(outp)"] - plot["v(outn)"]
    bits = bits_of("burst")
    delay, height, errors = signal.align(time, output, bits, 0.0, BIT_S, BURST_JUDGED_FROM_BIT, BURST_JUDGED_BITS, MAX_LATENCY_S)
    start = BURST_JUDGED_FROM_BIT * BIT_S
    window = (time >= start) & (time <= start + BURST_JUDGED_BITS * BIT_S)
    current = -np.trapezoid(plot["i(vsupply)"][window], time[window]) / (time[window][-1] - time[window][0])
    print(f"burst: latency {delay * 1e12:.0f} ps, judged over {BURST_JUDGED_BITS} bits")
    say("bit_errors", errors)
    say("eye_mv", height * 1e3)
    say("supply_mw", current * corner_vdd() * 1e3)


def wake_final(folder, bits):
    """Latency and amplitude of the final run, PD low from the operating point."""
    final = raw.read(folder / "wake_final.raw", "tran")

    # a one drives LOP down, so the data reads on LON - LOP
    final_data = final["v(xdut.lon)"] - final["v(xdut.lop)"]
    delay, _, _ = signal.align(final["time"], final_data, bits, 0.0, BIT_S, WAKE_FINAL_FROM_BIT, WINDOW_BITS, MAX_LATENCY_S)
    chosen = bits[WAKE_FINAL_FROM_BIT:WAKE_FINAL_FROM_BIT + WINDOW_BITS]
    _, amplitude = signal.window_levels(final["time"], final_data, chosen, WAKE_FINAL_FROM_BIT * BIT_S + delay, BIT_S)
    print(f"wake: final amplitude {amplitude * 1e3:.1f} mV, latency {delay * 1e12:.0f} ps")
    return delay, amplitude


def wake_run_figures(plot, bits, release, delay, amplitude):
    """Worst 127-bit offset, amplitude error and worst 32-bit offset from 150 ns after a release, with the worst window's start."""
    data = plot["v(xdut.lon)"] - plot["v(xdut.lop)"]
    start = int(np.ceil((release + WAKE_JUDGED_AFTER_S) / BIT_S))
    windows = [start + index * WINDOW_BITS for index in range(WAKE_WINDOW_COUNT)]
    offset, error = signal.wake_figures(plot["time"], data, bits, delay, BIT_S, windows, amplitude, LIMITED_SWING_V)
    short = signal.short_offsets(plot["time"], data, bits, delay, BIT_S, start, WAKE_SHORT_STARTS, WAKE_SHORT_BITS, WINDOW_BITS)
    worst = int(np.argmax(np.abs(short)))
    return offset, error, short, (start + worst) * BIT_S + delay - release


def wake(folder):
    bits = bits_of("wake")
    releases = wake_releases()
    delay, amplitude = wake_final(folder, bits)

    offsets, shorts, errors, peaks, parks = {}, {}, {}, [], {}
    for run in WAKE_SHORT_RUNS + WAKE_LONG_RUNS:
        first = raw.read(folder / f"wake_{run}.raw", "tran")
        offset, error, short, worst_at = wake_run_figures(first, bits, releases[run], delay, amplitude)
        worst = int(np.argmax(np.abs(short)))
        phase = run.removeprefix("long_")
        park = "long" if run in WAKE_LONG_RUNS else "short"
        print(f"wake: {park} park, BRST ending after the longest run of {phase}, offset {offset * 1e3:.1f} mV, amplitude error {error:.2f} %")
        print(f"wake: {park} park, BRST ending after the longest run of {phase}, {WAKE_SHORT_BITS}-bit windows: first {short[0] * 1e3:.1f} mV, "
              f"worst {short[worst] * 1e3:.1f} mV in the window from {worst_at * 1e9:.1f} ns after release")
        offsets[run] = offset * 1e3
        shorts[run] = abs(short[worst]) * 1e3
        errors[run] = error
        peaks.append(float(first["v(inp)"].max()))
        before = park_levels(first, releases[run])
        if run in WAKE_LONG_RUNS:
            parks[run] = power_down_start(first)
            print(f"wake: power-down operating point before the run of {phase}, VGP {parks[run]['vgp']:.1f} mV, VGN {parks[run]['vgn']:.1f} mV "
                  f"against the replica, and {before['vgp']:.1f} mV, {before['vgn']:.1f} mV just before release")
        else:
            parks[run] = before
            print(f"wake: parked against the replica before release after the longest run of {phase}, VGP {before['vgp']:.1f} mV, VGN {before['vgn']:.1f} mV")
    say("offset_mv", signal.worst(offsets.values(), "max"))
    say("amplitude_error_pct", signal.worst(errors.values(), "max"))
    say("short_offset_mv", signal.worst(shorts.values(), "max"))
    say("inp_peak_v", signal.worst(peaks, "max"))
    say("long_offset_mv", signal.worst([offsets[run] for run in WAKE_LONG_RUNS], "max"))
    say("long_amplitude_error_pct", signal.worst([errors[run] for run in WAKE_LONG_RUNS], "max"))
    for run in WAKE_SHORT_RUNS:
        say("park_vgp_mv", parks[run]["vgp"])
        say("park_vgn_mv", parks[run]["vgn"])
    for run in WAKE_LONG_RUNS:
        say("long_park_vgp_mv", parks[run]["vgp"])
        say("long_park_vgn_mv", parks[run]["vgn"])


def release_of(plot):
    """PD release time of a run that starts in power-down, from the PD pin's falling edge, on the bit grid."""
    time, pd = plot["time"], plot["v(pd)"]
    high = pd[0]
    if not high > 0.5 * pd.max() or not pd[-1] < 0.5 * high:
        raise signal.MeasureError("the run does not start in power-down and end released")
    falls = np.flatnonzero((pd[:-1] >= 0.5 * high) & (pd[1:] < 0.5 * high))
    if len(falls) != 1:
        raise signal.MeasureError(f"PD falls {len(falls)} times in the run, where it must fall once")
    index = falls[0]
    crossing = time[index] + (0.5 * high - pd[index]) / (pd[index + 1] - pd[index]) * (time[index + 1] - time[index])
    bit = int(round(crossing / BIT_S))
    if abs(crossing - bit * BIT_S) > RELEASE_EDGE_S:
        raise signal.MeasureError(f"PD falls at {crossing * 1e9:.3f} ns, not at the start of a bit")
    return bit


def wake_point(folder):
    bits = bits_of("wake")
    delay, amplitude = wake_final(folder, bits)
    plot = raw.read(folder / "wake_point.raw", "tran")
    bit = release_of(plot)
    release = bit * BIT_S
    offset, error, short, worst_at = wake_run_figures(plot, bits, release, delay, amplitude)
    parked = power_down_start(plot)
    print(f"wake point: released at the start of bit {bit}, {release * 1e9:.1f} ns, from the power-down operating point, "
          f"VGP {parked['vgp']:.2f} mV and VGN {parked['vgn']:.2f} mV against the replica there")
    print(f"wake point: offset {offset * 1e3:.1f} mV, amplitude error {error:.2f} %, {WAKE_SHORT_BITS}-bit windows: first "
          f"{short[0] * 1e3:.1f} mV, worst {short[int(np.argmax(np.abs(short)))] * 1e3:.1f} mV in the window from {worst_at * 1e9:.1f} ns after release")
    say("release_bit", bit)
    say("offset_mv", offset * 1e3)
    say("amplitude_error_pct", error)
    say("short_offset_mv", float(np.max(np.abs(short))) * 1e3)


def wake_long(folder):
    bits = bits_of("wake")
    release = wake_releases()[BURST_RUN]
    plot = raw.read(folder / "wake_long.raw", "tran")
    end = release + BURST_S
    if plot["time"][-1] < end:
        raise signal.MeasureError(f"the run ends at {plot['time'][-1] * 1e9:.1f} ns, before the burst ends at {end * 1e9:.1f} ns")
    keep = plot["time"] <= end
    time = plot["time"][keep]
    data = (plot["v(xdut.lon)"] - plot["v(xdut.lop)"])[keep]

    # take the latency from the burst's last full window
    last = int((end - MAX_LATENCY_S) / BIT_S) - WINDOW_BITS
    delay, _, _ = signal.align(time, data, bits, 0.0, BIT_S, last, WINDOW_BITS, MAX_LATENCY_S)
    start = int(np.ceil((release + WAKE_JUDGED_AFTER_S) / BIT_S))
    offsets, amplitudes = signal.burst_offsets(time, data, bits, delay, BIT_S, start, WINDOW_BITS)
    if amplitudes[-1] < LIMITED_SWING_V:
        raise signal.MeasureError(f"the amplitude at the end of the burst, {amplitudes[-1] * 1e3:.1f} mV, is below the limited swing {LIMITED_SWING_V * 1e3:.1f} mV")

    # report the windows that end at a few times after release, then the worst
    ends = (start + np.arange(len(offsets)) + WINDOW_BITS) * BIT_S + delay - release
    for after in BURST_REPORT_S:
        index = min(int(np.searchsorted(ends, after)), len(offsets) - 1)
        print(f"wake long: window ending {ends[index] * 1e9:.0f} ns after release, offset {offsets[index] * 1e3:.1f} mV, amplitude {amplitudes[index] * 1e3:.1f} mV")
    worst = int(np.argmax(np.abs(offsets)))
    print(f"wake long: {len(offsets)} windows from {WAKE_JUDGED_AFTER_S * 1e9:.0f} ns after release, latency {delay * 1e12:.0f} ps, "
          f"worst offset {offsets[worst] * 1e3:.1f} mV in the window ending {ends[worst] * 1e9:.0f} ns after release")
    say("offset_mv", signal.worst(np.abs(offsets) * 1e3, "max"))
    say("end_offset_mv", abs(offsets[-1]) * 1e3)


def powerup(folder):
    plot = raw.read(folder / "powerup.raw", "tran")
    time, supply = plot["time"], plot["v(vdd)"]
    rising = np.flatnonzero(supply >= POWERUP_IN_RANGE * corner_vdd())
    if not len(rising):
        raise signal.MeasureError(f"VDD never reaches {POWERUP_IN_RANGE * 100:.0f} % of {corner_vdd()} V")
    in_range = time[rising[0]]

    # parked from the last time that a node was more than the margin from its end level
    replica = plot["v(xdut.xaz.vref)"]
    away = (np.abs(replica - replica[-1]) > POWERUP_PARKED_V)
    for side in ("vgp", "vgn"):
        away |= np.abs(plot[f"v(xdut.{side})"] - replica) > POWERUP_PARKED_V
    if away[-1] or not away.any():
        raise signal.MeasureError("the integrators do not park within the run, or start parked")
    parked = time[np.flatnonzero(away)[-1] + 1]
    if parked > time[-1] - 0.25 * (time[-1] - in_range):
        raise signal.MeasureError(f"the integrators park at {parked * 1e6:.2f} us, too near the end of the run to show that they stay")
    print(f"powerup: VDD in range at {in_range * 1e9:.0f} ns, integrators within {POWERUP_PARKED_V * 1e3:.0f} mV of the replica level "
          f"from {parked * 1e9:.0f} ns, VGP {plot['v(xdut.vgp)'][-1]:.4f} V at the end")
    say("park_after_ns", (parked - in_range) * 1e9)
    say("inp_over_vdd_v", float(np.max(plot["v(inp)"] - supply)))


def testmode(folder):
    plot = raw.read(folder / "testmode.raw", "tran")
    time, monitor = plot["time"], plot["v(mon)"] - plot["v(refmon)"]
    levels = []
    for code in range(1, 8):
        end = CODE_START_S + code * CODE_S
        window = (time >= end - CODE_READ_S) & (time <= end)
        if np.count_nonzero(window) < 10:
            raise signal.MeasureError(f"code {code} has no samples in its read window")
        levels.append(float(np.trapezoid(monitor[window], time[window]) / (time[window][-1] - time[window][0])))
    steps = np.diff(levels) * 1e3
    print("testmode: MON - REFMON per code (mV): " + " ".join(f"{level * 1e3:.2f}" for level in levels))
    for index, step in enumerate(steps, start=1):
        say(f"step{index}_mv", step)
    say("min_step_mv", signal.worst(steps, "min"))


def powerdown(folder):
    currents = []
    for case in ("dark", "lit"):
        plot = raw.read(folder / f"powerdown_{case}.raw", "tran")
        time = plot["time"]
        window = time >= 100e-9
        if np.count_nonzero(window) < 10:
            raise signal.MeasureError(f"powerdown {case}: the run ends before 100 ns")
        current = -np.trapezoid(plot["i(vsupply)"][window], time[window]) / (time[window][-1] - time[window][0])
        print(f"powerdown: {case} supply current {current * 1e6:.3f} uA, INP {plot['v(inp)'][-1]:.3f} V")
        currents.append(current * 1e6)
    say("ipd_ua", signal.worst(currents, "max"))


BENCHES = {"ac": ac, "stability": stability, "burst": burst, "wake": wake, "wake_point": wake_point, "wake_long": wake_long, "powerup": powerup, "testmode": testmode, "powerdown": powerdown}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    try:
        BENCHES[arguments.bench](pathlib.Path(arguments.folder))
    except (raw.RawError, signal.MeasureError) as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
