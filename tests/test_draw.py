import pytest

from bitcalm import ROOT
from bitcalm.draw import CellLayout
from bitcalm.mag import MagError
from bitcalm.rules import load_rules

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR"]


@pytest.fixture
def cell():
    return CellLayout("probe", 4, PORTS)


def only(cell, layer):
    shapes = cell.mag.paint[layer]
    return shapes[-1]


def test_pad_encloses_its_contact_by_the_rules(cell):
    rules = load_rules()
    poly, li = cell.pad(500, 1100)
    cut = only(cell, "polycont")
    assert (cut.x1 - poly.x1, poly.x2 - cut.x2) == (rules.licon.poly_enclosure,) * 2
    assert (cut.y1 - poly.y1, poly.y2 - cut.y2) == (rules.licon.poly_enclosure_one_direction,) * 2
    assert (cut.y1 - li.y1, li.y2 - cut.y2) == (rules.li1.licon_enclosure_one_direction,) * 2
    assert (li.x1, li.x2) == (cut.x1, cut.x2)
    assert cut.x2 - cut.x1 == rules.licon.size


def test_pad_follows_a_changed_rule(tmp_path):
    text = ((ROOT / "rules" / "sky130_rules.toml").read_text()
            .replace('poly_enclosure_one_direction = { value = 0.08,', 'poly_enclosure_one_direction = { value = 0.085,'))
    path = tmp_path / "rules.toml"
    path.write_text(text)
    cell = CellLayout("probe", 4, PORTS, rules=load_rules(path))
    poly, _ = cell.pad(500, 1100)
    assert poly.y1 == 1100 - 85


def test_contact_column_reaches_past_its_end_contacts(cell):
    rules = load_rules()
    end = rules.li1.licon_enclosure_one_direction
    li = cell.contact_column("n", 600, [300, 640])
    assert (li.y1, li.y2) == (300 - end, 640 + rules.licon.size + end)
    assert (li.x1, li.x2) == (600, 600 + rules.licon.size)
    across = cell.contact_column("p", 1200, [1600], across=True)
    assert (across.x1, across.x2) == (1200 - end, 1200 + rules.licon.size + end)
    assert len(cell.mag.paint["pdiffc"]) == 1


def test_contact_column_without_contacts_or_of_unknown_kind_fails(cell):
    with pytest.raises(ValueError, match="at least one"):
        cell.contact_column("n", 600, [])
    with pytest.raises(ValueError, match="no diffusion of kind"):
        cell.contact_column("x", 600, [300])


def test_mcon_encloses_by_the_met1_rules(cell):
    rules = load_rules()
    met1 = cell.mcon(1000, 1100)
    cut = only(cell, "viali")
    assert (cut.y1 - met1.y1, met1.y2 - cut.y2) == (rules.met1.mcon_enclosure,) * 2
    assert (cut.x1 - met1.x1, met1.x2 - cut.x2) == (rules.met1.mcon_enclosure_one_direction,) * 2


@pytest.mark.parametrize("call", [
    lambda c: c.pad(502, 1100),
    lambda c: c.mcon(1000, 1103),
    lambda c: c.contact_column("n", 601, [300]),
])
def test_off_grid_placement_fails(cell, call):
    with pytest.raises(MagError, match="grid"):
        call(cell)


def test_gate_takes_the_poly_width_unless_a_length_is_given(cell):
    assert (cell.gate("n", 400, 235, 655).x2, cell.gate("p", 400, 2065, 2485).x2) == (550, 550)
    long = cell.gate("n", 400, 235, 655, 2500)
    assert (long.x1, long.x2, long.y1, long.y2) == (400, 2900, 235, 655)
    with pytest.raises(MagError):
        cell.gate("n", 400, 235, 655, 2502)
