"""The hazard study's stimulus, Liberty limits and classifier, on hand-built waveforms, and one
of its figures against a hand-built deck."""

import csv
import json

import pytest

from bitcalm import ROOT, corners, spice
from bitcalm.char import liberty
from bitcalm.studies import decks, hazard as hz, waves

NS = 1e-9
PS = 1e-12
VDD = 1.8
STEP = 5 * PS
WINDOW = hz.Window(setup_rise=200 * PS, setup_fall=250 * PS, hold_rise=50 * PS, hold_fall=-30 * PS,
                   low=1 * NS)
RUNS = ROOT / "build" / "studies" / "hazard"


def sample(points, times):
    """A PWL signal given as (time, share of VDD) corners, in volts at each time."""
    out = []
    k = 0
    for t in times:
        while k + 1 < len(points) and points[k + 1][0] <= t:
            k += 1
        if k + 1 == len(points):
            out.append(points[-1][1] * VDD)
            continue
        (t0, v0), (t1, v1) = points[k], points[k + 1]
        out.append((v0 + (v1 - v0) * (t - t0) / (t1 - t0)) * VDD)
    return out


def build(clock, data, q, ckg=None, stop=40 * NS, q_start=0, d_start=0, full=50 * PS):
    """Columns from crossing times: CLK starts low with 50 ps ramps, and ckg is a list of
    (time, volts) corners, VGND if None."""
    times = [k * STEP for k in range(int(stop / STEP) + 1)]
    columns = {"time": times,
               "clk": sample(hz.pwl_points(clock, 0, full), times),
               "d": sample(hz.pwl_points(data, d_start, full), times),
               "q": sample(hz.pwl_points(q, q_start, full), times)}
    corners_ = [(0.0, 0.0)] + [(t, v / VDD) for t, v in (ckg or [])] + [(stop + 1 * NS, 0.0)]
    columns["ckg"] = sample(corners_, times)
    return columns


# a clock of 10 ns with rising edges at 5, 15, 25 and 35 ns
CLOCK = [5 * NS, 10 * NS, 15 * NS, 20 * NS, 25 * NS, 30 * NS, 35 * NS]
CASE = hz.Case("test", "test", 0.0, 40 * NS)


def classify(columns, window=WINDOW, case=CASE):
    return hz.classify(columns, case, window, VDD, first_edge=5 * NS)


def test_a_clean_capture_counts_nothing():
    verdict = classify(build(CLOCK, [3 * NS], [5.3 * NS]))
    assert (verdict.window, verdict.false, verdict.missing, verdict.excused) == ([], [], [], [])


def test_a_known_missing_edge():
    # D rises 2 ns before the edge at 5 ns; Q waits for the edge at 15 ns
    verdict = classify(build(CLOCK, [3 * NS], [15.3 * NS]))
    assert len(verdict.missing) == 1 and "edge at 5.000 ns" in verdict.missing[0]
    assert verdict.false == []


def test_a_known_false_edge():
    # D stays 0; Q rises on the falling edge at 10 ns and the edge at 15 ns takes it back
    verdict = classify(build(CLOCK, [], [10.3 * NS, 15.3 * NS]))
    assert len(verdict.false) == 1 and "away from a rising edge" in verdict.false[0]
    assert verdict.missing == []


def test_a_late_pulse_inside_the_window_is_a_window_case():
    # Q = 0; a D pulse from 11 ns ends 20 ps before the edge at 15 ns, and Q takes it there
    verdict = classify(build(CLOCK, [11 * NS, 15 * NS - 20 * PS], [15.3 * NS, 25.3 * NS]))
    assert verdict.window and "falls -20 ps" in verdict.window[0]
    results = [((0.01, 0.01), CASE, verdict)]
    found = hz.figures(results, VDD) if verdict.ckg_peak is not None else None
    assert found is None or (found["window_cases"], found["false_edges"]) == (1, 0)


def test_a_missed_capture_after_a_short_low_phase_is_excused_but_a_runt_still_counts():
    clock = [5 * NS, 10 * NS, 10.5 * NS, 15.5 * NS, 25 * NS, 30 * NS]
    q = [25.3 * NS]
    columns = build(clock, [7 * NS], q)
    # a runt on Q at 20 ns: 0.3 V and back
    for k, t in enumerate(columns["time"]):
        if 20 * NS <= t <= 20.2 * NS:
            columns["q"][k] = 0.3
    verdict = classify(columns)
    assert len(verdict.excused) == 1 and "0.500 ns low phase" in verdict.excused[0]
    assert verdict.missing == []
    assert len(verdict.false) == 1 and "returns" in verdict.false[0]


@pytest.mark.parametrize("low, excused", [(0.999 * NS, True), (1.001 * NS, False)])
def test_the_least_low_pulse_just_inside_and_just_past(low, excused):
    clock = [5 * NS, 10 * NS, 10 * NS + low, 15 * NS + low, 25 * NS, 30 * NS]
    verdict = classify(build(clock, [7 * NS], [25.3 * NS]))
    assert (len(verdict.excused), len(verdict.missing)) == ((1, 0) if excused else (0, 1))


@pytest.mark.parametrize("depth, runt", [(0.099, False), (0.101, True)])
def test_a_runt_just_inside_and_just_past_the_level(depth, runt):
    columns = build(CLOCK, [], [])
    for k, t in enumerate(columns["time"]):
        if 12 * NS <= t <= 12.2 * NS:
            columns["q"][k] = depth * VDD
    verdict = classify(columns)
    assert (len(verdict.false) == 1) is runt


@pytest.mark.parametrize("offset, inside", [(-201 * PS, False), (-199 * PS, True), (49 * PS, True),
                                            (51 * PS, False)])
def test_the_window_just_inside_and_just_past_its_limits(offset, inside):
    assert WINDOW.holds(offset, rising=True) is inside


def test_a_negative_hold_reaches_on_to_the_edge():
    assert WINDOW.holds(-20 * PS, rising=False)
    assert WINDOW.holds(0.5 * PS, rising=False)
    assert not WINDOW.holds(2 * PS, rising=False)


def test_ckg_counts_in_a_gated_low_phase_and_not_in_one_where_d_moves():
    # D = Q = 0 throughout the low phase from 10 ns; ckg rises to 0.4 V there. From 20 ns D
    # moves in the low phase, where ckg rises to 1.5 V as it should.
    ckg = [(12 * NS, 0.0), (12.1 * NS, 0.4), (12.2 * NS, 0.0), (21.5 * NS, 0.0), (22 * NS, 1.5),
           (25 * NS, 1.5), (25.1 * NS, 0.0)]
    verdict = classify(build(CLOCK, [21 * NS], [25.3 * NS], ckg=ckg))
    assert verdict.ckg_peak == pytest.approx(0.4, abs=0.01)


def test_ckg_before_the_first_edge_is_not_gated():
    ckg = [(2 * NS, 0.0), (2.5 * NS, 1.8), (4.9 * NS, 1.8), (5.1 * NS, 0.0)]
    verdict = classify(build(CLOCK, [], [], ckg=ckg))
    assert verdict.ckg_peak == pytest.approx(0.0, abs=0.01)


def test_a_high_phase_pulse_leaves_the_low_phase_gated():
    ckg = [(10.5 * NS, 0.0), (10.6 * NS, 0.7), (10.7 * NS, 0.0)]
    verdict = classify(build(CLOCK, [6 * NS, 8 * NS], [], ckg=ckg))
    assert verdict.ckg_peak == pytest.approx(0.7, abs=0.01)


def test_a_waveform_that_ends_before_the_case_fails():
    columns = build(CLOCK, [3 * NS], [5.3 * NS], stop=20 * NS)
    with pytest.raises(hz.StudyError, match="covers"):
        classify(columns)


def test_a_truncated_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk) v(d) v(q) v(xdut.ckg)\n0 0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(waves.WaveError, match="4 fields, 5 expected"):
        waves.read(path)


# figures

def verdict_with(peak, false=0, missing=0, window=False):
    verdict = hz.Verdict(ckg_peak=peak)
    verdict.false = ["f"] * false
    verdict.missing = ["m"] * missing
    verdict.window = ["w"] if window else []
    return verdict


@pytest.mark.parametrize("peaks", [(0.2, 0.5), (0.5, 0.2)])
def test_the_glitch_figure_is_the_highest_peak_in_either_order(peaks):
    results = [((0.01, 0.01), CASE, verdict_with(peak)) for peak in peaks]
    assert hz.figures(results, VDD)["ckg_glitch_pct"] == pytest.approx(100 * 0.5 / VDD)


def test_window_cases_count_in_neither_total():
    results = [((0.01, 0.01), CASE, verdict_with(0.1, false=2, missing=1, window=True)),
               ((0.01, 0.01), CASE, verdict_with(0.1, false=1)),
               ((0.01, 1.5), CASE, verdict_with(None, missing=3))]
    found = hz.figures(results, VDD)
    assert (found["cases"], found["window_cases"], found["false_edges"], found["missing_edges"]) == (3, 1, 1, 3)


def test_no_gated_low_phase_leaves_the_glitch_figure_out():
    found = hz.figures([((0.01, 0.01), CASE, verdict_with(None))], VDD)
    assert "ckg_glitch_pct" not in found


# stimulus and limits

def test_a_pulse_narrower_than_its_ramps_is_a_triangle_that_crosses_half_on_time():
    points = hz.pwl_points([10 * NS, 10.5 * NS], 0, 2 * NS)
    assert points[1] == (pytest.approx(9 * NS), 0.0)
    assert points[2][0] == pytest.approx(10.25 * NS)
    assert points[2][1] == pytest.approx(0.5 + 0.5 / 4)
    times = [k * PS for k in range(9000, 12000)]
    crossings = waves.crossings(times, sample(points, times), VDD / 2, 9 * NS, 12 * NS)
    assert [round(t / PS) for t, _ in crossings] == [10000, 10500]


def test_crossings_that_do_not_rise_fail():
    with pytest.raises(hz.StudyError, match="not rising"):
        hz.pwl_points([2 * NS, 2 * NS], 0, 50 * PS)


def test_the_sequence_holds_every_group_and_enough_cases():
    seq = hz.sequence(WINDOW)
    groups = {case.group for case in seq.cases}
    assert groups == {"power-up", "fine sweep", "coarse sweep", "high-phase pulse", "low-phase pulse",
                      "low-phase width", "stopped clock"}
    assert 4 * len(seq.cases) >= 256
    assert all(a.stop <= b.start for a, b in zip(seq.cases, seq.cases[1:]))
    assert seq.clock == sorted(seq.clock) and seq.data == sorted(seq.data)


def test_the_fine_sweep_steps_5_ps_about_the_edge_and_the_window_limits():
    found = {round(offset / PS) for offset in hz.offsets(WINDOW, rising=True)}
    assert {-5, 0, 5, -250, -200, -150, 50, 100} <= found
    assert {-300, 300, -280} <= found
    assert 7 not in found and -310 not in found


def test_limits_read_the_committed_liberty():
    window = hz.limits(ROOT / "lib" / "bitcalm_tt_025C_1v80.lib", 0.01, 0.01)
    assert window.setup_rise == pytest.approx(0.4611206 * (1 + liberty.CONSTRAINT_GUARD) * NS, rel=1e-6)
    assert window.low == pytest.approx(0.4912928 * NS, rel=1e-6)


def test_limits_of_a_missing_liberty_fail(tmp_path):
    with pytest.raises(hz.StudyError, match="no such file"):
        hz.limits(tmp_path / "bitcalm_nokit.lib", 0.01, 0.01)


# the study's own runs

@pytest.mark.parametrize("corner", [corner.name for corner in corners.load()])
def test_every_corner_ran_every_case(corner):
    path = RUNS / corner / "figures.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make runs the study")
    found = json.loads(path.read_text())["figures"]
    assert found["cases"] >= 256
    assert set(json.loads(path.read_text())["seconds"]) == {hz.slews_name(*pair) for pair in hz.PAIRS}


def test_the_highest_ckg_at_tt_matches_a_hand_built_deck(tmp_path):
    """The gated low phase after a slow high-phase D pulse, the case with the highest ckg at
    tt_025C_1v80, against tests/cases/hazard/ckg_high_pulse.sp, written apart from the bench."""
    path = RUNS / "tt_025C_1v80" / "cases.csv"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make runs the study")
    with open(path, newline="") as source:
        rows = [row for row in csv.DictReader(source)
                if (row["clk_slew_ns"], row["d_slew_ns"], row["case"])
                == ("0.01", "1.5", "D pulse +4 to +4.8 ns from the rising edge, Q = 0")]
    assert len(rows) == 1
    corner = corners.pick(["tt_025C_1v80"])[0]
    deck = ROOT / "tests" / "cases" / "hazard" / "ckg_high_pulse.sp"
    found = spice.parse(decks.run_one(deck, corner, out=tmp_path), ["ckg_pct", "q_max"])
    assert found["q_max"] < 0.1 * corner.vdd
    assert float(rows[0]["ckg_peak_pct"]) == pytest.approx(found["ckg_pct"], rel=0.05)


def test_a_ramp_is_the_liberty_slew_over_its_thresholds():
    ramp = hz.thresholds(ROOT / "lib" / "bitcalm_tt_025C_1v80.lib").ramp
    assert ramp(1.5 * NS) == pytest.approx(2.5 * NS)
