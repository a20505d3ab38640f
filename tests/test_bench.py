import pytest

from benches import stimuli
from measure import bench, signal


def test_wake_releases_match_the_stimuli(tmp_path):
    stimuli.write_all(tmp_path)
    bits = stimuli.prbs7(int(stimuli.WAKE_END_S / stimuli.BIT_S) + 1)
    releases = bench.wake_releases(tmp_path)
    for phase, value in stimuli.wake_releases(bits).items():
        assert releases[phase] == pytest.approx(value, rel=1e-6)


def test_wake_releases_of_a_known_file(tmp_path):
    (tmp_path / "wake_phases.inc").write_text("* two releases\n.param pd_raise=2e-08\n.param release_ones=3.5e-07\n.param release_zeros=3.6e-07\n")
    assert bench.wake_releases(tmp_path) == pytest.approx({"ones": 3.5e-7, "zeros": 3.6e-7})


def test_wake_releases_missing_file_fails(tmp_path):
    with pytest.raises(signal.MeasureError, match="missing"):
        bench.wake_releases(tmp_path)


@pytest.mark.parametrize("text", [
    ".param release_ones=3.5e-07\n",
    ".param release_ones=3.5e-07\n.param release_zeros=soon\n",
    ".param release_ones=3.5e-07\nrelease_zeros 3.6e-07\n",
    ".param release_ones=3.5e-07\n.param release_zeros=-3.6e-07\n",
    "",
])
def test_wake_releases_garbled_file_fails(tmp_path, text):
    (tmp_path / "wake_phases.inc").write_text(text)
    with pytest.raises(signal.MeasureError):
        bench.wake_releases(tmp_path)
