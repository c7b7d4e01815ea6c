import pytest

from bitcalm import corners
from bitcalm.studies import runs


def test_signoff_environment_sets_the_run(tmp_path):
    environ = {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "/h.spice",
               "SIGNOFF_NETLIST": "/cells.spice", "SIGNOFF_DIR": str(tmp_path)}
    setup = runs.from_signoff(environ)
    assert (setup.corner, setup.vdd, setup.header) == ("tt_025C_1v80", 1.8, ".include /h.spice")
    assert str(setup.netlist) == "/cells.spice"


@pytest.mark.parametrize("drop, value, match", [("SIGNOFF_NETLIST", None, "did not set SIGNOFF_NETLIST"),
                                                (None, "high", "not a number")])
def test_a_missing_or_garbled_signoff_variable_fails(tmp_path, drop, value, match):
    environ = {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": value or "1.8", "SIGNOFF_HEADER": "/h",
               "SIGNOFF_NETLIST": "/n", "SIGNOFF_DIR": str(tmp_path)}
    environ.pop(drop, None)
    with pytest.raises(runs.StudyError, match=match):
        runs.from_signoff(environ)


def test_own_runs_go_to_a_folder_a_corner(tmp_path):
    corner = corners.pick(["ss_n40C_1v60"])[0]
    place = runs.own(corner, tmp_path / "cell.spice", tmp_path)
    assert (place.vdd, place.folder) == (1.6, tmp_path / "ss_n40C_1v60")
    assert ".temp -40" in place.header


def test_report_writes_counts_as_integers_and_the_rest_to_six_digits():
    assert runs.report({"cases": 1863, "ratio": 0.37893361}) == "cases = 1863\nratio = 0.378934\n"


def test_the_signoff_place_comes_before_our_own(tmp_path):
    environ = {"SIGNOFF_CORNER": "ss_100C_1v60", "SIGNOFF_VDD": "1.6", "SIGNOFF_HEADER": "/h",
               "SIGNOFF_NETLIST": "/n", "SIGNOFF_DIR": str(tmp_path)}
    assert [place.corner for place in runs.places(environ, None, "/x", tmp_path)] == ["ss_100C_1v60"]
    assert [place.corner for place in runs.places({}, None, "/x", tmp_path)] == [
        corner.name for corner in corners.load()]


def test_a_corner_not_in_the_table_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="no corner nokit"):
        runs.places({}, ["nokit"], "/x", tmp_path)
