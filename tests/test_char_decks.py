"""The committed typical-corner Liberty against hand-built decks of the same arcs, run by
ngspice on the extracted cells. These decks share no code with the characteriser."""

import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest
from liberty.parser import parse_liberty

from bitcalm import ROOT, corners, spice
from bitcalm.char import grid
from bitcalm.studies import decks

CASES = ROOT / "tests" / "cases" / "char"
LIBERTY = ROOT / "lib" / "bitcalm_tt_025C_1v80.lib"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture(scope="module")
def library():
    return parse_liberty(LIBERTY.read_text())


FIGURES = {"mux2_a0_reference.sp": ["rise0", "rise1", "fall0", "fall1"],
           "einvp_a_reference.sp": ["rise", "fall"],
           "einvp_disable.sp": ["one_to_z", "zero_to_z"],
           "mux2_s_ac.sp": ["c00", "c01", "c10", "c11"]}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The figures of every deck at the typical corner, from runs side by side."""
    corner = corners.pick(["tt_025C_1v80"])[0]
    for cell in ("bcr_mux2_1", "bcr_einvp_1"):
        if not (ROOT / "build" / "extracted" / f"{cell}.spice").is_file():
            pytest.fail("build/extracted holds no netlist; run make first")
    out = tmp_path_factory.mktemp("decks")
    run = lambda name: spice.parse(decks.run_one(CASES / name, corner, out=out), FIGURES[name])
    with ThreadPoolExecutor(max_workers=len(FIGURES)) as pool:
        return dict(zip(FIGURES, pool.map(run, FIGURES)))


def numbers(group, name):
    return [[float(value) for value in str(row).split(",")] for row in group.get_array(name)]


def timing(library, cell, related, kind, sense=None):
    found = []
    for pin in library.get_group("cell", cell).get_groups("pin"):
        for group in pin.get_groups("timing"):
            if (str(group["related_pin"]).strip('"') == related and str(group["timing_type"]) == kind
                    and (sense is None or str(group["timing_sense"]) == sense)):
                found.append(group)
    assert len(found) == 1, f"{cell}: {len(found)} {kind} groups from {related}"
    return found[0]


def table(group, name):
    tables = group.get_groups(name)
    assert len(tables) == 1
    found = tables[0]
    return found.get_array("index_1")[0], found.get_array("index_2")[0], found.get_array("values")


def at_reference(group, name):
    index_1, index_2, values = table(group, name)
    return grid.interpolate(list(index_1), list(index_2), values.tolist(), *grid.REFERENCE)


def close(liberty_ns, deck_s, share=0.03):
    return abs(liberty_ns * 1e-9 - deck_s) <= share * abs(deck_s)


def test_mux2_a0_delay_at_the_reference_point(library, measured):
    found = measured["mux2_a0_reference.sp"]
    group = timing(library, "bcr_mux2_1", "A0", "combinational")
    rise, fall = at_reference(group, "cell_rise"), at_reference(group, "cell_fall")
    # rise and fall differ by far more than the margin, so a swapped edge fails here
    assert close(rise, max(found["rise0"], found["rise1"]))
    assert close(fall, max(found["fall0"], found["fall1"]))
    assert not close(rise, max(found["fall0"], found["fall1"]))


def test_einvp_a_delay_at_the_reference_point(library, measured):
    found = measured["einvp_a_reference.sp"]
    group = timing(library, "bcr_einvp_1", "A", "combinational")
    rise, fall = at_reference(group, "cell_rise"), at_reference(group, "cell_fall")
    assert close(rise, found["rise"])
    assert close(fall, found["fall"])
    assert not close(rise, found["fall"])


def test_einvp_disable_against_a_second_simulation(library, measured):
    found = measured["einvp_disable.sp"]
    group = timing(library, "bcr_einvp_1", "TE", "three_state_disable")
    # the deck's point is the third slew and the third load of the grid
    for name, measured in (("cell_fall", found["one_to_z"]), ("cell_rise", found["zero_to_z"])):
        _, _, values = table(group, name)
        liberty = values[2][2] * 1e-9
        assert abs(liberty - measured) <= max(0.05 * abs(measured), 2e-12), name


def test_mux2_s_capacitance_against_ac_small_signal(library, measured):
    found = measured["mux2_s_ac.sp"]
    pin = library.get_group("cell", "bcr_mux2_1").get_group("pin", "S")
    liberty = float(pin["capacitance"]) * 1e-12
    ac = max(found.values())
    assert abs(liberty - ac) <= 0.10 * ac
