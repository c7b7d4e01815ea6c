import pytest

from bitcalm import corners

TABLE = """kind = "cells"
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
[[corner]]
name = "ss_n40C_1v60"
process = "ss"
vdd = 1.6
temp = -40
"""


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_the_specification_names_three_corners():
    names = [corner.name for corner in corners.load()]
    assert names == ["tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60"]


def test_pick_keeps_the_order_asked_for(tmp_path):
    path = write(tmp_path, TABLE)
    assert [c.name for c in corners.pick(["ss_n40C_1v60", "tt_025C_1v80"], path)] == ["ss_n40C_1v60", "tt_025C_1v80"]
    assert [c.name for c in corners.pick(["tt_025C_1v80", "ss_n40C_1v60"], path)] == ["tt_025C_1v80", "ss_n40C_1v60"]
    assert [c.name for c in corners.pick(None, path)] == ["tt_025C_1v80", "ss_n40C_1v60"]


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="no corner ff_n40C_1v95"):
        corners.pick(["ff_n40C_1v95"], write(tmp_path, TABLE))


@pytest.mark.parametrize("text, match", [
    ("kind = 'cells'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]\nname = 'x'\n", "limits.toml"),
    (TABLE.replace('vdd = 1.6\n', ''), "needs name, process, vdd and temp"),
    (TABLE.replace('vdd = 1.6', 'vdd = "high"'), "needs name, process, vdd and temp"),
    (TABLE.replace("ss_n40C_1v60", "tt_025C_1v80"), "listed twice"),
])
def test_garbled_table_fails(tmp_path, text, match):
    with pytest.raises(corners.CornerError, match=match):
        corners.load(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="no such file"):
        corners.load(tmp_path / "none.toml")


def test_header_places_models_temperature_and_supply(tmp_path):
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    corner = corners.Corner("ss_n40C_1v60", "ss", 1.6, -40.0)
    assert corner.header(tmp_path, "sky130A").splitlines() == [f".lib {models} ss", ".temp -40", ".param vdd=1.6"]


def test_header_without_the_kit_fails(tmp_path):
    corner = corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    with pytest.raises(corners.CornerError, match="no SKY130 models"):
        corner.header(tmp_path, "nokit")


def test_header_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0).header()
