import pytest

from bitcalm.mag import MagCell, MagError, Port, Rect, covered


def cell():
    mag = MagCell("probe")
    mag.rect("ndiff", 0, 0, 500, 300)
    mag.rect("locali", 100, 100, 270, 600)
    mag.rect("ndiffc", 100, 100, 270, 270)
    return mag


def test_shape_off_the_grid_fails():
    with pytest.raises(MagError, match="grid"):
        cell().rect("poly", 0, 0, 152, 300)
    with pytest.raises(MagError, match="grid"):
        Rect(3, 0, 10, 10)


def test_unknown_layer_fails():
    with pytest.raises(MagError, match="unknown layer"):
        cell().rect("metal7", 0, 0, 100, 100)
    with pytest.raises(MagError, match="no labels"):
        cell().label("A", "scnmos", (0, 0, 10, 10))


def test_label_on_no_paint_fails():
    mag = cell()
    mag.label("A", "locali", (100, 500, 270, 650))
    with pytest.raises(MagError, match="lies on no paint"):
        mag.text()


def test_label_just_inside_paint_passes():
    mag = cell()
    mag.label("A", "locali", (100, 430, 270, 600), Port(1, "signal", "input"))
    mag.label("B", "locali", (100, 100, 270, 200), Port(2, "signal", "output"))
    text = mag.text()
    assert "rlabel locali s 20 86 54 120 0 A\nport 1 nsew signal input" in text
    assert "port 2 nsew signal output" in text


def test_label_spanning_two_abutting_shapes_passes():
    assert covered(Rect(0, 0, 100, 100), [Rect(0, 0, 50, 100), Rect(50, 0, 100, 100)])
    assert not covered(Rect(0, 0, 100, 100), [Rect(0, 0, 50, 100), Rect(55, 0, 100, 100)])
    assert covered(Rect(50, 50, 50, 50), [Rect(0, 0, 50, 100)])


def test_port_indices_must_be_distinct():
    mag = cell()
    mag.label("A", "locali", (100, 300, 270, 400), Port(1, "signal", "input"))
    mag.label("B", "locali", (100, 400, 270, 500), Port(1, "signal", "input"))
    with pytest.raises(MagError, match="share an index"):
        mag.text()


def test_writer_output():
    mag = cell()
    mag.prop("FIXED_BBOX", "0 0 100 120")
    text = mag.text()
    assert text.startswith("magic\ntech sky130A\nmagscale 1 2\n")
    assert text.index("<< ndiff >>") < text.index("<< locali >>") < text.index("<< ndiffc >>")
    assert "rect 0 0 100 60" in text
    assert text.endswith("string FIXED_BBOX 0 0 100 120\n<< end >>\n")
