import pytest

from bitcalm.library import LibraryError, cells, names


def test_library_lists_the_drawn_cells():
    assert "bcr_einvp_1" in names()
    entry = next(c for c in cells() if c["name"] == "bcr_einvp_1")
    assert entry["nearest"] == "sky130_fd_sc_hd__einvp_1"


def test_entry_without_a_field_fails(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('[[cell]]\nname = "x"\n')
    with pytest.raises(LibraryError, match="lacks"):
        cells(path)


def test_duplicate_and_empty_fail(tmp_path):
    path = tmp_path / "library.toml"
    entry = ('[[cell]]\nname = "x"\nstage = "central"\nfunction = "f"\nnearest = "k"\nsites = 1\n'
             'inputs = []\noutputs = []\narcs = []\nloads = "drive_1"\n')
    path.write_text(entry * 2)
    with pytest.raises(LibraryError, match="twice"):
        cells(path)
    path.write_text("")
    with pytest.raises(LibraryError, match="no \\[\\[cell\\]\\]"):
        cells(path)
