from benches import crossings

CORNERS = [
    {"name": "ss_cold_high_supply", "process": "ss", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_high_rc", "process": "ff", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"},
]


def page_of(tmp_path, results):
    filled = {(bench, corner["name"]): (0, [f"{bench} {corner['name']}: figure=1"]) for bench, _ in crossings.BENCHES for corner in CORNERS}
    filled.update(results)
    path = tmp_path / "crossings.rst"
    crossings.write_page(path, "2026-12-20", CORNERS, filled)
    return path.read_text()


def test_config_adds_four_crossings():
    corners = crossings.crossing_corners(crossings.CONFIG)
    print("crossings: " + ", ".join(corner["name"] for corner in corners))
    assert len(corners) == 4
    assert {(corner["process"], corner["vdd"], corner["temp"]) for corner in corners} >= {("ss", 1.89, -40), ("ff", 1.71, 85)}


def test_missed_row_is_recorded_verbatim(tmp_path):
    lines = ["tia_ac ff_high_rc: bw_mhz=600", "row la_bandwidth, missed on the schematic: 600 MHz (at least 1000) at ff_high_rc"]
    text = page_of(tmp_path, {("la_ac", "ff_high_rc"): (1, lines)})
    assert "failed, exit status 1" in text
    for line in lines:
        assert f"      {line}\n" in text


def test_crash_and_silence_are_recorded(tmp_path):
    text = page_of(tmp_path, {("az_ac", "ss_cold_high_supply"): (None, ["signoff sim could not be started: no such file"]),
                              ("dac_dc", "ff_high_rc"): (2, [])})
    assert "not started" in text
    assert "signoff sim could not be started: no such file" in text
    assert "failed, exit status 2" in text
    assert "The run printed nothing." in text


def test_every_run_has_a_section(tmp_path):
    text = page_of(tmp_path, {})
    assert "2026-12-20" in text
    for bench, _ in crossings.BENCHES:
        for corner in CORNERS:
            assert f"{bench} {corner['name']}: figure=1" in text


def test_missing_signoff_is_not_a_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, lines = crossings.simulate("tia_ac", "ff_high_rc", tmp_path / "runs")
    assert status is None
    assert lines and "could not be started" in lines[0]
