"""Decks and searches of the rising-edge flops: clock-to-Q, setup, hold, pulse width, energy,
capacitance and leakage.

A flop has no state at an operating point that a deck could choose, so every run starts from
zero node voltages (`uic`) and an initial CLK pulse at INIT captures the old value of Q before
the edges that are measured. The test CLK edge rises at TEST; the run then ends after the time
that the slowest figure needs.

Clock-to-Q and the quiet arcs are batch decks that loop over their points. Setup, hold and pulse
width are searches: one ngspice process a group takes each trial's separations from the last
result (bitcalm.spice.Session), and the two instances of a group (D rising and falling, or CLK
high and low) move in step, one search each. Pulse width has a group that captures 1 and one
that captures 0, and each width is the larger of the two.
"""

import math
from dataclasses import dataclass

from bitcalm.char import decks, grid, logic
from bitcalm.char.grid import NANO, PICO
from bitcalm.char.search import Search, SearchError

INIT = (1e-9, 3e-9)           # initial CLK pulse, rise and fall, after the cell has powered up
FAST = 20e-12                 # ramp of the initial pulse
D_EARLY = 3.7e-9              # D takes its value for the test edge here, after the initial pulse
TEST = 8.5e-9                 # the measured CLK edge starts here in the searches
SLOW = 0.1                    # a capture passes within this share above its unconstrained delay
LEVEL = 0.1                   # and Q must end within this share of VDD of its new rail
SEARCH_STEP = 20e-12          # longest time step of a search trial
CLOCK_SETTLE = 3e-9           # added to each clock-to-Q window
AFTER = 3e-9                  # a search trial runs this long after its last edge
RANGES = {"setup": (-1.5e-9, 4e-9), "hold": (-3e-9, 3e-9), "width": (10e-12, 4e-9)}
REFERENCE_SEPARATION = {"setup": 4e-9, "hold": 3e-9, "width": 4e-9}


def pwl(points):
    """A PWL source from (time, value) pairs. Times are numbers or parameter expressions; two
    numbers in a row are kept strictly rising."""
    text = []
    last = None
    for time, value in points:
        if isinstance(time, (int, float)):
            if isinstance(last, (int, float)) and time <= last:
                time = last + 1e-15
            last = time
            time = f"{time:.12g}"
        else:
            last = None
        text.append(f"{time} {value}")
    return "pwl(" + " ".join(text) + ")"


class FlopDeck(decks.Deck):
    """A deck whose runs start from zero node voltages."""

    def run(self, stop, load):
        self.lines += ["reset", f"tran 1e-12 {stop:.6g} 0 {decks.tmax(load, self.vdd):.6g} uic"]


def init_clock(vdd):
    """CLK's initial pulse, as PWL points."""
    return [(0, 0), (INIT[0], 0), (INIT[0] + FAST, vdd), (INIT[1], vdd), (INIT[1] + FAST, 0)]


# clock to Q

@dataclass(frozen=True)
class Timeline:
    t1: float      # CLK rises, Q rises
    t2: float      # CLK falls
    t3: float      # CLK rises, Q falls
    t4: float      # end


def timeline(full, load, vdd):
    # the gated flop's comparator and keeper settle well after Q, and their energy belongs to
    # the edge, so each window runs CLOCK_SETTLE past the output's settling time
    settle = decks.settle(full, load, vdd) + CLOCK_SETTLE
    t1 = D_EARLY + 2e-9
    t2 = t1 + full + settle
    t3 = t2 + full + max(settle, 3e-9)
    return Timeline(t1, t2, t3, t3 + full + settle)


def clock_to_q(cell, corner, limits, points, netlist):
    """Q rises at one CLK edge and falls at the next, over CLK slew and Q load. D moves at the
    reference slew long before each edge. Returns the deck, its figures and the prefix."""
    vdd = corner.vdd
    deck = FlopDeck(cell, corner, limits, "clock to Q", netlist)
    deck.body.append(".param c1=0 c2=0 c3=0 c4=0 full=1e-10 d1=0 d2=0 dfull=1e-10 load=1e-15 stop=1e-9")
    clock = pwl(init_clock("{vdd}") + [("{c1}", 0), ("{c1+full}", "{vdd}"), ("{c2}", "{vdd}"),
                                         ("{c2+full}", 0), ("{c3}", 0), ("{c3+full}", "{vdd}")])
    data = "pwl(0 0 {d1} 0 {d1+dfull} {vdd} {d2} {vdd} {d2+dfull} 0)"
    prefix, node = deck.add({"CLK": clock, "D": data})
    deck.loads(node)
    dfull = limits.ramp(0.0531e-9)
    for point in points:
        full = limits.ramp(point.slew)
        times = timeline(full, point.load, vdd)
        deck.lines += [f"alterparam c1={times.t1:.6g}", f"alterparam c2={times.t2:.6g}",
                       f"alterparam c3={times.t3:.6g}", f"alterparam full={full:.6g}",
                       f"alterparam d1={D_EARLY:.6g}", f"alterparam d2={times.t2 + full + 1e-9:.6g}",
                       f"alterparam dfull={dfull:.6g}", f"alterparam load={point.load:.6g}"]
        deck.run(times.t4, point.load)
        q, clk = node("Q"), node("CLK")
        tag = point.tag
        deck.delay(prefix, f"cell_rise_{tag}", clk, "rise", q, "rise", times.t1)
        deck.transition(prefix, f"rise_transition_{tag}", q, True, times.t1)
        deck.energy(prefix, f"rise_energy_{tag}", times.t1, times.t2)
        deck.delay(prefix, f"cell_fall_{tag}", clk, "rise", q, "fall", times.t3)
        deck.transition(prefix, f"fall_transition_{tag}", q, False, times.t3)
        deck.energy(prefix, f"fall_energy_{tag}", times.t3, times.t4)
    return deck.text(), deck.figures, prefix


# quiet arcs and leakage

def quiet(cell, corner, limits, points, netlist):
    """CLK toggles with D equal to Q (Q low, Q high), and D toggles with CLK low and CLK high.
    Returns the deck, its figures and the prefix, nodes, moving pin and state of each instance
    by name."""
    vdd = corner.vdd
    deck = FlopDeck(cell, corner, limits, "quiet arcs", netlist)
    deck.body.append(".param c1=0 c2=0 full=1e-10 load=3.5e-15")
    instances = {}
    toggle = pwl([(0, 0), ("{c1}", 0), ("{c1+full}", "{vdd}"), ("{c2}", "{vdd}"), ("{c2+full}", 0)])
    for level in (0, 1):
        clock = pwl(init_clock("{vdd}") + [("{c1}", 0), ("{c1+full}", "{vdd}"), ("{c2}", "{vdd}"),
                                             ("{c2+full}", 0)])
        prefix, node = deck.add({"CLK": clock, "D": "{vdd}" if level else "0"})
        deck.loads(node)
        instances[f"clk_q{level}"] = (prefix, node, "CLK", {"D": level, "Q": level})
    for level in (0, 1):
        # CLK ends the initial pulse low, or rises again to stay high, before D moves
        tail = [(INIT[1] + 0.7e-9, 0), (INIT[1] + 0.7e-9 + FAST, "{vdd}")] if level else []
        prefix, node = deck.add({"CLK": pwl(init_clock("{vdd}") + tail), "D": toggle})
        deck.loads(node)
        instances[f"d_clk{level}"] = (prefix, node, "D", {"CLK": level, "Q": 0})
    start = D_EARLY + 2e-9
    for point in points:
        full = limits.ramp(point.slew)
        settle = decks.settle(full, point.load, vdd) + 2e-9
        c1, c2 = start, start + full + settle
        stop = c2 + full + settle
        deck.lines += [f"alterparam c1={c1:.6g}", f"alterparam c2={c2:.6g}", f"alterparam full={full:.6g}"]
        deck.run(stop, point.load)
        for prefix, node, pin, _ in instances.values():
            deck.energy(prefix, f"rise_energy_{point.tag}", c1, c2)
            deck.energy(prefix, f"fall_energy_{point.tag}", c2, stop)
            source = f"v{pin.lower()}_{prefix[1:]}"
            deck.charge(prefix, f"pin_rise_charge_{point.tag}", source, c1, c2)
            deck.charge(prefix, f"pin_fall_charge_{point.tag}", source, c2, stop)
    return deck.text(), deck.figures, instances


LEAK_TIME = 1e-3              # a leakage run settles this long before its current is read


def leakage(cell, corner, limits, netlist):
    """One instance for each state of CLK, D and Q: an initial pulse captures Q, D and CLK take
    their levels, and the supply current is read after LEAK_TIME, when every node has settled.
    Returns the deck, its figures and the prefix and state of each instance by name."""
    vdd = corner.vdd
    deck = FlopDeck(cell, corner, limits, "leakage", netlist)
    instances = {}
    for clk in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                captured = "{vdd}" if q else "0"
                level = "{vdd}" if d else "0"
                if clk:
                    # CLK rises again to stay high, and D moves a nanosecond later
                    again = INIT[1] + 1.5e-9
                    clock = pwl(init_clock("{vdd}") + [(again, 0), (again + FAST, "{vdd}")])
                    data = pwl([(0, captured), (again + 1e-9, captured), (again + 1e-9 + FAST, level)])
                else:
                    clock = pwl(init_clock("{vdd}"))
                    data = pwl([(0, captured), (D_EARLY, captured), (D_EARLY + FAST, level)])
                prefix, node = deck.add({"CLK": clock, "D": data})
                deck.body.append(f"Cq_{prefix} {node('Q')} 0 3.5f")
                instances[f"leak_{clk}{d}{q}"] = (prefix, node, {"CLK": clk, "D": d, "Q": q})
    deck.lines += [f"tran 1e-11 {LEAK_TIME:.6g} 0 {LEAK_TIME / 200:.6g} uic"]
    for prefix, node, _ in instances.values():
        vector = f"{prefix}_leakage"
        deck.lines.append(f"meas tran {vector}_i avg i(vpwr_{prefix[1:]}) "
                          f"from={LEAK_TIME * 0.9:.6g} to={LEAK_TIME:.6g}")
        deck.lines.append(f"let {vector} = -{vdd:g}*{vector}_i")
        deck.echo(prefix, "leakage", vector)
        vector = f"{prefix}_q"
        deck.lines.append(f"meas tran {vector} find v({node('Q')}) at={LEAK_TIME * 0.99:.6g}")
        deck.echo(prefix, "q", vector)
    return deck.text(), deck.figures, instances


# setup, hold and pulse width

@dataclass(frozen=True)
class Trial:
    """One search kind at one grid point: CLK and D ramps, and the separation of each
    instance."""
    clock_full: float
    data_full: float
    separations: tuple     # (rise, fall) for setup and hold; (high, low) for width


def search_netlist(cell, corner, limits, kind, netlist, captured=1):
    """The netlist of one search kind: two instances whose waveforms are parameters. The width
    instances capture the value `captured`. Returns the netlist and the names of Q and CLK of
    each instance."""
    deck = FlopDeck(cell, corner, limits, f"{kind} search", netlist)
    deck.body.append(".param cf=1e-10 df=1e-10 tc=9e-9 p0=0 p1=0 p2=1e-9 p3=1e-9 pk0=0 pk1=0 "
                     "ta0=6e-9 ta1=6e-9 tb0=7e-9 tb1=7e-9")
    nodes = []
    init = init_clock("{vdd}")
    if kind in ("setup", "hold"):
        clock = pwl(init + [("{tc}", 0), ("{tc+cf}", "{vdd}")])
        for k, rising in ((0, True), (1, False)):
            new, old = ("{vdd}", "0") if rising else ("0", "{vdd}")
            if kind == "setup":
                # Q holds old; D moves to new at the separation before the edge
                data = pwl([(0, old), (f"{{ta{k}}}", old), (f"{{ta{k}+df}}", new)])
            else:
                # Q holds new's opposite; D sits at the captured value and moves after the edge
                data = pwl([(0, new), (D_EARLY, new), (D_EARLY + FAST, old), (f"{{ta{k}}}", old),
                            (f"{{ta{k}+df}}", new)])
            prefix, node = deck.add({"CLK": clock, "D": data})
            nodes.append(node)
    else:
        new, old = ("{vdd}", "0") if captured else ("0", "{vdd}")
        for k, high in ((0, True), (1, False)):
            if high:
                clock = pwl(init + [(f"{{ta{k}}}", 0), (f"{{tb{k}}}", f"{{pk{k}}}"),
                                    (f"{{tb{k}+1e-15+p{k}}}", f"{{pk{k}}}"), (f"{{ta{k}+p{k+2}}}", 0)])
            else:
                clock = pwl(init[:3] + [(f"{{ta{k}}}", "{vdd}"), (f"{{tb{k}}}", f"{{pk{k}}}"),
                                        (f"{{tb{k}+1e-15+p{k}}}", f"{{pk{k}}}"), (f"{{ta{k}+p{k+2}}}", "{vdd}")])
            prefix, node = deck.add({"CLK": clock, "D": pwl([(0, old), (D_EARLY, old), (D_EARLY + FAST, new)])})
            nodes.append(node)
    for node in nodes:
        deck.body.append(f"Cq_{node('Q')} {node('Q')} 0 3.5f")
    return "\n".join(deck.body) + "\n.end\n", nodes


def pulse(width, full, vdd):
    """A CLK pulse of 50% width `width`, ramps of 0 to 100% time `full`: the time of its peak
    (or the start of its flat top), the flat top's length, the whole length and the peak's share
    of VDD. A pulse narrower than its ramps is a triangle that turns before reaching the rail."""
    if width >= full:
        return full, width - full, width + full, 1.0
    rise = (full + width) / 2
    return rise, 0.0, 2 * rise, rise / full


def trial_lines(kind, trial, vdd, test=TEST):
    """alterparam lines that place one trial. Returns the lines, the 50% time of the measured CLK
    edge of each instance and the end of the run."""
    lines = [f"alterparam cf={trial.clock_full:.6g}", f"alterparam df={trial.data_full:.6g}"]
    edge = test + trial.clock_full / 2
    if kind in ("setup", "hold"):
        lines.append(f"alterparam tc={test:.6g}")
        ends = []
        for k, separation in enumerate(trial.separations):
            middle = edge - separation if kind == "setup" else edge + separation
            lines.append(f"alterparam ta{k}={middle - trial.data_full / 2:.6g}")
            ends.append(middle + trial.data_full / 2)
        stop = max(edge, *ends) + AFTER
        return lines, (edge, edge), stop
    lengths = []
    for k, width in enumerate(trial.separations):
        peak, flat, length, share = pulse(width, trial.clock_full, vdd)
        # both pulses have their rising 50% point at edge: the high one starts it, the low one ends on it
        start = test if k == 0 else test - width
        level = share if k == 0 else 1 - share
        lines += [f"alterparam ta{k}={start:.6g}", f"alterparam tb{k}={start + peak:.6g}",
                  f"alterparam pk{k}={level * vdd:.6g}", f"alterparam p{k}={flat:.6g}",
                  f"alterparam p{k + 2}={length:.6g}"]
        lengths.append(start + length)
    stop = max(max(lengths), edge) + AFTER
    return lines, (edge, edge), stop


def rises(kind, k, captured=1):
    """Whether Q of instance k rises at its measured edge."""
    if kind == "setup":
        return k == 0
    if kind == "hold":
        return k == 1
    return captured == 1


def measure_lines(kind, nodes, edges, stop, captured=1):
    """For each instance: when Q crosses half of VDD towards its new value after TEST, Q at
    TEST (which must still be the old value) and Q at the end."""
    lines, expect = [], []
    for k, node in enumerate(nodes):
        q = node("Q")
        edge = "rise" if rises(kind, k, captured) else "fall"
        lines += [f"let tq{k} = -1", f"meas tran tq{k} when v({q})=$&half {edge}=1 td={TEST:.6g}",
                  f'echo "bitcalm tq{k} = $&tq{k}"',
                  f"meas tran qs{k} find v({q}) at={TEST:.6g}", f'echo "bitcalm qs{k} = $&qs{k}"',
                  f"meas tran qe{k} find v({q}) at={stop - 10e-12:.6g}", f'echo "bitcalm qe{k} = $&qe{k}"']
        expect += [f"tq{k}", f"qs{k}", f"qe{k}"]
    return lines, expect


class Trials:
    """Runs trials of one search kind in a session and judges each instance's capture."""

    def __init__(self, session, kind, nodes, corner, limits, captured=1):
        self.session, self.kind, self.nodes, self.captured = session, kind, nodes, captured
        self.vdd = corner.vdd
        self.limits = limits
        self.count = 0
        session.send([f"let half = {limits.output_rise / 100 * corner.vdd:g}"], [])

    def run(self, trial):
        """The delay of Q after each instance's edge (None for no crossing), and whether Q ended
        at its new rail."""
        lines, edges, stop = trial_lines(self.kind, trial, self.vdd)
        measures, expect = measure_lines(self.kind, self.nodes, edges, stop, self.captured)
        run = ["reset", f"tran 1e-12 {stop:.6g} 0 {SEARCH_STEP:.6g} uic"]
        figures = self.session.send(lines + run + measures, expect)
        self.count += 1
        found = []
        for k in range(len(self.nodes)):
            rail = self.vdd if rises(self.kind, k, self.captured) else 0.0
            old = self.vdd - rail
            if abs(figures[f"qs{k}"] - old) > LEVEL * self.vdd:
                raise SearchError(f"{self.kind} instance {k}: Q is at {figures[f'qs{k}']:.3f} V when the "
                                  f"measured edge starts, not at its old value {old:g} V")
            crossing = figures[f"tq{k}"]
            delay = crossing - edges[k] if crossing > 0 else None
            found.append((delay, abs(figures[f"qe{k}"] - rail) <= LEVEL * self.vdd))
        return found


def search_grid(kind, slews):
    """The grid points of a search kind in a snake order, so that each warm start is a
    neighbour: (CLK slew index, D slew index)."""
    if kind == "width":
        return [(i, None) for i in range(len(slews))]
    order = []
    for i in range(len(slews)):
        columns = range(len(slews)) if i % 2 == 0 else reversed(range(len(slews)))
        order += [(i, j) for j in columns]
    return order


def constraints(trials, kind, slews, limits, reference=0.0531e-9, say=None, label="", starts=None):
    """The least passing separation of each instance at each grid point, in s, by warm-started
    searches that share each trial. Each point starts from the answers of the point before it, or
    from starts[(i, j)] where starts is given. Returns {(i, j): (first, second)}."""
    low, high = RANGES[kind]
    answers = {}
    warm = [None, None]
    for i, j in search_grid(kind, slews):
        if starts is not None:
            warm = list(starts[(i, j)])
        clock_full = limits.ramp(slews[i])
        data_full = limits.ramp(slews[j] if j is not None else reference)
        base = REFERENCE_SEPARATION[kind]
        unconstrained = trials.run(Trial(clock_full, data_full, (base, base)))
        for k, (delay, ended) in enumerate(unconstrained):
            if delay is None or not ended:
                raise SearchError(f"{label}{kind} at CLK {slews[i]:g} s: instance {k} does not capture "
                                  f"with the reference separation {base:g} s")
        limit = [(1 + SLOW) * delay for delay, _ in unconstrained]
        searches = [Search(low, high, warm[k], name=f"{label}{kind} {k} at point {i},{j}") for k in range(2)]
        while not all(search.done for search in searches):
            values = tuple(search.answer if search.done else search.next() for search in searches)
            found = trials.run(Trial(clock_full, data_full, values))
            for k, search in enumerate(searches):
                if not search.done:
                    delay, ended = found[k]
                    search.record(values[k], delay is not None and delay <= limit[k] and ended)
        answers[(i, j)] = tuple(search.answer for search in searches)
        warm = list(answers[(i, j)])
        if say:
            say(f"{kind} {i},{j}: {answers[(i, j)][0] * 1e12:.0f} / {answers[(i, j)][1] * 1e12:.0f} ps")
    return answers


def widest(ones, zeros, name="width"):
    """The least high and low pulse at one point: the larger of the answers (high, low) of the
    searches that capture 1 and 0."""
    for answers in (ones, zeros):
        if (not isinstance(answers, (list, tuple)) or len(answers) != 2
                or not all(isinstance(answer, (int, float)) and math.isfinite(answer) for answer in answers)):
            raise SearchError(f"{name}: {answers!r} is not a high and a low pulse width")
    return {"high": max(ones[0], zeros[0]), "low": max(ones[1], zeros[1])}


class Flop:
    """A rising-edge flop of library.toml as the characteriser sees it."""

    def __init__(self, entry):
        self.name = entry["name"]
        self.inputs = list(entry["inputs"])
        self.outputs = list(entry["outputs"])
        self.nearest = entry["nearest"]
        self.sites = entry["sites"]
        sequential = entry.get("sequential", {})
        if (self.inputs != ["CLK", "D"] or self.outputs != ["Q"]
                or sequential != {"clocked_on": "CLK", "next_state": "D"}):
            raise SearchError(f"{self.name}: only a flop with inputs CLK and D, output Q and "
                              "next_state D on CLK is characterised")

    def ports(self):
        return self.inputs + ["VGND", "VNB", "VPB", "VPWR"] + self.outputs


def reduce(cell, corner, loads, results):
    """The Liberty tables of one flop from its groups' figures, in ns, pF, pJ and nW."""
    vdd = corner.vdd
    slews = list(grid.SLEWS)
    reference = grid.nearest(slews, grid.REFERENCE[0])
    rows = range(len(slews))
    clock = results["clock"]

    def table(name, scale, offset=None):
        return [[clock[f"{name}_{i}_{j}"] * scale - (offset(loads[j]) if offset else 0)
                 for j in range(len(loads))] for i in rows]

    timing = {"cell_rise": table("cell_rise", NANO), "rise_transition": table("rise_transition", NANO),
              "cell_fall": table("cell_fall", NANO), "fall_transition": table("fall_transition", NANO)}
    power = {"rise": table("rise_energy", PICO, lambda load: load * vdd * vdd),
             "fall": table("fall_energy", PICO)}

    def pin_power(name, pin, when):
        figures = results[name]
        return {"pin": pin, "when": when,
                "rise": [figures[f"rise_energy_{i}_0"] * PICO for i in rows],
                "fall": [figures[f"fall_energy_{i}_0"] * PICO for i in rows]}

    def charge(names):
        rise = max(results[name][f"pin_rise_charge_{reference}_0"] for name in names) / vdd * PICO
        fall = max(-results[name][f"pin_fall_charge_{reference}_0"] for name in names) / vdd * PICO
        return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}

    leakage = []
    for clk in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                figures = results[f"leak_{clk}{d}{q}"]
                if abs(figures["q"] - q * vdd) > LEVEL * vdd:
                    raise SearchError(f"{cell.name}: the leakage run of CLK={clk} D={d} Q={q} ends with "
                                      f"Q at {figures['q']:.3f} V")
                leakage.append({"when": logic.when({"CLK": clk, "D": d, "Q": q}),
                                "value": figures["leakage"] * NANO})
    constraint = {}
    for kind in ("setup", "hold"):
        found = results[kind]
        constraint[kind] = {name: [[found[f"{i}_{j}"][k] * NANO for j in range(3)] for i in range(3)]
                            for k, name in enumerate(("rise", "fall"))}
        constraint[kind]["trials"] = found["trials"]
    ones, zeros = results["width_1"], results["width_0"]
    widths = [widest(ones.get(f"{i}_None"), zeros.get(f"{i}_None"), f"{cell.name} width at point {i}")
              for i in range(3)]
    constraint["width"] = {name: [width[name] * NANO for width in widths] for name in ("high", "low")}
    constraint["width"]["captures"] = {f"{name}_{value}": [found[f"{i}_None"][k] * NANO for i in range(3)]
                                       for value, found in ((1, ones), (0, zeros))
                                       for k, name in enumerate(("high", "low"))}
    constraint["width"]["trials"] = ones["trials"] + zeros["trials"]
    return {"cell": cell.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
            "sequential": True, "slews": slews, "loads": loads,
            "constraint_slews": list(grid.CONSTRAINT_SLEWS),
            "capacitance": {"CLK": charge(["clk_q0", "clk_q1"]), "D": charge(["d_clk0", "d_clk1"])},
            "clock_to_q": timing, "power": power,
            "pin_power": [pin_power("clk_q1", "CLK", "D&Q"), pin_power("clk_q0", "CLK", "!D&!Q"),
                          pin_power("d_clk0", "D", "!CLK"), pin_power("d_clk1", "D", "CLK")],
            "leakage": leakage, "constraints": constraint}

