"""The committed Liberty against hand-built decks of the same arcs, run by ngspice on the
extracted cells: at tt_025C_1v80, and the least CLK pulses of bcr_dffcg_1 at every corner.
These decks share no code with the characteriser."""

import os
from concurrent.futures import ThreadPoolExecutor

import pytest
from liberty.parser import parse_liberty

from bitcalm import ROOT, corners, spice
from bitcalm.char import grid
from bitcalm.studies import decks

CASES = ROOT / "tests" / "cases" / "char"
LIBERTY = ROOT / "lib" / "bitcalm_tt_025C_1v80.lib"

@pytest.fixture(scope="module")
def library():
    return parse_liberty(LIBERTY.read_text())


FIGURES = {"mux2_a0_reference.sp": ["rise0", "rise1", "fall0", "fall1"],
           "einvp_a_reference.sp": ["rise", "fall"],
           "einvp_disable.sp": ["one_to_z", "zero_to_z"],
           "mux2_s_ac.sp": ["c00", "c01", "c10", "c11"],
           "dffcg_clock_energy.sp": ["rise0", "fall0", "rise1", "fall1", "end0", "end1"]}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The figures of every deck at the typical corner, from runs side by side."""
    corner = corners.pick(["tt_025C_1v80"])[0]
    for cell in ("bcr_mux2_1", "bcr_einvp_1", "bcr_dffcg_1"):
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


def test_dffcg_clock_energy_against_a_second_simulation(library, measured):
    """The CLK energy of the gated flop with D equal to Q is a rise and a fall of about 2 fJ of
    opposite sign, whose sum the sign-off judges with a bound it cannot hold a figure this small
    to. Each edge is held here to the hand-built deck."""
    found = measured["dffcg_clock_energy.sp"]
    assert found["end0"] < 0.1 and found["end1"] > 1.7
    pin = library.get_group("cell", "bcr_dffcg_1").get_group("pin", "CLK")
    groups = {str(group["when"]).strip('"'): group for group in pin.get_groups("internal_power")}
    for when, rise, fall in (("!D&!Q", found["rise0"], found["fall0"]), ("D&Q", found["rise1"], found["fall1"])):
        for name, deck in (("rise_power", rise), ("fall_power", fall)):
            liberty = numbers_at(groups[when], name, 2) * 1e-12
            assert abs(liberty - deck) <= 0.1 * abs(deck), (when, name, liberty, deck)


def numbers_at(group, name, index):
    tables = group.get_groups(name)
    assert len(tables) == 1
    return float(tables[0].get_array("values")[0][index])


def least_widths(corner_name):
    """The least CLK high and low pulses of bcr_dffcg_1 in a committed Liberty, in ns, at the
    three CLK slews of its table."""
    library = parse_liberty((ROOT / "lib" / f"bitcalm_{corner_name}.lib").read_text())
    pin = library.get_group("cell", "bcr_dffcg_1").get_group("pin", "CLK")
    groups = [group for group in pin.get_groups("timing") if str(group["timing_type"]) == "min_pulse_width"]
    assert len(groups) == 1
    widths = {}
    for level, name in (("high", "rise_constraint"), ("low", "fall_constraint")):
        found = groups[0].get_group(name)
        assert [round(value, 4) for value in found.get_array("index_1")[0]] == [0.01, 0.5, 1.5]
        widths[level] = [float(value) for value in found.get_array("values")[0]]
    return widths


def low_misses(found, vdd):
    return [f"slew {k}: the low pulse does not capture 1" for k in range(3)
            if not (found[f"start{k}"] < 0.1 * vdd and found[f"end{k}"] > 0.9 * vdd)]


EDGE = 12e-9                  # the rising 50% point under test in dffcg_pulse_width.sp
PULSES = [f"{kind}{k}{value}" for kind in "rhl" for k in range(3) for value in (0, 1)]


def pulse_misses(found, vdd):
    """The instances of dffcg_pulse_width.sp that do not capture by the characteriser's rule: Q
    starts within 10% of VDD of the old value, ends within 10% of the new one, and crosses VDD/2
    within 1.1 times the delay of the wide clock at the same slew and value."""
    misses = []
    for name in PULSES:
        kind, k, value = name[0], name[1], int(name[2])
        new, old = value * vdd, (1 - value) * vdd
        if abs(found[f"s{name}"] - old) > 0.1 * vdd:
            misses.append(f"{name}: Q starts at {found[f's{name}']:.3f} V")
        if abs(found[f"e{name}"] - new) > 0.1 * vdd:
            misses.append(f"{name}: Q ends at {found[f'e{name}']:.3f} V")
        if found[f"t{name}"] < EDGE:
            misses.append(f"{name}: Q does not cross VDD/2 after the edge")
        elif kind != "r":
            delay, wide = found[f"t{name}"] - EDGE, found[f"tr{k}{value}"] - EDGE
            if delay > 1.1 * wide:
                misses.append(f"{name}: Q crosses VDD/2 {delay * 1e12:.0f} ps after the edge, "
                              f"against {wide * 1e12:.0f} ps after a wide pulse")
    return misses


PULSE_DECKS = {
    "dffcg_low_pulse.sp": (lambda widths: {f"w{k}": value for k, value in enumerate(widths["low"])},
                           [f"{name}{k}" for name in ("start", "end") for k in range(3)], low_misses),
    "dffcg_pulse_width.sp": (lambda widths: {f"{level[0]}{k}": value for level in ("high", "low")
                                             for k, value in enumerate(widths[level])},
                             [f"{figure}{name}" for figure in "tse" for name in PULSES], pulse_misses),
}


PULSE_CORNERS = ["tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60"]


@pytest.fixture(scope="module")
def pulse_runs(tmp_path_factory):
    """What ngspice printed for each pulse deck at each corner with the Liberty's widths, from
    runs side by side, one a core."""
    out = tmp_path_factory.mktemp("pulses")

    def run(pair):
        deck, corner_name = pair
        params, _, _ = PULSE_DECKS[deck]
        values = params(least_widths(corner_name))
        text = (CASES / deck).read_text()
        line = ".param " + " ".join(f"{name}=1n" for name in values)
        if line not in text:
            return AssertionError(f"{deck} has no line {line!r}")
        folder = out / corner_name
        folder.mkdir(exist_ok=True)
        path = folder / deck
        path.write_text(text.replace(line, ".param " + " ".join(f"{name}={value}n" for name, value in values.items())))
        try:
            return decks.run_one(path, corners.pick([corner_name])[0], out=folder / "run")
        except Exception as error:
            return error

    pairs = [(deck, corner_name) for deck in PULSE_DECKS for corner_name in PULSE_CORNERS]
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return dict(zip(pairs, pool.map(run, pairs)))


@pytest.mark.parametrize("corner_name", PULSE_CORNERS)
@pytest.mark.parametrize("deck", list(PULSE_DECKS))
def test_dffcg_least_pulses_capture_at_every_slew(deck, corner_name, pulse_runs):
    """CLK pulses of the Liberty's least widths must capture at each of the table's slews, at
    every corner. The hazard bench excuses captures below the least low pulse, and the low-pulse
    deck holds that figure; the pulse-width deck holds both pulses with D = 0 and D = 1."""
    _, expect, misses = PULSE_DECKS[deck]
    printed = pulse_runs[(deck, corner_name)]
    if isinstance(printed, Exception):
        raise printed
    found = spice.parse(printed, expect)
    assert misses(found, corners.pick([corner_name])[0].vdd) == []


def captured(vdd=1.8):
    """Figures of dffcg_pulse_width.sp in which every instance captures 400 ps after the edge."""
    found = {}
    for name in PULSES:
        value = int(name[2])
        found |= {f"t{name}": EDGE + 400e-12, f"s{name}": (1 - value) * vdd, f"e{name}": value * vdd}
    return found


def test_every_pulse_that_captures_passes():
    assert pulse_misses(captured(), 1.8) == []


@pytest.mark.parametrize("figure, value, missed", [
    ("eh00", 0.179, False), ("eh00", 0.181, True), ("el11", 1.621, False), ("el11", 1.619, True),
    ("sh21", 0.179, False), ("sh21", 1.619, True), ("th10", EDGE + 439e-12, False), ("th10", EDGE + 441e-12, True),
    ("tl20", -1, True), ("tr01", -1, True)])
def test_a_pulse_just_past_each_limit_misses(figure, value, missed):
    found = captured() | {figure: value}
    assert bool(pulse_misses(found, 1.8)) == missed


def test_a_slower_wide_clock_lets_a_slower_pulse_pass():
    found = captured() | {"tr10": EDGE + 500e-12, "th10": EDGE + 549e-12}
    assert pulse_misses(found, 1.8) == []


def test_a_missing_pulse_figure_fails():
    found = captured()
    del found["eh20"]
    with pytest.raises(KeyError):
        pulse_misses(found, 1.8)
