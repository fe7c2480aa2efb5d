from pathlib import Path

import pytest

from char import waveform

ROOT = Path(__file__).parent.parent


def edge(rising=True):
    # a straight 1 ns edge sampled every 10 ps
    times = [index * 1e-11 for index in range(101)]
    values = [3.3 * index / 100 for index in range(101)]
    return times, values if rising else [3.3 - value for value in values]


@pytest.mark.parametrize("rising", [True, False])
def test_straight_edge_spans_one_unit_from_20_to_80_percent(rising):
    times, values = edge(rising)
    found = waveform.shape(times, values, 3.3, rising)
    assert found[waveform.SHARES.index(0.8)] - found[waveform.SHARES.index(0.2)] == pytest.approx(1.0)
    assert found[waveform.SHARES.index(0.5)] == pytest.approx((0.5 - 0.01) / 0.6)


def test_crossing_is_the_last_one():
    times = [0.0, 1.0, 2.0, 3.0]
    assert waveform.crossing(times, [0.0, 2.0, 0.0, 2.0], 1.0, True) == pytest.approx(2.5)


def test_edge_that_never_reaches_a_share_fails():
    times, values = edge()
    with pytest.raises(waveform.WaveformError, match="never crosses"):
        waveform.shape(times, [value * 0.9 for value in values], 3.3, True)


def test_points_run_from_zero_to_one():
    times, values = edge()
    found = waveform.points(waveform.shape(times, values, 3.3, True))
    assert found[0] == (0.0, 0.0) and found[-1][1] == 1.0
    assert found[-1][0] == pytest.approx(1 / 0.6)


def write(tmp_path, text):
    path = tmp_path / "waveform.toml"
    path.write_text(text)
    return path


def test_committed_waveform_loads():
    found = waveform.load(ROOT / "signoff" / "waveform.toml")
    assert found[0] == (0.0, 0.0) and found[-1][1] == 1.0
    assert waveform.at_share(found, 0.8) - waveform.at_share(found, 0.2) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("text, words", [
    ("[models]\nwaveform = [[0, 0], [0.3, 0.2], [1.3, 0.8], [1.6, 1]]\n", None),
    ("[models]\nwaveform = [[0, 0], [0.3, 0.2], [1.302, 0.8], [1.6, 1]]\n", "is 1.0020, not one unit"),
    ("[models]\nwaveform = [[0, 0], [0.3, 0.2], [1.3, 0.8], [1.2, 1]]\n", "do not both rise"),
    ("[models]\nwaveform = [[0, 0.1], [0.3, 0.2], [1.3, 0.8], [1.6, 1]]\n", "from \\[0, 0\\]"),
    ("[models]\nwaveform = [[0, 0], [0.3, \"x\"]]\n", "no \\[models\\] waveform"),
    ("[models]\n", "no \\[models\\] waveform"),
])
def test_garbled_waveform_fails(tmp_path, text, words):
    path = write(tmp_path, text)
    if words is None:
        assert waveform.load(path)[-1] == (1.6, 1.0)
    else:
        with pytest.raises(waveform.WaveformError, match=words):
            waveform.load(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no waveform"):
        waveform.load(tmp_path / "none.toml")
