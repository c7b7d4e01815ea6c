import stat

import pytest

from bitcalm import magic
from bitcalm.mag import MagCell


def fake_magic(tmp_path, body):
    path = tmp_path / "fake_magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


@pytest.fixture
def mag_file(tmp_path):
    mag = MagCell("probe")
    mag.rect("locali", 0, 0, 340, 340)
    return mag.write(tmp_path)


def test_nonzero_exit_fails(tmp_path, mag_file):
    command = fake_magic(tmp_path, "echo broken; exit 3")
    with pytest.raises(magic.MagicError, match="exit 3"):
        magic.write_views(mag_file, tmp_path / "p.gds", tmp_path / "p.lef", command)


def test_run_that_writes_no_file_fails(tmp_path, mag_file):
    command = fake_magic(tmp_path, "exit 0")
    with pytest.raises(magic.MagicError, match="wrote no"):
        magic.write_views(mag_file, tmp_path / "p.gds", tmp_path / "p.lef", command)


def test_stale_output_does_not_count(tmp_path, mag_file):
    (tmp_path / "p.gds").write_text("old")
    (tmp_path / "p.lef").write_text("old")
    command = fake_magic(tmp_path, "exit 0")
    with pytest.raises(magic.MagicError, match="wrote no"):
        magic.write_views(mag_file, tmp_path / "p.gds", tmp_path / "p.lef", command)


def test_missing_magic_fails(mag_file):
    with pytest.raises(magic.MagicError, match="not found"):
        magic.drc(mag_file, command="no-such-magic-binary")


def test_drc_output_without_count_fails(tmp_path, mag_file):
    command = fake_magic(tmp_path, "echo 'bitcalm drc rule = 1 li.3'")
    with pytest.raises(magic.MagicError, match="no DRC count"):
        magic.drc(mag_file, command)


def test_drc_count_above_listed_boxes_fails(tmp_path, mag_file):
    command = fake_magic(tmp_path, "echo 'bitcalm drc total = 2'; echo 'bitcalm drc rule = 1 li.3'; "
                                   "echo 'bitcalm drc box = 0 0 10 10'")
    with pytest.raises(magic.MagicError, match="disagree"):
        magic.drc(mag_file, command)


def test_drc_parse(tmp_path, mag_file):
    command = fake_magic(tmp_path, "echo 'bitcalm drc total = 1'; echo 'bitcalm drc rule = 1 Local spacing (li.3)'; "
                                   "echo 'bitcalm drc box = 0 0 20 40'")
    assert magic.drc(mag_file, command) == {"Local spacing (li.3)": [[0.0, 0.0, 0.1, 0.2]]}


def test_real_magic_writes_views(tmp_path, mag_file):
    magic.write_views(mag_file, tmp_path / "p.gds", tmp_path / "p.lef")
    assert (tmp_path / "p.gds").stat().st_size > 0
    assert "MACRO probe" in (tmp_path / "p.lef").read_text()
