import pytest

from bitcalm.studies import waves


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("v(q) time\n0 0\n", "names no time column"),
    ("time v(q)\n0 0\n1e-9 0 1\n", "3 fields, 2 expected"),
    ("time v(q)\n0 0\n1e-9\n", "1 fields, 2 expected"),
    ("time v(q)\n0 0\n1e-9 nan?\n", "not a number"),
    ("time v(q)\n1e-9 0\n0 0\n", "time does not rise"),
])
def test_a_garbled_or_truncated_waveform_file_fails(tmp_path, text, match):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError, match=match):
        waves.read(path)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no such file"):
        waves.read(tmp_path / "waves.txt")


def test_value_at_interpolates_between_points():
    assert waves.value_at([0.0, 1.0, 3.0], [0.0, 1.0, 0.0], 2.0) == pytest.approx(0.5)


def test_crossings_interpolate_and_keep_their_sense():
    found = waves.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.5, 0.0, 3.0)
    assert found == [(pytest.approx(0.5), True), (pytest.approx(2.5), False)]


def test_crossings_leave_out_those_outside_the_span():
    assert waves.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.5, 1.0, 3.0) == [(pytest.approx(2.5), False)]
