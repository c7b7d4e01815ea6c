import pytest

from bitcalm import cells
from bitcalm.draw import CellLayout
from bitcalm.library import cells as entries, names
from bitcalm.mag import Rect


def test_every_listed_cell_has_a_layout_module():
    for name in names():
        assert cells.draw(name).name == name


@pytest.mark.parametrize("entry", entries(), ids=lambda entry: entry["name"])
def test_layout_has_the_listed_width(entry):
    assert cells.draw(entry["name"]).sites == entry["sites"]


@pytest.mark.parametrize("name", names())
def test_pins_hold_a_landing_point(name):
    layout = cells.draw(name)
    assert layout.pins
    for pin, rect in layout.pins.items():
        assert layout.landing_points(rect), pin


def test_einvp_1_landing_points():
    layout = cells.draw("bcr_einvp_1")
    points = {pin: layout.landing_points(rect) for pin, rect in layout.pins.items()}
    assert points == {"TE": [(690, 1530)], "Z": [(1610, 1870)], "A": [(2070, 1190)]}
    assert layout.width == 2300


def test_landing_point_needs_the_whole_mcon():
    layout = CellLayout("probe", 2, ["A", "VGND", "VNB", "VPB", "VPWR"])
    assert layout.landing_points(Rect(145, 425, 315, 595)) == [(230, 510)]
    assert layout.landing_points(Rect(150, 425, 315, 595)) == []
    assert layout.landing_points(Rect(145, 430, 315, 595)) == []


def test_pin_without_landing_point_fails(tmp_path):
    layout = CellLayout("probe", 2, ["A", "VGND", "VNB", "VPB", "VPWR"])
    layout.li(150, 400, 320, 600)
    layout.pin("A", Rect(150, 400, 320, 600), "input")
    with pytest.raises(ValueError, match="no li1 and met1 track crossing"):
        layout.write(tmp_path)


def test_unlabelled_port_fails(tmp_path):
    layout = CellLayout("probe", 2, ["A", "VGND", "VNB", "VPB", "VPWR"])
    with pytest.raises(ValueError, match="without labels"):
        layout.write(tmp_path)


def plain_labels(text):
    """Names of the labels in .mag text that carry no port line after them."""
    lines = text.splitlines()
    return {line.split()[-1] for line, after in zip(lines, lines[1:] + [""])
            if line.startswith("rlabel ") and not after.startswith("port ")}


def test_dffcg_1_carries_plain_labels_on_its_inner_clock_nets(tmp_path):
    path = cells.draw("bcr_dffcg_1").write(tmp_path)
    labels = plain_labels(path.read_text())
    assert {"ckg", "ckgb", "eq", "x", "kn"} <= labels
    assert not {"CLK", "D", "Q"} & labels


def test_plain_labels_skips_ports():
    text = "rlabel locali s 0 0 1 1 0 ckg\nrlabel locali s 0 0 1 1 0 D\nport 2 nsew signal input\n"
    assert plain_labels(text) == {"ckg"}
    assert plain_labels(text.replace("ckg", "eq")) == {"eq"}
    assert plain_labels("") == set()


def test_beside_keeps_the_corner_space_on_the_grid():
    from bitcalm.cells.dffcg_1 import beside
    assert beside(125, 210) == 170
    assert beside(20, 170) == 170
    assert beside(210, 210) == 0
    assert beside(300, 210) == 0
    assert all(beside(rise, 210) % 5 == 0 and beside(rise, 210) ** 2 + rise ** 2 >= 210 ** 2
               for rise in range(0, 210, 5))
