"""The clock-energy study: its D patterns, capture check, arithmetic and break-even on
hand-built inputs, and its figures of dfxtp_1 at activity 0 against a hand calculation and the
kit's Liberty, read from the runs that `make` leaves in build/studies/clock_energy."""

import json

import pytest

from bitcalm import ROOT, corners, spice
from bitcalm.char import grid, kit
from bitcalm.studies import clock_energy as ce, waves

RUNS = ROOT / "build" / "studies" / "clock_energy"
CORNERS = [corner.name for corner in corners.load()]
VDD = 1.8


# D patterns

@pytest.mark.parametrize("activity, count", [(0.0, 0), (0.1, 20), (0.5, 100)])
def test_each_activity_has_an_exact_count_of_changes(activity, count):
    flagged = ce.changes(activity, 200)
    assert len(flagged) == len(set(flagged)) == count
    assert all(0 <= k < 200 for k in flagged)
    assert flagged == ce.changes(activity, 200)


def test_the_patterns_differ_between_activities_and_seeds():
    assert ce.changes(0.1, 200) != ce.changes(0.1, 200, seed=2)
    assert set(ce.changes(0.1, 200)) != set(ce.changes(0.5, 200)[:20])


def test_expected_q_toggles_at_each_change():
    assert ce.expected([1, 2, 4], 6) == [0, 1, 0, 0, 1, 1]


def test_d_source_changes_one_ns_into_each_flagged_cycle():
    window = ce.Window(4)
    text = ce.d_source([1, 3], window)
    start = window.cycle(1) + ce.CHANGE
    assert text.startswith("pwl(0 0 ")
    assert f"{start:.12g} {{0*vdd}} {start + ce.EDGE:.12g} {{1*vdd}}" in text
    assert text.count("*vdd}") == 4


# capture check

def waveform(flagged, window, vdd=VDD, miss=None, glitch=None, strobe_level=None):
    """A Q waveform of an ideal flop: a 50 ps edge 300 ps after each rising clock edge at which
    D differs from Q. miss leaves out the capture of that cycle (and Q stays wrong until the
    next change); glitch puts a 200 ps pulse to the other rail in that cycle; strobe_level sets
    Q at one cycle's strobe, as (cycle, volts)."""
    times, values = [0.0], [0.0]
    level = 0.0
    flagged = set(flagged)
    for k in range(window.cycles):
        edge = window.edge(k)
        if k in flagged and k != miss:
            new = vdd - level
            times += [edge + 300e-12, edge + 350e-12]
            values += [level, new]
            level = new
        if k == glitch:
            times += [edge + 2e-9, edge + 2.05e-9, edge + 2.2e-9, edge + 2.25e-9]
            values += [level, vdd - level, vdd - level, level]
        if strobe_level and strobe_level[0] == k:
            t = window.cycle(k) + ce.STROBE
            times += [t - 1e-12, t, t + 1e-12]
            values += [level, strobe_level[1], level]
    times.append(window.stop + 1e-9)
    values.append(level)
    return times, values


def test_a_correct_waveform_has_no_missed_capture():
    window = ce.Window(20)
    flagged = ce.changes(0.5, 20)
    times, values = waveform(flagged, window)
    assert ce.missed_captures(times, values, flagged, window, VDD) == []


def test_one_missed_capture_is_reported():
    window = ce.Window(20)
    flagged = [3, 9, 14]
    times, values = waveform(flagged, window, miss=9)
    misses = ce.missed_captures(times, values, flagged, window, VDD)
    assert any(miss.startswith("cycle 9:") for miss in misses)
    assert misses


def test_a_glitch_that_returns_is_reported():
    window = ce.Window(20)
    flagged = [3, 9, 14]
    times, values = waveform(flagged, window, glitch=5)
    misses = ce.missed_captures(times, values, flagged, window, VDD)
    assert misses == ["Q crosses VDD/2 5 times for 3 changes of D"]


@pytest.mark.parametrize("offset, missed", [(-0.001, False), (0.001, True)])
def test_q_just_inside_and_just_past_the_level_at_a_strobe(offset, missed):
    window = ce.Window(10)
    flagged = [2]
    volts = (ce.LEVEL + offset) * VDD          # Q = 1 there, so this is far from the rail
    times, values = waveform(flagged, window, strobe_level=(5, VDD - volts))
    misses = ce.missed_captures(times, values, flagged, window, VDD)
    assert (misses != []) is missed


def test_a_waveform_that_ends_before_the_window_fails():
    window = ce.Window(10)
    times, values = [0.0, window.cycle(5)], [0.0, 0.0]
    with pytest.raises(waves.WaveError, match="no waveform at"):
        ce.missed_captures(times, values, [], window, VDD)


def test_a_waveform_file_without_an_instance_fails(tmp_path):
    window = ce.Window(4)
    path = tmp_path / "q.txt"
    path.write_text("time v(q_gated_a0)\n0 0\n1e-6 0\n")
    with pytest.raises(ce.StudyError, match="no column v\\(q_gated_a0p1\\)"):
        ce.check_captures(path, {act: [] for act in ce.ACTIVITIES}, window, VDD)


# the run's figures

def test_the_figure_parser_takes_every_raw_figure_once():
    names = ce.raw_names()
    text = "".join(f"bitcalm {name} = -1e-13\n" for name in names)
    assert spice.parse(text, names) == {name: -1e-13 for name in names}


@pytest.mark.parametrize("change", ["missing", "repeated", "garbled"])
def test_the_figure_parser_fails_on_a_missing_repeated_or_garbled_figure(change):
    names = ce.raw_names()
    lines = [f"bitcalm {name} = -1e-13" for name in names]
    if change == "missing":
        del lines[5]
    elif change == "repeated":
        lines.append(lines[5])
    else:
        lines[5] = f"bitcalm {names[5]} = failed"
    with pytest.raises(spice.SpiceError):
        spice.parse("\n".join(lines) + "\n", names)


def raw_charges(**charges):
    """Raw figures: each flop's clock supply delivers 2 fC and every other supply 1 fC unless
    named, and each pin takes 2 fC."""
    raw = {f"q_{supply}": -2e-15 if supply.startswith("c_") else -1e-15 for supply in ce.supplies()}
    raw.update({f"q_{key}": value for key, value in charges.items()})
    for flop in ce.FLOPS:
        raw[f"qpin_{flop}"] = 2e-15
    return raw


def test_energies_are_supply_charge_times_vdd_per_cycle():
    # the clock supply of dfxtp_1 at activity 0 delivers 401 fC over 200 cycles, of which the
    # unloaded driver's is 1 fC: (401 - 1) fC * 1.8 V / 200 = 3.6 fJ a cycle
    raw = raw_charges(c_kit_a0=-401e-15, p_kit_a0=-201e-15, d_kit_a0p1=-21e-15, du_a0p1=-1e-15)
    found = ce.figures(raw, 1.8, 200)
    assert found["eclk_kit_a0_fj"] == pytest.approx(3.6)
    assert found["epwr_kit_a0_fj"] == pytest.approx(201 * 1.8 / 200)
    assert found["edrv_kit_a0p1_fj"] == pytest.approx(20 * 1.8 / 200)
    assert found["cclk_kit_ff"] == pytest.approx(2 / 1.8)
    assert found["cycles"] == 200


def test_the_ratios_put_the_gated_flop_on_top():
    raw = raw_charges(c_gated_a0p1=-101e-15, p_gated_a0p1=-100e-15,
                      c_tg_a0p1=-401e-15, p_tg_a0p1=-400e-15,
                      c_kit_a0p1=-201e-15, p_kit_a0p1=-600e-15,
                      c_gated_a0p5=-101e-15, p_gated_a0p5=-700e-15,
                      c_kit_a0p5=-201e-15, p_kit_a0p5=-800e-15)
    found = ce.figures(raw, 1.8, 200)
    assert found["total_gated_over_tg_a0p1"] == pytest.approx(200 / 800)
    assert found["gated_over_tg_a0p1"] == pytest.approx(100 / 400)
    assert found["gated_over_kit_a0p1"] == pytest.approx(100 / 200)
    assert found["total_gated_over_kit_a0p1"] == pytest.approx(200 / 800)
    assert found["total_gated_over_kit_a0p5"] == pytest.approx(800 / 1000)


def test_a_clock_energy_that_is_not_positive_fails():
    raw = raw_charges(c_tg_a0p1=-1e-15)
    with pytest.raises(ce.StudyError, match="clock-supply energy of bcr_dfftg_1 at activity 0.1 is 0 fJ"):
        ce.figures(raw, 1.8, 200)


# break-even

def test_break_even_past_the_measured_activities_is_extrapolated():
    ours = [(0, 5), (0.1, 15), (0.5, 55)]
    theirs = [(0, 40), (0.1, 44), (0.5, 60)]
    activity, how = ce.break_even(ours, theirs)
    # 55 - 60 = -5 at 0.5 and 15 - 44 = -29 at 0.1: no crossing; the last segment meets at
    # 0.1 + 0.4 * 29 / 24
    assert how == "extrapolated"
    assert activity == pytest.approx(0.1 + 0.4 * 29 / 24)


def test_break_even_inside_the_range_in_both_orders():
    low = [(0, 5), (0.1, 15), (0.5, 55)]
    high = [(0, 40), (0.1, 42), (0.5, 50)]
    activity, how = ce.break_even(low, high)
    assert how == "interpolated"
    assert activity == pytest.approx(0.1 + 0.4 * 27 / 32)
    assert ce.break_even(high, low) == (activity, how)


def test_lines_that_do_not_meet_by_activity_one_have_no_break_even():
    assert ce.break_even([(0, 5), (0.1, 6), (0.5, 10)], [(0, 40), (0.1, 44), (0.5, 60)]) == (None, "none")
    assert ce.break_even([(0, 5), (0.1, 15), (0.5, 55)], [(0, 5.5), (0.1, 15.5), (0.5, 55.5)]) == (None, "none")


# netlists

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ce.StudyError, match="no netlist"):
        ce.netlists(tmp_path / "bcr_dffcg_1.spice")


# the study's own runs

def run_of(corner):
    path = RUNS / corner / "figures.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make runs the study")
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_every_run_covers_200_cycles(corner):
    assert run_of(corner)["figures"]["cycles"] == ce.CYCLES == 200


@pytest.mark.parametrize("corner", CORNERS)
def test_dfxtp_1_clock_supply_is_its_pin_load_plus_the_driver(corner):
    """The clkbuf_1 supply of dfxtp_1 at activity 0, against C_CLK * VDD^2, with C_CLK the
    charge into the pin on a rising edge over VDD, plus the unloaded driver's energy."""
    run = run_of(corner)
    raw, vdd, cycles = run["raw"], run["vdd"], run["figures"]["cycles"]
    supply = -raw["q_c_kit_a0"] * vdd / cycles
    driver = -raw["q_cu"] * vdd / cycles
    c_pin = raw["qpin_kit"] / vdd
    assert supply == pytest.approx(c_pin * vdd ** 2 + driver, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_dfxtp_1_vpwr_energy_is_the_kit_liberty_clk_energy(corner):
    """VPWR energy per cycle of dfxtp_1 at activity 0 against the sum of the rise and fall
    internal energy of its CLK pin in the kit's Liberty of that corner, at the CLK slews that
    the run measured."""
    run = run_of(corner)
    found = run["figures"]
    library = kit.read(kit.path(corner), ["sky130_fd_sc_hd__dfxtp_1"])
    cell = library.get_group("cell", "sky130_fd_sc_hd__dfxtp_1")
    pins = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "CLK"]
    assert len(pins) == 1
    power = pins[0].get_groups("internal_power")
    assert len(power) == 1

    def energy(kind, slew):
        table = power[0].get_groups(kind)[0]
        values = [float(value) for value in table.get_array("values").flatten()]
        return grid.linear(kit.index(table, "index_1"), values, slew)

    # Liberty's energy unit here is pJ (1 pF times 1 V squared)
    liberty = (energy("rise_power", found["slew_rise_kit_ns"])
               + energy("fall_power", found["slew_fall_kit_ns"])) * 1e3
    assert found["epwr_kit_a0_fj"] == pytest.approx(liberty, rel=0.10)
