import pytest

from benches import wake_mismatch

CORNERS = ["ss_cold", "ff_hot"]
LEVELS = [50e-6, 500e-6]


def post_log(offsets, error=0.5):
    """Lines as the wake post script prints them, one offset for each release."""
    lines = ["wake: final amplitude 1080.0 mV, latency 410 ps"]
    for (park, phase), offset in zip(wake_mismatch.RUNS, offsets):
        lines.append(f"wake: {park} park, BRST ending after the longest run of {phase}, offset {offset:.1f} mV, amplitude error {error:.2f} %")
    return "\n".join(lines) + "\n"


def fake_run(tmp_path, samples=2, skip=None, worst=None):
    """A run folder with values.csv and each sample's post.log."""
    spec = tmp_path / "spec"
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for level in LEVELS:
            rows.append(f"wake_offset,{corner} iavg={level:g},12.5,mV,schematic")
            for sample in range(1, samples + 1):
                if (corner, level, sample) == skip:
                    continue
                offsets = [10.0 + sample, 11.0, 12.0, 13.0 + sample]
                if (corner, level, sample) == worst:
                    offsets[2] = 47.3
                rows.append(f"wake_offset_mismatch,{corner} iavg={level:g} sample {sample},{max(offsets)},mV,schematic")
                rows.append(f"wake_amplitude_mismatch,{corner} iavg={level:g} sample {sample},0.5,%,schematic")
                folder = spec / "wake" / f"{corner}_iavg_{level:g}_sample_{sample}"
                folder.mkdir(parents=True)
                (folder / "post.log").write_text(post_log(offsets))
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_config_runs_six_samples_at_both_corners_and_levels():
    corners, samples, levels = wake_mismatch.mismatch_rows(wake_mismatch.CONFIG)
    print(f"wake mismatch: {corners}, {samples} samples, levels {levels}")
    assert set(corners) == {"ss_cold", "ff_hot"}
    assert samples >= 6
    assert sorted(levels) == LEVELS


def test_post_log_of_the_bench_is_read():
    match = wake_mismatch.RUN_LINE.match(post_log([1, 2, 3, 4]).splitlines()[1])
    assert match is not None
    assert match.groups() == ("short", "ones", "1.0", "0.50")


def test_every_sample_is_read_with_its_worst_release(tmp_path):
    out = fake_run(tmp_path, worst=("ff_hot", 500e-6, 2))
    results = wake_mismatch.read_results(out, CORNERS, LEVELS, 2)
    entry = results["ff_hot", 500e-6, 2]
    assert entry["offset_mv"] == pytest.approx(47.3)
    assert entry["runs"]["long", "ones"] == (47.3, 0.5)
    assert results["ss_cold", 50e-6, 1]["runs"]["long", "zeros"] == (14.0, 0.5)


def test_missing_sample_fails(tmp_path):
    out = fake_run(tmp_path, skip=("ss_cold", 500e-6, 2))
    with pytest.raises(wake_mismatch.MismatchError, match="sample 2"):
        wake_mismatch.read_results(out, CORNERS, LEVELS, 2)


def test_post_log_without_a_release_fails(tmp_path):
    out = fake_run(tmp_path)
    folder = out / "spec" / "wake" / "ff_hot_iavg_5e-05_sample_1"
    (folder / "post.log").write_text("\n".join(post_log([1, 2, 3, 4]).splitlines()[:-1]) + "\n")
    with pytest.raises(wake_mismatch.MismatchError, match="long park after the zeros"):
        wake_mismatch.read_results(out, CORNERS, LEVELS, 2)


def test_garbled_where_fails(tmp_path):
    out = fake_run(tmp_path)
    values = out / "spec" / "values.csv"
    values.write_text(values.read_text() + "wake_offset_mismatch,ff_hot somewhere,1,mV,schematic\n")
    with pytest.raises(wake_mismatch.MismatchError, match="cannot read where"):
        wake_mismatch.read_results(out, CORNERS, LEVELS, 2)


def test_page_keeps_failures(tmp_path):
    out = fake_run(tmp_path / "run", worst=("ss_cold", 50e-6, 1))
    results = wake_mismatch.read_results(out, CORNERS, LEVELS, 2)
    lines = ["row wake_offset_mismatch, missed on the schematic: 47.3 mV (at most 40) at ss_cold iavg=5e-05 sample 1"]
    page = tmp_path / "page.rst"
    wake_mismatch.write_page(page, "2026-12-21", CORNERS, LEVELS, 2, results, 1, lines)
    text = page.read_text()
    assert "failed, exit status 1" in text
    assert f"      {lines[0]}\n" in text
    assert "     - 47.3\n" in text
    assert "     - 1 of 2\n" in text


def test_page_says_why_figures_are_missing(tmp_path):
    page = tmp_path / "page.rst"
    wake_mismatch.write_page(page, "2026-12-21", CORNERS, LEVELS, 2, None, None, [], "values.csv is missing")
    text = page.read_text()
    assert "not started" in text
    assert "could not be read from the runs: values.csv is missing" in text
    assert "The run printed nothing." in text
