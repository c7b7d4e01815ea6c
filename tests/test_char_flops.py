import pytest

from bitcalm import library
from bitcalm.char import flops
from bitcalm.char.search import SearchError

NS = 1e-9


@pytest.mark.parametrize("width, full", [(0.3 * NS, 0.1 * NS), (0.1 * NS, 0.1 * NS), (0.05 * NS, 0.8 * NS)])
def test_a_pulse_is_as_wide_as_asked_at_half_swing(width, full):
    peak, flat, length, share = flops.pulse(width, full, 1.0)
    # the ramps have slope 1/full; find the two 50% crossings of the pulse
    rising = full / 2
    falling = peak + flat + (share - 0.5) * full
    assert share >= 0.5
    assert falling - rising == pytest.approx(width)
    assert length == pytest.approx(peak + flat + share * full)


def test_setup_and_hold_place_d_at_the_separation_from_the_clock_edge():
    trial = flops.Trial(0.2 * NS, 0.4 * NS, (0.3 * NS, -0.1 * NS))
    edge = flops.TEST + 0.1 * NS
    for kind, sign in (("setup", -1), ("hold", 1)):
        lines, edges, stop = flops.trial_lines(kind, trial, 1.8)
        starts = [float(line.split("=")[1]) for line in lines if line.startswith("alterparam ta")]
        middles = [start + 0.2 * NS for start in starts]
        assert middles == pytest.approx([edge + sign * 0.3 * NS, edge - sign * 0.1 * NS])
        assert edges == pytest.approx((edge, edge))
        assert stop > max(middles)


def test_both_width_pulses_rise_at_the_same_point():
    trial = flops.Trial(0.5 * NS, 0.1 * NS, (0.2 * NS, 0.9 * NS))
    lines, edges, stop = flops.trial_lines("width", trial, 1.6)
    values = dict(line.split()[1].split("=") for line in lines)
    high_start, low_start = float(values["ta0"]), float(values["ta1"])
    assert high_start == pytest.approx(flops.TEST)
    # the low pulse's rising 50% point lies half a ramp after its start plus its width
    assert low_start + 0.25 * NS + 0.9 * NS == pytest.approx(edges[1])
    assert edges[0] == pytest.approx(flops.TEST + 0.25 * NS)


def test_width_searches_capture_one_or_zero():
    assert [flops.rises("width", k) for k in range(2)] == [True, True]
    assert [flops.rises("width", k, captured=0) for k in range(2)] == [False, False]
    lines, _ = flops.measure_lines("width", [str.lower, str.lower], (0, 0), 1e-8, captured=0)
    assert sum(" fall=1 " in line for line in lines) == 2 and not any(" rise=1 " in line for line in lines)


@pytest.mark.parametrize("ones, zeros, high, low", [
    ((0.15, 0.45), (0.16, 0.47), 0.16, 0.47),     # the captures of 0 are wider
    ((0.16, 0.47), (0.15, 0.45), 0.16, 0.47),     # the captures of 1 are wider
    ((0.16, 0.45), (0.15, 0.47), 0.16, 0.47),     # one of each
    ((0.15, 0.47), (0.16, 0.45), 0.16, 0.47)])
def test_each_width_is_the_larger_over_both_captures(ones, zeros, high, low):
    assert flops.widest(ones, zeros) == {"high": high, "low": low}


@pytest.mark.parametrize("ones, zeros", [(None, (0.15, 0.45)), ((0.15, 0.45), (0.16,)),
                                         ((0.15, float("nan")), (0.16, 0.47)),
                                         ((0.15, 0.45), ("0.16", 0.47))])
def test_a_missing_or_garbled_width_fails(ones, zeros):
    with pytest.raises(SearchError, match="is not a high and a low pulse width"):
        flops.widest(ones, zeros)


def test_search_order_walks_to_neighbours():
    order = flops.search_grid("setup", [1, 2, 3])
    assert order[:4] == [(0, 0), (0, 1), (0, 2), (1, 2)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


def test_only_a_plain_rising_edge_flop_is_taken():
    entries = {entry["name"]: entry for entry in library.cells()}
    assert flops.Flop(entries["bcr_dffcg_1"]).ports() == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    other = dict(entries["bcr_dfftg_1"], inputs=["CLK", "D", "RESET_B"])
    with pytest.raises(SearchError, match="only a flop"):
        flops.Flop(other)


class FakeSession:
    """Answers every batch with the figures given, as a session would."""

    def __init__(self, figures):
        self.figures = figures

    def send(self, lines, expect):
        return {name: self.figures[name] for name in expect}


class Limits:
    output_rise = 50.0


def test_a_trial_whose_q_has_not_settled_at_the_edge_fails():
    corner = type("Corner", (), {"vdd": 1.8})()
    node = lambda port: port.lower()
    figures = {"tq0": 9.0e-9, "qs0": 0.0, "qe0": 1.8, "tq1": 9.0e-9, "qs1": 0.8, "qe1": 0.0}
    trials = flops.Trials(FakeSession(figures), "setup", [node, node], corner, Limits())
    with pytest.raises(SearchError, match="instance 1: Q is at 0.800 V"):
        trials.run(flops.Trial(0.1 * NS, 0.1 * NS, (1 * NS, 1 * NS)))


def test_a_trial_reads_each_capture():
    corner = type("Corner", (), {"vdd": 1.8})()
    node = lambda port: port.lower()
    edge = flops.TEST + 0.05 * NS
    figures = {"tq0": edge + 0.3 * NS, "qs0": 0.0, "qe0": 1.8, "tq1": -1, "qs1": 1.8, "qe1": 1.8}
    trials = flops.Trials(FakeSession(figures), "setup", [node, node], corner, Limits())
    (delay, ended), (missing, stayed) = trials.run(flops.Trial(0.1 * NS, 0.1 * NS, (1 * NS, 1 * NS)))
    assert delay == pytest.approx(0.3 * NS) and ended
    assert missing is None and not stayed


class FakeTrials:
    """Captures with a delay of 300 ps when the separation is at least the edge of its
    instance, else never."""

    def __init__(self, edges):
        self.edges = edges
        self.count = 0

    def run(self, trial):
        self.count += 1
        return [(0.3 * NS, True) if value >= edge else (None, False)
                for value, edge in zip(trial.separations, self.edges)]


class Ramp:
    @staticmethod
    def ramp(slew):
        return slew / 0.6


def test_constraints_find_each_instance_edge_at_every_point():
    slews = [0.01 * NS, 0.5 * NS, 1.5 * NS]
    answers = flops.constraints(FakeTrials((0.123 * NS, -0.456 * NS)), "hold", slews, Ramp())
    assert len(answers) == 9
    for rise, fall in answers.values():
        assert 0.123 * NS <= rise <= 0.124 * NS
        assert -0.456 * NS <= fall <= -0.455 * NS


def test_constraints_fail_when_the_reference_does_not_capture():
    with pytest.raises(SearchError, match="does not capture with the reference separation"):
        flops.constraints(FakeTrials((5 * NS, 0.0)), "setup", [0.01 * NS], Ramp())


def test_a_width_trial_that_captures_zero_wants_q_low():
    corner = type("Corner", (), {"vdd": 1.8})()
    node = lambda port: port.lower()
    edge = flops.TEST + 0.05 * NS
    figures = {"tq0": edge + 0.3 * NS, "qs0": 1.8, "qe0": 0.0, "tq1": edge + 0.4 * NS, "qs1": 1.8, "qe1": 1.8}
    trials = flops.Trials(FakeSession(figures), "width", [node, node], corner, Limits(), captured=0)
    (delay, ended), (late, stayed) = trials.run(flops.Trial(0.1 * NS, 0.1 * NS, (1 * NS, 1 * NS)))
    assert delay == pytest.approx(0.3 * NS) and ended
    assert late == pytest.approx(0.4 * NS) and not stayed
    with pytest.raises(SearchError, match="instance 0: Q is at 0.000 V"):
        flops.Trials(FakeSession(figures | {"qs0": 0.0}), "width", [node, node], corner, Limits(),
                     captured=0).run(flops.Trial(0.1 * NS, 0.1 * NS, (1 * NS, 1 * NS)))


class RecordingTrials(FakeTrials):
    def __init__(self, edges):
        super().__init__(edges)
        self.tried = []

    def run(self, trial):
        self.tried.append(trial.separations)
        return super().run(trial)


def test_each_point_starts_from_the_given_answers():
    slews = [0.01 * NS, 0.5 * NS, 1.5 * NS]
    edges = (0.15 * NS, 0.45 * NS)
    starts = {(i, None): (0.16 * NS, 0.44 * NS) for i in range(3)}
    trials = RecordingTrials(edges)
    answers = flops.constraints(trials, "width", slews, Ramp(), starts=starts)
    # after the reference trial, the first point brackets the start, not the whole range
    assert trials.tried[1] == pytest.approx((0.16 * NS - 32e-12, 0.44 * NS - 32e-12))
    assert all(edge <= value <= edge + 1e-12 for found in answers.values() for value, edge in zip(found, edges))
    cold = FakeTrials(edges)
    flops.constraints(cold, "width", slews, Ramp())
    assert trials.count < cold.count
