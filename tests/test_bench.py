import numpy as np
import pytest

from benches import stimuli
from measure import bench, raw, signal


def write_raw(path, plotname, names, columns, complex_values=False):
    """A binary raw file in ngspice's layout, with the first vector as the scale."""
    header = [
        "Title: test case",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns[0])}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(column, complex) for column in columns])
    if complex_values:
        interleaved = np.empty((len(table), 2 * len(names)))
        interleaved[:, 0::2], interleaved[:, 1::2] = table.real, table.imag
        table = interleaved
    else:
        table = table.real
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def integrator(frequency, unity, pole):
    s = 2j * np.pi * frequency
    return (2 * np.pi * unity) / s / (1 + s / (2 * np.pi * pole))


def expected_loop(unity, pole):
    """Crossover and phase margin of an integrator with one pole, in closed form."""
    ratio = (pole / unity) ** 2
    crossover = unity * np.sqrt((-ratio + np.sqrt(ratio ** 2 + 4 * ratio)) / 2)
    return crossover, 90 - np.degrees(np.arctan(crossover / pole))


def stability_cases(folder):
    """Eight loops of known crossover: the k-th crosses near k MHz, with a pole at or above it."""
    frequency = np.logspace(0, 10, 1001)
    answers = []
    for index, loop in enumerate(bench.LOOPS):
        unity = (index + 1) * 1e6
        pole = unity if index % 2 == 0 else 10 * unity
        returned = -integrator(frequency, unity, pole)
        write_raw(folder / f"stability_{loop}.raw", "AC Analysis", ["frequency", "returned", "injected"],
                  [frequency, returned, np.ones_like(frequency)], complex_values=True)
        answers.append(expected_loop(unity, pole))
    return answers


def printed(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(f"{name} =")]


def test_written_raw_reads_back(tmp_path):
    frequency = np.logspace(3, 6, 7)
    write_raw(tmp_path / "loop.raw", "AC Analysis", ["frequency", "returned"], [frequency, 1j * frequency], True)
    plot = raw.read(tmp_path / "loop.raw", "ac")
    assert np.allclose(plot["frequency"].real, frequency)
    assert np.allclose(plot["returned"], 1j * frequency)


def test_stability_prints_each_crossover_in_loop_order(tmp_path, capsys):
    answers = stability_cases(tmp_path)
    print("stability: eight known loops written")
    bench.stability(tmp_path)
    output = capsys.readouterr().out
    crossovers, margins = printed(output, "crossover_mhz"), printed(output, "pm_deg")
    assert len(crossovers) == len(margins) == 8
    for (crossover, margin), read_crossover, read_margin in zip(answers, crossovers, margins):
        assert read_crossover == pytest.approx(crossover / 1e6, rel=0.01)
        assert read_margin == pytest.approx(margin, abs=0.5)
    assert margins[0] == pytest.approx(51.8, abs=0.5)
    assert crossovers[0] == pytest.approx(0.786, rel=0.01)


def test_stability_of_positive_feedback_reads_negative(tmp_path, capsys):
    stability_cases(tmp_path)
    frequency = np.logspace(0, 10, 1001)
    write_raw(tmp_path / "stability_az_fast_500u.raw", "AC Analysis", ["frequency", "returned", "injected"],
              [frequency, integrator(frequency, 8e6, 80e6), np.ones_like(frequency)], complex_values=True)
    bench.stability(tmp_path)
    margins = printed(capsys.readouterr().out, "pm_deg")
    assert margins[-1] < 0


def test_stability_with_a_loop_missing_fails(tmp_path):
    stability_cases(tmp_path)
    (tmp_path / "stability_az_track_50u.raw").unlink()
    with pytest.raises(raw.RawError):
        bench.stability(tmp_path)


def test_stability_with_an_unknown_loop_fails(tmp_path):
    stability_cases(tmp_path)
    (tmp_path / "stability_az_cm.raw").write_bytes((tmp_path / "stability_tia_p_0.raw").read_bytes())
    with pytest.raises(signal.MeasureError):
        bench.stability(tmp_path)


def test_stability_with_a_truncated_loop_fails(tmp_path):
    stability_cases(tmp_path)
    path = tmp_path / "stability_tia_n_500u.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawError):
        bench.stability(tmp_path)


def test_wake_releases_match_the_stimuli(tmp_path):
    stimuli.write_all(tmp_path)
    bits = stimuli.prbs7(int(stimuli.WAKE_END_S / stimuli.BIT_S) + 1)
    releases = bench.wake_releases(tmp_path)
    for phase, value in stimuli.wake_releases(bits).items():
        assert releases[phase] == pytest.approx(value, rel=1e-6)
    for phase, value in stimuli.wake_releases(bits, stimuli.WAKE_LONG_PARK_S).items():
        assert releases[f"long_{phase}"] == pytest.approx(value, rel=1e-6)
    short = [releases[run] for run in bench.WAKE_SHORT_RUNS]
    long = [releases[run] for run in bench.WAKE_LONG_RUNS]
    assert min(short) > stimuli.WAKE_PD_RAISE_S + stimuli.WAKE_PARK_S - stimuli.BIT_S
    assert stimuli.WAKE_LONG_PARK_S < min(long) - 10e-9
    assert max(long) < min(short)


def test_wake_releases_of_a_known_file(tmp_path):
    (tmp_path / "wake_phases.inc").write_text(
        "* four releases\n.param pd_raise=2e-08\n.param release_ones=3.5e-07\n.param release_zeros=3.6e-07\n"
        ".param release_long_ones=5.2e-08\n.param release_long_zeros=5.68e-08\n")
    assert bench.wake_releases(tmp_path) == pytest.approx({"ones": 3.5e-7, "zeros": 3.6e-7, "long_ones": 5.2e-8, "long_zeros": 5.68e-8})


def test_wake_releases_missing_file_fails(tmp_path):
    with pytest.raises(signal.MeasureError, match="missing"):
        bench.wake_releases(tmp_path)


@pytest.mark.parametrize("text", [
    ".param release_ones=3.5e-07\n",
    ".param release_ones=3.5e-07\n.param release_zeros=3.6e-07\n.param release_long_ones=5.2e-08\n",
    ".param release_ones=3.5e-07\n.param release_zeros=soon\n",
    ".param release_ones=3.5e-07\nrelease_zeros 3.6e-07\n",
    ".param release_ones=3.5e-07\n.param release_zeros=-3.6e-07\n",
    "",
])
def test_wake_releases_garbled_file_fails(tmp_path, text):
    (tmp_path / "wake_phases.inc").write_text(text)
    with pytest.raises(signal.MeasureError):
        bench.wake_releases(tmp_path)


def park_plot(release, vectors=("time", "v(xdut.vgp)", "v(xdut.vgn)", "v(xdut.xaz.vref)")):
    """Integrators that settle 50 mV above and 20 mV below a 0.3 V replica, then jump at release."""
    time = np.linspace(0, 500e-9, 5001)
    settled = 1 - np.exp(-time / 50e-9)
    after = time >= release
    values = {
        "time": time,
        "v(xdut.vgp)": np.where(after, 0.8, 0.30 + 0.05 * settled),
        "v(xdut.vgn)": np.where(after, 0.1, 0.30 - 0.02 * settled),
        "v(xdut.xaz.vref)": np.full_like(time, 0.30),
    }
    return raw.Plot("test case", "Transient Analysis", False, {name: values[name] for name in vectors})


def test_park_levels_against_the_replica():
    park = bench.park_levels(park_plot(356.8e-9), 356.8e-9)
    assert park["vgp"] == pytest.approx(50.0, abs=0.5)
    assert park["vgn"] == pytest.approx(-20.0, abs=0.5)


def test_park_levels_without_the_replica_fail():
    plot = park_plot(356.8e-9, vectors=("time", "v(xdut.vgp)", "v(xdut.vgn)"))
    with pytest.raises(raw.RawError):
        bench.park_levels(plot, 356.8e-9)


def test_park_levels_outside_the_run_fail():
    with pytest.raises(signal.MeasureError):
        bench.park_levels(park_plot(356.8e-9), 600e-9)


def test_power_down_start_reads_the_operating_point():
    plot = park_plot(356.8e-9)
    plot.vectors["v(pd)"] = np.where(plot["time"] < 356.8e-9, 1.8, 0.0)
    plot.vectors["v(xdut.vgp)"] = plot["v(xdut.vgp)"] + 0.004
    start = bench.power_down_start(plot)
    assert start["vgp"] == pytest.approx(4.0, abs=0.01)
    assert start["vgn"] == pytest.approx(0.0, abs=0.01)


def test_power_down_start_of_a_run_that_starts_awake_fails():
    plot = park_plot(356.8e-9)
    plot.vectors["v(pd)"] = np.where((plot["time"] > 20e-9) & (plot["time"] < 356.8e-9), 1.8, 0.0)
    with pytest.raises(signal.MeasureError, match="power-down"):
        bench.power_down_start(plot)


def test_power_down_start_without_pd_fails():
    with pytest.raises(raw.RawError):
        bench.power_down_start(park_plot(356.8e-9))


WAKE_VECTORS = ["time", "v(xdut.lop)", "v(xdut.lon)", "v(inp)", "v(xdut.vgp)", "v(xdut.vgn)", "v(xdut.xaz.vref)"]


def wake_case(folder, offsets_mv, amplitudes_v, long_start=(2.0, -1.0), decays=None):
    """Raw files of the wake bench: a receiver on the rail until release, then data of the given offset and amplitude.

    decays gives a run an added offset of (mV, s): that much at 150 ns after release, decaying with that time constant.
    """
    stimuli.write_all(folder / "build" / "stimuli")
    bits = stimuli.prbs7(int(stimuli.WAKE_END_S / stimuli.BIT_S) + 1)
    releases = bench.wake_releases(folder / "build" / "stimuli")
    time = np.arange(0, 830e-9, 20e-12)
    point_times, point_values = zip(*stimuli.pwl_points(bits, stimuli.BIT_S, stimuli.EDGE_S))
    data = np.interp(time, point_times, point_values) - 0.5
    replica = np.full_like(time, 0.6)

    # the final run: the burst settled from the start
    final = 0.6 * data
    write_raw(folder / "wake_final.raw", "Transient Analysis", ["time", "v(xdut.lop)", "v(xdut.lon)"], [time, -final / 2, final / 2])

    for run, release in releases.items():
        awake = time > release + 20e-9
        output = np.where(awake, amplitudes_v[run] * data + offsets_mv[run] * 1e-3, -0.45)
        if decays and run in decays:
            size, tau = decays[run]
            output = output + np.where(awake, size * 1e-3 * np.exp(-(time - release - 150e-9) / tau), 0.0)
        long = run in bench.WAKE_LONG_RUNS
        start = long_start if long else (30.0, -5.0)
        columns = [time, -output / 2, output / 2, np.full_like(time, 0.7),
                   replica + np.where(time < release, start[0] * 1e-3, 0.3), replica + np.where(time < release, start[1] * 1e-3, 0.0), replica]
        names = list(WAKE_VECTORS)
        if long:
            names.append("v(pd)")
            columns.append(np.where(time < release, 1.8, 0.0))
        write_raw(folder / f"wake_{run}.raw", "Transient Analysis", names, columns)
    print(f"wake: raw files written with offsets {offsets_mv} mV")


@pytest.mark.parametrize("offsets, worst, long_worst", [
    ({"ones": 5.0, "zeros": 10.0, "long_ones": 30.0, "long_zeros": 20.0}, 30.0, 30.0),
    ({"ones": 35.0, "zeros": 10.0, "long_ones": 15.0, "long_zeros": 20.0}, 35.0, 20.0),
])
def test_wake_offset_is_the_worst_of_every_run(tmp_path, monkeypatch, capsys, offsets, worst, long_worst):
    monkeypatch.chdir(tmp_path)
    wake_case(tmp_path, offsets, dict.fromkeys(offsets, 0.6))
    bench.wake(tmp_path)
    output = capsys.readouterr().out
    assert printed(output, "offset_mv") == [pytest.approx(worst, abs=3.0)]
    assert printed(output, "long_offset_mv") == [pytest.approx(long_worst, abs=3.0)]
    assert printed(output, "amplitude_error_pct")[0] < 1.0


@pytest.mark.parametrize("run", ["ones", "long_zeros"])
def test_wake_short_windows_catch_an_offset_that_the_long_windows_dilute(tmp_path, monkeypatch, capsys, run):
    monkeypatch.chdir(tmp_path)
    runs = bench.WAKE_SHORT_RUNS + bench.WAKE_LONG_RUNS
    offsets = dict.fromkeys(runs, 5.0)
    wake_case(tmp_path, offsets, dict.fromkeys(runs, 0.6), decays={run: (100.0, 15e-9)})
    bench.wake(tmp_path)
    output = capsys.readouterr().out

    # 100 mV decaying over 15 ns from the mark: about 48 mV over the first 32 bits, 15 mV over 127
    assert printed(output, "offset_mv")[0] < 25.0
    assert printed(output, "short_offset_mv") == [pytest.approx(5.0 + 47.7, abs=2.0)]


def test_wake_short_windows_of_a_settled_run_read_its_offset(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    runs = bench.WAKE_SHORT_RUNS + bench.WAKE_LONG_RUNS
    wake_case(tmp_path, {"ones": 5.0, "zeros": -12.0, "long_ones": 3.0, "long_zeros": 8.0}, dict.fromkeys(runs, 0.6))
    bench.wake(tmp_path)
    output = capsys.readouterr().out
    # the short windows read the offset itself; the 127-bit plain mean also holds the pattern's own 2 mV or so
    assert printed(output, "short_offset_mv") == [pytest.approx(12.0, abs=0.3)]
    assert printed(output, "offset_mv") == [pytest.approx(12.0, abs=2.5)]


@pytest.mark.parametrize("amplitudes, worst, long_worst", [
    ({"ones": 0.6, "zeros": 0.57, "long_ones": 0.6, "long_zeros": 0.66}, 10.0, 10.0),
    ({"ones": 0.66, "zeros": 0.6, "long_ones": 0.57, "long_zeros": 0.6}, 10.0, 5.0),
])
def test_wake_amplitude_error_is_the_worst_of_every_run(tmp_path, monkeypatch, capsys, amplitudes, worst, long_worst):
    monkeypatch.chdir(tmp_path)
    wake_case(tmp_path, dict.fromkeys(amplitudes, 0.0), amplitudes)
    bench.wake(tmp_path)
    output = capsys.readouterr().out
    assert printed(output, "amplitude_error_pct") == [pytest.approx(worst, abs=0.5)]
    assert printed(output, "long_amplitude_error_pct") == [pytest.approx(long_worst, abs=0.5)]


def test_wake_prints_the_power_down_operating_point(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    runs = bench.WAKE_SHORT_RUNS + bench.WAKE_LONG_RUNS
    wake_case(tmp_path, dict.fromkeys(runs, 0.0), dict.fromkeys(runs, 0.6), long_start=(3.0, -2.0))
    bench.wake(tmp_path)
    output = capsys.readouterr().out
    assert printed(output, "long_park_vgp_mv") == [pytest.approx(3.0, abs=0.01)] * 2
    assert printed(output, "long_park_vgn_mv") == [pytest.approx(-2.0, abs=0.01)] * 2
    assert printed(output, "park_vgp_mv") == [pytest.approx(30.0, abs=0.01)] * 2


@pytest.mark.parametrize("run", ["wake_long_ones.raw", "wake_long_zeros.raw", "wake_ones.raw"])
def test_wake_with_a_run_missing_fails(tmp_path, monkeypatch, run):
    monkeypatch.chdir(tmp_path)
    runs = bench.WAKE_SHORT_RUNS + bench.WAKE_LONG_RUNS
    wake_case(tmp_path, dict.fromkeys(runs, 0.0), dict.fromkeys(runs, 0.6))
    (tmp_path / run).unlink()
    with pytest.raises(raw.RawError):
        bench.wake(tmp_path)


def test_wake_with_a_long_run_that_starts_awake_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    runs = bench.WAKE_SHORT_RUNS + bench.WAKE_LONG_RUNS
    wake_case(tmp_path, dict.fromkeys(runs, 0.0), dict.fromkeys(runs, 0.6))
    path = tmp_path / "wake_long_zeros.raw"
    plot = raw.read(path, "tran")
    time = plot["time"]
    plot.vectors["v(pd)"] = np.where((time > 20e-9) & (plot["v(pd)"] > 0.9), 1.8, 0.0)
    write_raw(path, "Transient Analysis", list(plot.vectors), list(plot.vectors.values()))
    with pytest.raises(signal.MeasureError, match="power-down"):
        bench.wake(tmp_path)


def wake_point_case(folder, release_bit, offset_mv, decay=None, fall_s=0.0, end_after_s=470e-9):
    """Raw files of the wake_point bench: PD falls at the start of release_bit (late by fall_s), then data of the given offset.

    decay gives the run an added offset of (mV, s): that much at 150 ns after release, decaying with that time constant.
    """
    stimuli.write_all(folder / "build" / "stimuli")
    bits = stimuli.prbs7(int(stimuli.WAKE_END_S / stimuli.BIT_S) + 1)
    release = release_bit * stimuli.BIT_S
    time = np.arange(0, release + end_after_s, 20e-12)
    point_times, point_values = zip(*stimuli.pwl_points(bits, stimuli.BIT_S, stimuli.EDGE_S))
    data = np.interp(time, point_times, point_values) - 0.5
    final = 0.6 * data
    write_raw(folder / "wake_final.raw", "Transient Analysis", ["time", "v(xdut.lop)", "v(xdut.lon)"], [time, -final / 2, final / 2])
    awake = time > release + 20e-9
    output = np.where(awake, 0.6 * data + offset_mv * 1e-3, -0.45)
    if decay:
        size, tau = decay
        output = output + np.where(awake, size * 1e-3 * np.exp(-(time - release - 150e-9) / tau), 0.0)
    edge = release + fall_s
    pd = np.interp(time, [0.0, edge - 50e-12, edge + 50e-12, time[-1]], [1.8, 1.8, 0.0, 0.0])
    replica = np.full_like(time, 0.6)
    write_raw(folder / "wake_point.raw", "Transient Analysis", WAKE_VECTORS + ["v(pd)"],
              [time, -output / 2, output / 2, np.full_like(time, 0.7), replica + np.where(awake, 0.3, 0.0), replica, replica, pd])


@pytest.mark.parametrize("release_bit", [9, 41, 121])
def test_wake_point_reads_the_release_bit_and_a_settled_offset(tmp_path, monkeypatch, capsys, release_bit):
    monkeypatch.chdir(tmp_path)
    wake_point_case(tmp_path, release_bit, -12.0)
    bench.wake_point(tmp_path)
    output = capsys.readouterr().out
    assert printed(output, "release_bit") == [release_bit]
    assert printed(output, "short_offset_mv") == [pytest.approx(12.0, abs=0.3)]
    assert printed(output, "offset_mv") == [pytest.approx(12.0, abs=2.5)]
    assert printed(output, "amplitude_error_pct")[0] < 1.0


def test_wake_point_short_windows_catch_a_decaying_offset(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    wake_point_case(tmp_path, 41, 5.0, decay=(100.0, 15e-9))
    bench.wake_point(tmp_path)
    output = capsys.readouterr().out
    # as in the wake bench: about 48 mV over the first 32 bits, 15 mV over 127
    assert printed(output, "offset_mv")[0] < 25.0
    assert printed(output, "short_offset_mv") == [pytest.approx(5.0 + 47.7, abs=2.0)]


@pytest.mark.parametrize("fall_s, end_after_s, message", [
    (0.4e-9, 470e-9, "not at the start of a bit"),
    (0.0, 300e-9, "outside the run"),
])
def test_wake_point_that_cannot_be_read_fails(tmp_path, monkeypatch, fall_s, end_after_s, message):
    monkeypatch.chdir(tmp_path)
    wake_point_case(tmp_path, 41, 0.0, fall_s=fall_s, end_after_s=end_after_s)
    with pytest.raises(signal.MeasureError, match=message):
        bench.wake_point(tmp_path)


def test_wake_point_that_never_releases_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    wake_point_case(tmp_path, 41, 0.0)
    path = tmp_path / "wake_point.raw"
    plot = raw.read(path, "tran")
    plot.vectors["v(pd)"] = np.full_like(plot["time"], 1.8)
    write_raw(path, "Transient Analysis", list(plot.vectors), list(plot.vectors.values()))
    with pytest.raises(signal.MeasureError, match="end released"):
        bench.wake_point(tmp_path)


def wake_long_case(folder, offset_mv, amplitude_v=0.6, end_s=2.06e-6):
    """The long burst's raw file: on the rail until release, then data whose offset steps to offset_mv at 1 us."""
    stimuli.write_all(folder / "build" / "stimuli")
    bits = stimuli.prbs7(int(stimuli.WAKE_END_S / stimuli.BIT_S) + 1)
    release = bench.wake_releases(folder / "build" / "stimuli")[bench.BURST_RUN]
    time = np.arange(0, end_s, 25e-12)
    point_times, point_values = zip(*stimuli.pwl_points(bits, stimuli.BIT_S, stimuli.EDGE_S))
    data = np.interp(time - 0.4e-9, point_times, point_values) - 0.5
    output = np.where(time > release + 20e-9, amplitude_v * data + np.where(time > 1e-6, offset_mv * 1e-3, 0.0), -0.45)
    replica = np.full_like(time, 0.6)
    write_raw(folder / "wake_long.raw", "Transient Analysis", ["time", "v(xdut.lop)", "v(xdut.lon)", "v(xdut.vgp)", "v(xdut.vgn)", "v(xdut.xaz.vref)"],
              [time, -output / 2, output / 2, replica + 0.3, replica, replica])


@pytest.mark.parametrize("offset", [25.0, -45.0])
def test_wake_long_offset_is_the_worst_window(tmp_path, monkeypatch, capsys, offset):
    monkeypatch.chdir(tmp_path)
    wake_long_case(tmp_path, offset)
    bench.wake_long(tmp_path)
    output = capsys.readouterr().out
    assert printed(output, "offset_mv") == [pytest.approx(abs(offset), abs=0.3)]
    assert printed(output, "end_offset_mv") == [pytest.approx(abs(offset), abs=0.3)]


def test_wake_long_of_a_clean_burst_reads_no_offset(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    wake_long_case(tmp_path, 0.0)
    bench.wake_long(tmp_path)
    assert printed(capsys.readouterr().out, "offset_mv")[0] < 0.3


def test_wake_long_run_ending_before_the_burst_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    wake_long_case(tmp_path, 0.0, end_s=1.5e-6)
    with pytest.raises(signal.MeasureError, match="before the burst ends"):
        bench.wake_long(tmp_path)


def test_wake_long_of_a_dead_receiver_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    wake_long_case(tmp_path, 0.0, amplitude_v=0.1)
    with pytest.raises(signal.MeasureError, match="limited swing"):
        bench.wake_long(tmp_path)


POWERUP_VECTORS = ["time", "v(vdd)", "v(inp)", "v(xdut.vgp)", "v(xdut.vgn)", "v(xdut.xaz.vref)"]


def powerup_case(folder, park_s, end_s=8e-6, inp_peak=1.0):
    """A power-up raw file: VDD up in 100 ns, INP above VDD during the rise, both integrators on the replica level from park_s."""
    time = np.arange(0, end_s, 1e-9)
    supply = 1.71 * np.clip(time / 100e-9, 0, 1)
    replica = 0.63 * np.clip(time / park_s, 0, 1)
    inp = np.where(time < 80e-9, supply + inp_peak, 0.03)
    write_raw(folder / "powerup.raw", "Transient Analysis", POWERUP_VECTORS, [time, supply, inp, replica, replica, np.full_like(time, 0.63)])


@pytest.mark.parametrize("park_s", [1.2e-6, 2.4e-6])
def test_powerup_park_is_read_from_the_supply_in_range(tmp_path, monkeypatch, capsys, park_s):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    powerup_case(tmp_path, park_s)
    bench.powerup(tmp_path)
    output = capsys.readouterr().out
    # 2 mV short of 0.63 V on a linear rise, less the 99 ns that VDD takes to reach 99 %
    assert printed(output, "park_after_ns") == [pytest.approx(park_s * (1 - 2e-3 / 0.63) * 1e9 - 99, abs=2)]
    assert printed(output, "inp_over_vdd_v") == [pytest.approx(1.0, abs=1e-3)]


@pytest.mark.parametrize("supply, park_s, message", [
    ("1.71", 20e-6, "do not park"),
    ("1.71", 7.5e-6, "end of the run"),
    ("1.89", 1.2e-6, "VDD never reaches"),
])
def test_powerup_that_cannot_be_read_fails(tmp_path, monkeypatch, supply, park_s, message):
    # never parked, parked in the run's last quarter, and a supply short of the corner's
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    powerup_case(tmp_path, park_s)
    with pytest.raises(signal.MeasureError, match=message):
        bench.powerup(tmp_path)


def test_powerup_without_its_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    with pytest.raises(raw.RawError):
        bench.powerup(tmp_path)
