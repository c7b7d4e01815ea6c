"""False and missing edges of bcr_dffcg_1 when D moves near or between the clock edges.

    python -m bitcalm.studies.hazard [--corner NAME]... [-j N]

Each corner runs one ngspice deck for each pair of CLK and D slews (0.01 and 1.5 ns, the least
and greatest of the Liberty grid), in build/studies/hazard/CORNER/CLK_D, and prints the figures
as `name = value`. Under `signoff run` (SIGNOFF_CORNER set) the study runs that corner alone in
$SIGNOFF_DIR, on the models of $SIGNOFF_HEADER and the bcr_dffcg_1 of $SIGNOFF_NETLIST.

A deck drives one instance of the extracted cell through a sequence of cases, each in its own
clock cycles, from an operating point with CLK low. The classifier compares Q with an ideal
rising-edge flop that samples D at each CLK 50% crossing. The window of that corner's Liberty
setup and hold around each rising edge, and the Liberty minimum low pulse width, come from
build/lib.
"""

import argparse
import csv
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bitcalm import ROOT, corners, spice
from bitcalm.char import grid, kit
from bitcalm.studies import runs, waves
from bitcalm.studies.runs import StudyError

OUT = ROOT / "build" / "studies" / "hazard"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "build" / "lib" / "bitcalm_{corner}.lib"
CELL = "bcr_dffcg_1"

NANO = 1e-9
PICO = 1e-12
SLEWS = (0.01, 1.5)            # ns, as the Liberty indexes them
PERIOD = 10 * NANO
HALF = PERIOD / 2
LOAD = 5e-15                 # on Q
# At the default tolerances a D edge 20 ps ahead of the setup limit missed its capture where a
# run limited to 20 ps steps took it, and the highest ckg of a gated low phase at tt came out 15%
# below that of a hand-built deck at 10 ps steps; these tolerances bring both within 3%.
MAX_STEP = 2 * NANO
OPTIONS = ".option klu reltol=1e-4 trtol=1"
LEVEL = 0.1                  # a runt is an excursion of Q past this share of VDD that returns
RESOLUTION = 1 * PICO        # of a crossing time between two points of the waveform

# D edge offsets of the fine sweep: 5 ps within 50 ps of the rising edge and of the window
# limits, 20 ps within 300 ps of each CLK edge
FINE = 5 * PICO
FINE_SPAN = 50 * PICO
WIDE = 20 * PICO
WIDE_SPAN = 300 * PICO
COARSE_STEPS = 64
HIGH_PULSES = [(0.2, 0.7), (0.5, 2.0), (1.0, 4.0), (2.5, 2.8), (0.3, 4.7), (4.0, 4.8)]
LOW_PULSES = ([(-1.0, 0.5), (-0.5, 1.0), (-2.0, 2.5)]
              + [(0.5, 0.5 + width) for width in (0.2, 0.4, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 1.0, 1.5, 2.5)])
LOW_WIDTHS = [round(0.2 + 0.1 * k, 1) for k in range(29)]      # 0.2 to 3.0 ns
STOPPED = 1000 * NANO


# stimulus

def pwl_points(crossings, start, full):
    """(time, share of VDD) corners of a signal that starts at level start (0 or 1) and crosses
    50% at each of crossings in turn, on ramps of 0 to 100% time full. Two crossings closer than
    full make a triangle that turns back at the same slope before the rail, as a slew-limited
    driver does."""
    points = [(0.0, float(start))]
    level = start
    for k, t in enumerate(crossings):
        before = t - crossings[k - 1] if k else float("inf")
        after = crossings[k + 1] - t if k + 1 < len(crossings) else float("inf")
        if min(before, after) <= 0:
            raise StudyError(f"crossings not rising at {t:.4g} s")
        if before >= full:
            points.append((t - full / 2, float(level)))
        level ^= 1
        if after >= full:
            points.append((t + full / 2, float(level)))
        else:
            sense = 1 if level else -1
            points.append((t + after / 2, 0.5 + sense * after / (2 * full)))
    if points[1:] and points[1][0] <= 0:
        raise StudyError("the first ramp starts before time 0")
    return points


@dataclass
class Case:
    group: str
    label: str
    start: float
    stop: float


@dataclass(frozen=True)
class Window:
    """Liberty limits at one pair of slews: setup and hold of a D rise and fall (s) and the
    least CLK low pulse (s)."""
    setup_rise: float
    setup_fall: float
    hold_rise: float
    hold_fall: float
    low: float

    def holds(self, offset, rising):
        """Whether a D edge `offset` after a rising CLK edge lies inside the window. The window
        always holds the edge itself and RESOLUTION either side of it, where the ideal flop
        samples D: with a negative hold the cell keeps the old value for a D edge just before the
        clock, which the ideal flop would take, so the window reaches on past the edge."""
        setup, hold = (self.setup_rise, self.hold_rise) if rising else (self.setup_fall, self.hold_fall)
        return min(-setup, -RESOLUTION) < offset < max(hold, RESOLUTION)


class Sequence:
    """The CLK and D crossings and the cases of one deck. Every case starts and ends with CLK
    low just after a falling edge."""

    def __init__(self):
        self.clock = []
        self.data = []
        self.level = 0
        self.now = 0.0
        self.cases = []

    def d(self, t):
        self.data.append(t)
        self.level ^= 1

    def cycle(self, low=HALF):
        """A rising edge `low` after now and a falling edge a half period later; returns the
        rising edge."""
        rise = self.now + low
        self.clock += [rise, rise + HALF]
        self.now = rise + HALF
        return rise

    def case(self, group, label, start):
        self.cases.append(Case(group, label, start, self.now))

    def settle(self, level):
        """A plain cycle in which D takes level 3 ns before the edge, where the case needs it."""
        if self.level != level:
            self.d(self.now + 2 * NANO)
            self.cycle()

    # groups

    def power_up(self):
        for t in (5, 15, 25):
            self.d(t * NANO)
        self.now = 40 * NANO
        self.cycle()
        self.cycle()
        self.case("power-up", "D rises, falls and rises with CLK low from the operating point", 0.0)

    def edge_offset(self, group, offset, rising, falling_edge=False):
        start = self.now
        self.settle(0 if rising else 1)
        edge = self.now + HALF
        anchor = edge + HALF if falling_edge else edge
        self.d(anchor + offset)
        self.cycle()
        self.cycle()
        where = "falling" if falling_edge else "rising"
        self.case(group, f"D {'rises' if rising else 'falls'} {offset / PICO:+.0f} ps from the {where} edge",
                  start)

    def pulse(self, group, first, second, at_fall, level):
        """A D pulse between offsets first and second (ns) from the first rising edge, or from
        the falling edge after it, with Q at level."""
        start = self.now
        self.settle(level)
        edge = self.now + HALF
        anchor = edge + HALF if at_fall else edge
        self.d(anchor + first * NANO)
        self.d(anchor + second * NANO)
        self.cycle()
        self.cycle()
        where = "falling" if at_fall else "rising"
        self.case(group, f"D pulse {first:+g} to {second:+g} ns from the {where} edge, Q = {level}", start)

    def low_width(self, width):
        start = self.now
        rising = self.level == 0
        edge = self.cycle()
        self.d(edge + 2 * NANO)
        self.cycle(width)
        self.cycle()
        self.case("low-phase width", f"D {'rises' if rising else 'falls'} in the high phase, then a "
                  f"{width / NANO:g} ns low phase", start)

    def stopped_low(self):
        start = self.now
        rising = self.level == 0
        self.d(self.now + STOPPED)
        self.cycle(STOPPED + HALF)
        self.cycle()
        self.case("stopped clock", f"CLK low for 1 us with D = Q, then D {'rises' if rising else 'falls'}", start)

    def stopped_high(self):
        start = self.now
        rising = self.level == 0
        rise = self.now + HALF
        self.clock += [rise, rise + STOPPED]
        self.d(rise + STOPPED - 10 * NANO)
        self.now = rise + STOPPED
        self.cycle()
        self.case("stopped clock", f"CLK high for 1 us with D = Q, then D {'rises' if rising else 'falls'} "
                  "10 ns before it falls", start)


def offsets(window, rising):
    """The fine sweep's D edge offsets from the rising CLK edge, in s."""
    setup, hold = (window.setup_rise, window.hold_rise) if rising else (window.setup_fall, window.hold_fall)
    found = set()
    fine = round(FINE_SPAN / FINE)
    for centre in (0.0, -setup, hold):
        found |= {round((centre + k * FINE) / PICO) for k in range(-fine, fine + 1)}
    wide = round(WIDE_SPAN / WIDE)
    found |= {round(k * WIDE / PICO) for k in range(-wide, wide + 1)}
    return [value * PICO for value in sorted(found)]


def sequence(window):
    """The crossings and cases of one slew pair."""
    seq = Sequence()
    seq.power_up()
    # rising and falling D edges in turn, so that few cases need a cycle to set Q first
    tasks = [(offset, True) for offset in offsets(window, True)]
    tasks += [(offset, False) for offset in offsets(window, False)]
    while tasks:
        pick = next((task for task in tasks if task[1] == (seq.level == 0)), tasks[0])
        tasks.remove(pick)
        seq.edge_offset("fine sweep", *pick)
    wide = round(WIDE_SPAN / WIDE)
    for k in range(-wide, wide + 1):
        for rising in (seq.level == 0, seq.level != 0):
            seq.edge_offset("fine sweep", k * WIDE, rising, falling_edge=True)
    for k in range(COARSE_STEPS):
        offset = -HALF + k * PERIOD / COARSE_STEPS
        for rising in (seq.level == 0, seq.level != 0):
            seq.edge_offset("coarse sweep", offset, rising)
    for first, second in HIGH_PULSES:
        for level in (0, 1):
            seq.pulse("high-phase pulse", first, second, False, level)
    for first, second in LOW_PULSES:
        for level in (0, 1):
            seq.pulse("low-phase pulse", first, second, True, level)
    for width in LOW_WIDTHS:
        for _ in range(2):
            seq.low_width(width * NANO)
    for _ in range(2):
        seq.stopped_low()
    for _ in range(2):
        seq.stopped_high()
    return seq


# Liberty limits

def limits(path, clock_slew, data_slew):
    """The window and least low pulse of bcr_dffcg_1 at one pair of slews (ns), from our
    Liberty."""
    try:
        library = kit.read(path, [CELL])
    except kit.KitError as error:
        raise StudyError(str(error)) from None
    cell = library.get_group("cell", CELL)

    def table(pin, kind, edge):
        groups = [timing for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == pin
                  for timing in group.get_groups("timing") if str(timing["timing_type"]) == kind]
        if len(groups) != 1:
            raise StudyError(f"{path}: {len(groups)} {kind} groups on {pin} of {CELL}")
        tables = groups[0].get_groups(edge)
        if len(tables) != 1:
            raise StudyError(f"{path}: no {edge} in the {kind} group of {CELL}")
        return tables[0]

    def at(pin, kind, edge):
        found = table(pin, kind, edge)
        values = found.get_array("values")
        index_1 = kit.index(found, "index_1")
        try:
            if values.shape[0] == 1 and len(index_1) > 1 and values.size == len(index_1):
                return grid.linear(index_1, [float(v) for v in values.flatten()], clock_slew) * NANO
            rows = [[float(v) for v in row] for row in values]
            return grid.interpolate(index_1, kit.index(found, "index_2"), rows,
                                    clock_slew, data_slew) * NANO
        except grid.GridError as error:
            raise StudyError(f"{path}: {kind} {edge} of {CELL}: {error}") from None

    return Window(setup_rise=at("D", "setup_rising", "rise_constraint"),
                  setup_fall=at("D", "setup_rising", "fall_constraint"),
                  hold_rise=at("D", "hold_rising", "rise_constraint"),
                  hold_fall=at("D", "hold_rising", "fall_constraint"),
                  low=at("CLK", "min_pulse_width", "fall_constraint"))


def thresholds(path):
    """The slew thresholds and derate of our Liberty, which turn a slew into a ramp."""
    try:
        return kit.thresholds(kit.read(path, [CELL]))
    except kit.KitError as error:
        raise StudyError(f"{path}: {error}") from None


# classifier

@dataclass
class Verdict:
    """What one case did."""
    window: list = field(default_factory=list)       # D edges inside the window
    false: list = field(default_factory=list)        # false Q edges and runts
    missing: list = field(default_factory=list)      # missed captures
    excused: list = field(default_factory=list)      # missed captures after a short low phase
    ckg_peak: float = None                           # highest ckg in a gated low phase (V)
    gated: int = 0
    q_edges: int = 0


def classify(columns, case, window, vdd, first_edge):
    """Compares Q in one case with an ideal rising-edge flop. columns holds time, clk, d, q and
    ckg; first_edge is the deck's first rising CLK edge, before which no low phase is gated."""
    times = columns["time"]
    clk, data, q, ckg = columns["clk"], columns["d"], columns["q"], columns["ckg"]
    start, stop = case.start, case.stop
    if start < times[0] or stop > times[-1]:
        raise StudyError(f"case at {start:.4g} s: the waveform covers {times[0]:.4g} to {times[-1]:.4g} s")
    half = vdd / 2
    clock_edges = waves.crossings(times, clk, half, start, stop)
    rises = [t for t, rising in clock_edges if rising]
    falls = [t for t, rising in clock_edges if not rising]
    d_edges = waves.crossings(times, data, half, start, stop)
    q_edges = waves.crossings(times, q, half, start, stop)
    verdict = Verdict(q_edges=len(q_edges))

    for t, rising in d_edges:
        for edge in rises:
            if window.holds(t - edge, rising):
                verdict.window.append(f"D {'rises' if rising else 'falls'} {(t - edge) / PICO:+.0f} ps "
                                      f"from the edge at {edge / NANO:.3f} ns")

    # captures: each rising edge compares D with Q as it stands there, and owns Q's crossings up
    # to the next falling edge
    def level_at(values, t):
        return waves.value_at(times, values, t) > half

    owned = set()
    for k, edge in enumerate(rises):
        held = level_at(q, edge)
        later = [t for t in falls if t > edge] + ([rises[k + 1]] if k + 1 < len(rises) else []) + [stop]
        deadline = min(later)
        mine = [(t, r) for t, r in q_edges if edge <= t <= deadline]
        owned |= {t for t, _ in mine}
        sampled = level_at(data, edge)
        final = level_at(q, deadline)
        if sampled != held:
            if final == sampled:
                extra = len(mine) - 1
            else:
                extra = len(mine)
                low = edge - max([t for t in falls if t < edge], default=start)
                text = (f"Q did not take D = {int(sampled)} at the edge at {edge / NANO:.3f} ns "
                        f"after a {low / NANO:.3f} ns low phase")
                if any(t < edge for t in falls) and low < window.low:
                    verdict.excused.append(text)
                else:
                    verdict.missing.append(text)
        else:
            extra = len(mine)
        for t, r in mine[len(mine) - extra:]:
            verdict.false.append(f"Q {'rises' if r else 'falls'} at {t / NANO:.3f} ns after the edge at "
                                 f"{edge / NANO:.3f} ns, with D = {int(sampled)}")
    for t, r in q_edges:
        if t not in owned:
            verdict.false.append(f"Q {'rises' if r else 'falls'} at {t / NANO:.3f} ns away from a rising edge")

    # runts: excursions past LEVEL of VDD from Q's rail that return without crossing VDD/2
    first = index_at(times, start)
    last = waves.index_after(times, stop)
    level = q[first] > half
    away = abs(q[first] - level * vdd) > LEVEL * vdd
    crossed = False
    since = times[first]
    for k in range(first + 1, last):
        flipped = (q[k] > half) != level
        far = abs(q[k] - (not level if flipped else level) * vdd) > LEVEL * vdd
        if flipped:
            # a crossing between two points leaves the old rail on the way
            level = not level
            if not away:
                away, since = True, times[k]
            crossed = True
        elif far and not away:
            away, crossed, since = True, False, times[k]
        if away and not far:
            if not crossed:
                verdict.false.append(f"Q moves past {LEVEL:.0%} of VDD at {since / NANO:.3f} ns and returns")
            away = False

    # gated low phases: after the deck's first rising edge, with D equal to Q throughout; an
    # edge of D or Q on the phase's own boundary, even one of the case before, ends the gating
    moves = [t for t, _ in waves.crossings(times, data, half, max(start - HALF, times[0]), stop)]
    moves += [t for t, _ in waves.crossings(times, q, half, max(start - HALF, times[0]), stop)]
    lows = []
    first_clock = clock_edges[0][0] if clock_edges else stop
    if waves.value_at(times, clk, (start + first_clock) / 2) < half:
        lows.append((start, first_clock))
    for fall in falls:
        lows.append((fall, min([t for t in rises if t > fall], default=stop)))
    for low_start, low_stop in lows:
        if low_start < first_edge:
            continue
        if any(low_start - RESOLUTION <= t <= low_stop for t in moves):
            continue
        if level_at(data, low_start) != level_at(q, low_start):
            continue
        verdict.gated += 1
        i, j = index_at(times, low_start), waves.index_after(times, low_stop)
        if j > i:
            peak = max(ckg[i:j])
            verdict.ckg_peak = peak if verdict.ckg_peak is None else max(verdict.ckg_peak, peak)
    return verdict


def index_at(times, t):
    """The index of the last point at or before t."""
    return max(waves.index_after(times, t) - 1, 0)


# decks and runs

def pwl_source(name, node, points, vdd):
    pairs = [f"{t:.12g} {share * vdd:.6g}" for t, share in points]
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[k:k + 6]))
    lines.append("+ )")
    return lines


def deck(header, netlist, seq, clock_full, data_full, vdd):
    stop = seq.now + 1 * NANO
    lines = ["* hazard cases of bcr_dffcg_1", header.rstrip("\n"), OPTIONS,
             f".include {netlist}", "",
             "vgnd vgnd 0 0",
             "vpwr vpwr 0 {vdd}"]
    lines += pwl_source("vclk", "clk", pwl_points(seq.clock, 0, clock_full), vdd)
    lines += pwl_source("vd", "d", pwl_points(seq.data, 0, data_full), vdd)
    lines += [f"xdut clk d vgnd vgnd vpwr vpwr q {CELL}",
              f"cq q 0 {LOAD:g}",
              "", ".control",
              "save v(clk) v(d) v(q) v(xdut.ckg)",
              f"tran 10p {stop:.9g} 0 {MAX_STEP:.9g}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt v(clk) v(d) v(q) v(xdut.ckg)",
              'echo "bitcalm done = 1"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slews_name(clock_slew, data_slew):
    return f"clk{clock_slew:g}_d{data_slew:g}"


def run_pair(setup, clock_slew, data_slew):
    """The cases of one pair of slews: (case, verdict) pairs and the run's seconds."""
    window = limits(liberty(setup.corner), clock_slew, data_slew)
    ramp = thresholds(liberty(setup.corner)).ramp
    seq = sequence(window)
    folder = setup.folder / slews_name(clock_slew, data_slew)
    text = deck(setup.header, setup.netlist, seq, ramp(clock_slew * NANO), ramp(data_slew * NANO), setup.vdd)
    begun = time.monotonic()
    spice.run(text, folder, ["done"])
    simulated = time.monotonic() - begun
    found = waves.read(folder / "waves.txt")
    columns = {"time": found["time"]}
    for name, vector in (("clk", "v(clk)"), ("d", "v(d)"), ("q", "v(q)"), ("ckg", "v(xdut.ckg)")):
        if vector not in found:
            raise StudyError(f"{folder / 'waves.txt'}: no column {vector}")
        columns[name] = found[vector]
    first_edge = seq.clock[0]
    verdicts = [(case, classify(columns, case, window, setup.vdd, first_edge)) for case in seq.cases]
    return verdicts, {"ngspice": round(simulated, 1), "total": round(time.monotonic() - begun, 1)}, window


def figures(results, vdd):
    """The study's figures from (slews, case, verdict) triples."""
    counted = [(slews, case, verdict) for slews, case, verdict in results if not verdict.window]
    peaks = [verdict.ckg_peak for _, _, verdict in results if verdict.ckg_peak is not None]
    found = {"false_edges": sum(len(verdict.false) for _, _, verdict in counted),
             "missing_edges": sum(len(verdict.missing) for _, _, verdict in counted),
             "cases": len(results),
             "window_cases": len(results) - len(counted),
             "low_width_excused": sum(len(verdict.excused) for _, _, verdict in counted)}
    # with no gated low phase the glitch figure is left out, so that its row cannot pass
    if peaks:
        found["ckg_glitch_pct"] = 100 * max(peaks) / vdd
    return found


def write_cases(path, results, vdd):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["clk_slew_ns", "d_slew_ns", "group", "case", "start_ns", "stop_ns", "window",
                         "false_edges", "missing_edges", "excused_missing", "q_edges", "gated_low_phases",
                         "ckg_peak_pct", "notes"])
        for (clock_slew, data_slew), case, verdict in results:
            peak = "" if verdict.ckg_peak is None else f"{100 * verdict.ckg_peak / vdd:.2f}"
            notes = "; ".join(verdict.window + verdict.false + verdict.missing + verdict.excused)
            writer.writerow([f"{clock_slew:g}", f"{data_slew:g}", case.group, case.label,
                             f"{case.start / NANO:.3f}", f"{case.stop / NANO:.3f}", int(bool(verdict.window)),
                             len(verdict.false), len(verdict.missing), len(verdict.excused), verdict.q_edges,
                             verdict.gated, peak, notes])


def table(found, results, corner, windows, vdd):
    rows = [f"# Hazard cases of bcr_dffcg_1 at {corner}", "",
            "From `python -m bitcalm.studies.hazard`. Every case is in `cases.csv`; this page lists "
            "those that counted a false or missing edge, were excused from the missing count, or "
            "carried the highest `ckg` peak.", "",
            "| Figure | Value |", "|---|---|"]
    rows += [f"| `{key}` | {value:.4g} |" if isinstance(value, float) else f"| `{key}` | {value} |"
             for key, value in found.items()]
    rows += ["", "| CLK slew (ns) | D slew (ns) | setup rise / fall (ps) | hold rise / fall (ps) | least low pulse (ps) |",
             "|---|---|---|---|---|"]
    for (clock_slew, data_slew), window in windows.items():
        rows.append(f"| {clock_slew:g} | {data_slew:g} | {window.setup_rise / PICO:.0f} / "
                    f"{window.setup_fall / PICO:.0f} | {window.hold_rise / PICO:.0f} / {window.hold_fall / PICO:.0f} "
                    f"| {window.low / PICO:.0f} |")
    rows += ["", "| CLK / D slew (ns) | Group | Case | Start (ns) | What happened |", "|---|---|---|---|---|"]
    top = max((verdict.ckg_peak for _, _, verdict in results if verdict.ckg_peak is not None), default=None)
    for (clock_slew, data_slew), case, verdict in results:
        notes = []
        if not verdict.window:
            notes += verdict.false + verdict.missing + verdict.excused
        if verdict.ckg_peak is not None and verdict.ckg_peak == top:
            notes.append(f"highest ckg peak in a gated low phase, {100 * top / vdd:.2f}% of VDD")
        if notes:
            rows.append(f"| {clock_slew:g} / {data_slew:g} | {case.group} | {case.label} | "
                        f"{case.start / NANO:.3f} | {'; '.join(notes)} |")
    return "\n".join(rows) + "\n"


def run(setup, pairs):
    """All pairs of slews at one corner, one after another."""
    results, seconds, windows = [], {}, {}
    for clock_slew, data_slew in pairs:
        verdicts, spent, window = run_pair(setup, clock_slew, data_slew)
        results += [((clock_slew, data_slew), case, verdict) for case, verdict in verdicts]
        seconds[slews_name(clock_slew, data_slew)] = spent
        windows[(clock_slew, data_slew)] = window
    return results, seconds, windows


def finish(setup, results, seconds, windows):
    found = figures(results, setup.vdd)
    write_cases(setup.folder / "cases.csv", results, setup.vdd)
    (setup.folder / "table.md").write_text(table(found, results, setup.corner, windows, setup.vdd))
    (setup.folder / "figures.json").write_text(json.dumps({"corner": setup.corner, "vdd": setup.vdd,
                                                          "seconds": seconds, "figures": found}, indent=1) + "\n")
    return found


PAIRS = [(clock_slew, data_slew) for clock_slew in SLEWS for data_slew in SLEWS]


def liberty(corner):
    return Path(str(LIBERTY).format(corner=corner))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitcalm.studies.hazard",
                                     description="False and missing edges of bcr_dffcg_1.")
    parser.add_argument("--corner", action="append", help="a corner by name (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    try:
        setups = runs.places(os.environ, args.corner, EXTRACTED / f"{CELL}.spice", args.out)
        for setup in setups:
            for path in (setup.netlist, liberty(setup.corner)):
                if not path.is_file():
                    raise StudyError(f"no {path} (make writes it)")
    except (StudyError, corners.CornerError) as error:
        print(f"bitcalm.studies.hazard: {error}", file=sys.stderr)
        return 1

    # one job a pair of slews; under the sign-off they run one after another
    jobs = [(setup, pair) for setup in setups for pair in PAIRS]
    workers = 1 if "SIGNOFF_CORNER" in os.environ else max(1, min(args.jobs, len(jobs)))

    def one(job):
        setup, pair = job
        try:
            return run(setup, [pair]), None
        except (StudyError, waves.WaveError, spice.SpiceError, corners.CornerError) as error:
            return None, error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, jobs))
    failed = 0
    for setup in setups:
        mine = [outcome for (each, _), outcome in zip(jobs, done) if each is setup]
        errors = [error for _, error in mine if error]
        if len(setups) > 1:
            print(f"== {setup.corner}")
        if errors:
            failed += 1
            for error in errors:
                print(f"bitcalm.studies.hazard: {setup.corner}: {error}", file=sys.stderr)
            continue
        results, seconds, windows = [], {}, {}
        for (found, spent, window), _ in mine:
            results += found
            seconds.update(spent)
            windows.update(window)
        found = finish(setup, results, seconds, windows)
        if "ckg_glitch_pct" not in found:
            print(f"bitcalm.studies.hazard: {setup.corner}: no gated low phase in any case, so "
                  "ckg_glitch_pct is not printed", file=sys.stderr)
        print(runs.report(found), end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
