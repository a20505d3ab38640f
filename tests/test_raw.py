import numpy as np
import pytest

from measure import raw


def test_binary_and_ascii_agree(rc_raw):
    binary = raw.read(rc_raw / "rc_step_binary.raw")
    text = raw.read(rc_raw / "rc_step_ascii.raw")
    assert binary.name.lower().startswith("transient")
    assert np.allclose(binary["time"], text["time"], rtol=1e-6)
    assert np.allclose(binary["v(out)"], text["v(out)"], rtol=1e-5, atol=1e-9)
    assert binary["v(out)"][-1] == pytest.approx(1.0, abs=1e-3)


def test_complex_plot(rc_raw):
    plot = raw.read(rc_raw / "rc_ac_binary.raw")
    assert plot.complex
    frequency, out = plot["frequency"].real, plot["v(out)"]
    corner = 1 / (2 * np.pi * 1e3 * 2e-12)
    expected = 1 / np.abs(1 + 1j * frequency / corner)
    assert np.allclose(np.abs(out), expected, rtol=1e-3)


@pytest.mark.parametrize("name", ["rc_step_binary.raw", "rc_step_ascii.raw"])
def test_truncated_file_fails(rc_raw, tmp_path, name):
    data = (rc_raw / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[: int(len(data) * 0.8)])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_garbled_header_fails(rc_raw, tmp_path):
    text = (rc_raw / "rc_step_binary.raw").read_bytes().replace(b"No. Points:", b"No. Pints:", 1)
    bad = tmp_path / "bad.raw"
    bad.write_bytes(text)
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_garbled_ascii_value_fails(rc_raw, tmp_path):
    lines = (rc_raw / "rc_step_ascii.raw").read_text(errors="replace").split("\n")
    start = lines.index("Values:") + 5
    lines[start] = "\tgarbage"
    bad = tmp_path / "bad_ascii.raw"
    bad.write_text("\n".join(lines))
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_missing_vector_fails(rc_raw):
    with pytest.raises(raw.RawError):
        raw.read(rc_raw / "rc_step_binary.raw")["v(nowhere)"]
