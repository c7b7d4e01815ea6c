"""Clock energy of bcr_dffcg_1 beside bcr_dfftg_1 and sky130_fd_sc_hd__dfxtp_1.

    python -m bitcalm.studies.clock_energy [--corner NAME]... [--cycles N] [-j N]

Each corner is one ngspice run of the extracted cells in build/extracted, in
build/studies/clock_energy/CORNER, which prints the figures as `name = value` and leaves
figures.json, table.md and energy.png beside the deck. Under `signoff run` (SIGNOFF_CORNER set)
the study runs that corner alone in $SIGNOFF_DIR, on the models of $SIGNOFF_HEADER and the
bcr_dffcg_1 of $SIGNOFF_NETLIST, so that a planted fault in that cell reaches the figures.

Every flop runs at each data activity as an instance of its own, with its own VPWR source, its
own CLK driver (a kit clkbuf_1 on a supply of its own) and its own D driver (a kit buf_1 on a
third supply), and its Q drives a kit inv_1. An unloaded clkbuf_1, and an unloaded buf_1 for each
activity's D pattern, give the drivers' own energy, which is taken off.
"""

import argparse
import json
import os
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bitcalm import ROOT, corners, spice
from bitcalm.char import flops
from bitcalm.studies import runs, waves
from bitcalm.studies.runs import StudyError

OUT = ROOT / "build" / "studies" / "clock_energy"
EXTRACTED = ROOT / "build" / "extracted"
KIT = "sky130_fd_sc_hd__"
FLOPS = {"gated": "bcr_dffcg_1", "tg": "bcr_dfftg_1", "kit": KIT + "dfxtp_1"}
DRIVERS = [KIT + "clkbuf_1", KIT + "buf_1", KIT + "inv_1"]
ACTIVITIES = {"a0": 0.0, "a0p1": 0.1, "a0p5": 0.5}
CYCLES = 200
SEED = 1

NANO = 1e-9
FEMTO = 1e-15
PERIOD = 10 * NANO
EDGE = 100e-12               # ramp of the ideal sources that feed the drivers
WARMUP = 2                   # cycles before the window, in which every flop takes D = 0
OFFSET = 1 * NANO            # a window cycle starts this long after the clock source falls
CHANGE = 1 * NANO            # and D changes this long after the cycle starts
RISE = 4 * NANO              # the clock source rises this long after the cycle starts
STROBE = 8.5 * NANO          # Q is read this long after the cycle starts
LEVEL = 0.1                  # and must then be within this share of VDD of its rail
PIN_WINDOW = (-0.5 * NANO, 2.5 * NANO)   # around the rising clock source edge

# Each supply's charge is read from a capacitor that integrates its current. A meas integral of
# the current over the few points that ngspice takes in an edge was up to 20% off with a 1 ns
# step limit, while the meters kept every charge within 2.1% of a run limited to 20 ps (20
# cycles at tt). KLU gave the same figures about 10% faster.
METER = 1e-12
METER_LEAK = 1e10
MAX_STEP = 1 * NANO
OPTIONS = ".option klu"


@dataclass(frozen=True)
class Window:
    cycles: int

    @property
    def start(self):
        return WARMUP * PERIOD + OFFSET

    @property
    def stop(self):
        return self.start + self.cycles * PERIOD

    def cycle(self, k):
        return self.start + k * PERIOD

    def edge(self, k):
        """The rising edge of the clock source in cycle k."""
        return self.cycle(k) + RISE


def changes(activity, cycles, seed=SEED):
    """The window cycles in which D changes: round(activity * cycles) of them, drawn with a
    fixed seed, so that the count is exact and every flop sees the same pattern."""
    count = round(activity * cycles)
    return sorted(random.Random(f"{seed}:{activity}").sample(range(cycles), count))


def expected(flagged, cycles):
    """Q after the rising edge of each window cycle, from Q = 0 before the window."""
    flagged = set(flagged)
    level = 0
    values = []
    for k in range(cycles):
        if k in flagged:
            level ^= 1
        values.append(level)
    return values


def d_source(flagged, window):
    points = [(0, 0)]
    level = 0
    for k in flagged:
        t = window.cycle(k) + CHANGE
        points.append((t, f"{{{level}*vdd}}"))
        level ^= 1
        points.append((t + EDGE, f"{{{level}*vdd}}"))
    return flops.pwl(points)


def name(flop, act):
    return f"{flop}_{act}"


def instances():
    return [name(flop, act) for flop in FLOPS for act in ACTIVITIES]


def supplies():
    """The measured supplies: the unloaded drivers', then three for each instance."""
    found = ["cu"] + [f"du_{act}" for act in ACTIVITIES]
    for each in instances():
        found += [f"p_{each}", f"c_{each}", f"d_{each}"]
    return found


def meters():
    """Each supply's charge meter, and one on the CLK pin of each flop at activity 0."""
    return supplies() + [f"i_{name(flop, 'a0')}" for flop in FLOPS]


def raw_names():
    names = [f"q_{supply}" for supply in supplies()]
    for flop in FLOPS:
        names += [f"qpin_{flop}", f"slew_rise_{flop}", f"slew_fall_{flop}"]
    return names


def deck(header, netlists, patterns, window, vdd):
    """The deck's text. header holds the corner's model lines, netlists the include paths of
    the flops and drivers, and patterns the cycles in which D changes at each activity."""
    lines = ["* clock energy of bcr_dffcg_1, bcr_dfftg_1 and dfxtp_1 against data activity",
             header.rstrip("\n"), OPTIONS]
    lines += [f".include {path}" for path in netlists]
    lines += ["",
              "vgnd vgnd 0 0",
              "vload load 0 {vdd}",
              f"vclock clock 0 pulse(0 {{vdd}} {OFFSET + RISE:.9g} {EDGE:.9g} {EDGE:.9g} "
              f"{PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})",
              "",
              "* the drivers' own energy",
              "vcu cu 0 {vdd}",
              f"xcu clock vgnd vgnd cu cu cku {KIT}clkbuf_1"]
    for act in ACTIVITIES:
        lines += [f"vpat_{act} pat_{act} 0 {d_source(patterns[act], window)}",
                  f"vdu_{act} du_{act} 0 {{vdd}}",
                  f"xdu_{act} pat_{act} vgnd vgnd du_{act} du_{act} ddu_{act} {KIT}buf_1"]

    for flop, cell in FLOPS.items():
        for act in ACTIVITIES:
            each = name(flop, act)
            lines += ["",
                      f"* {cell} at activity {ACTIVITIES[act]:g}",
                      f"vp_{each} p_{each} 0 {{vdd}}",
                      f"vc_{each} c_{each} 0 {{vdd}}",
                      f"vd_{each} d_{each} 0 {{vdd}}",
                      f"xc_{each} clock vgnd vgnd c_{each} c_{each} cb_{each} {KIT}clkbuf_1",
                      f"vi_{each} cb_{each} ck_{each} 0",
                      f"xd_{each} pat_{act} vgnd vgnd d_{each} d_{each} dd_{each} {KIT}buf_1",
                      f"x_{each} ck_{each} dd_{each} vgnd vgnd p_{each} p_{each} q_{each} {cell}",
                      f"xq_{each} q_{each} vgnd vgnd load load qb_{each} {KIT}inv_1"]

    lines += ["", "* charge meters"]
    for meter in meters():
        lines += [f"fq_{meter} 0 qq_{meter} v{meter} 1",
                  f"cq_{meter} qq_{meter} 0 {METER:g}",
                  f"rq_{meter} qq_{meter} 0 {METER_LEAK:g}"]
    lines += ["", ".nodeset " + " ".join(f"v(q_{each})=0" for each in instances())]

    # pin charge and slews over one clock edge in the middle of the window, at activity 0
    middle = window.cycles // 2
    edge = window.edge(middle)
    saved = ([f"v(qq_{meter})" for meter in meters()] + [f"v(q_{each})" for each in instances()]
             + [f"v(ck_{name(flop, 'a0')})" for flop in FLOPS])
    lines += ["", ".control",
              "save " + " ".join(saved),
              f"tran {MAX_STEP:.9g} {window.stop:.9g}"]
    for supply in supplies():
        lines += [f"meas tran a_{supply} find v(qq_{supply}) at={window.start:.9g}",
                  f"meas tran b_{supply} find v(qq_{supply}) at={window.stop:.9g}",
                  f"let q_{supply} = (b_{supply} - a_{supply})*{METER:g}",
                  f'echo "bitcalm q_{supply} = $&q_{supply}"']
    low, high = 0.2 * vdd, 0.8 * vdd
    for flop in FLOPS:
        pin = f"i_{name(flop, 'a0')}"
        clock = f"v(ck_{name(flop, 'a0')})"
        lines += [f"meas tran a_{pin} find v(qq_{pin}) at={edge + PIN_WINDOW[0]:.9g}",
                  f"meas tran b_{pin} find v(qq_{pin}) at={edge + PIN_WINDOW[1]:.9g}",
                  f"let qpin_{flop} = (b_{pin} - a_{pin})*{METER:g}",
                  f'echo "bitcalm qpin_{flop} = $&qpin_{flop}"',
                  f"meas tran slew_rise_{flop} trig {clock} val={low:.6g} rise={WARMUP + middle + 1} "
                  f"targ {clock} val={high:.6g} rise={WARMUP + middle + 1}",
                  f'echo "bitcalm slew_rise_{flop} = $&slew_rise_{flop}"',
                  f"meas tran slew_fall_{flop} trig {clock} val={high:.6g} fall={WARMUP + middle + 1} "
                  f"targ {clock} val={low:.6g} fall={WARMUP + middle + 1}",
                  f'echo "bitcalm slew_fall_{flop} = $&slew_fall_{flop}"']
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata q.txt " + " ".join(f"v(q_{each})" for each in instances()),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# captures

def missed_captures(times, values, flagged, window, vdd):
    """The window cycles at whose strobe Q is not within LEVEL of the value that an ideal flop
    holds, and a note when Q crosses VDD/2 more often than D changed."""
    misses = []
    for k, bit in enumerate(expected(flagged, window.cycles)):
        seen = waves.value_at(times, values, window.cycle(k) + STROBE)
        if abs(seen - bit * vdd) > LEVEL * vdd:
            misses.append(f"cycle {k}: Q = {seen:.3f} V where {bit} was captured")
    count = len(waves.crossings(times, values, vdd / 2, window.start, window.stop))
    if count != len(flagged):
        misses.append(f"Q crosses VDD/2 {count} times for {len(flagged)} changes of D")
    return misses


def check_captures(path, patterns, window, vdd):
    columns = waves.read(path)
    problems = []
    for each in instances():
        column = f"v(q_{each})"
        if column not in columns:
            raise StudyError(f"{path}: no column {column}")
        act = each.rsplit("_", 1)[1]
        for miss in missed_captures(columns["time"], columns[column], patterns[act], window, vdd):
            problems.append(f"{each}: {miss}")
    return problems


# figures

def figures(raw, vdd, cycles):
    """The study's figures from the run's charges (C) and slews (s)."""
    def charge(supply):
        return -raw[f"q_{supply}"]

    found = {"cycles": cycles}
    for flop in FLOPS:
        found[f"cclk_{flop}_ff"] = raw[f"qpin_{flop}"] / vdd / FEMTO
    for flop in FLOPS:
        for act in ACTIVITIES:
            each = name(flop, act)
            found[f"eclk_{each}_fj"] = (charge(f"c_{each}") - charge("cu")) * vdd / cycles / FEMTO
            found[f"epwr_{each}_fj"] = charge(f"p_{each}") * vdd / cycles / FEMTO
            found[f"edrv_{each}_fj"] = (charge(f"d_{each}") - charge(f"du_{act}")) * vdd / cycles / FEMTO

    def clock(flop, act):
        return found[f"eclk_{name(flop, act)}_fj"]

    def total(flop, act):
        return clock(flop, act) + found[f"epwr_{name(flop, act)}_fj"]

    def ratio(ours, theirs, what):
        if theirs <= 0:
            raise StudyError(f"the {what} is {theirs:.4g} fJ, not positive")
        return ours / theirs

    found["total_gated_over_tg_a0p1"] = ratio(total("gated", "a0p1"), total("tg", "a0p1"),
                                              "clock energy of bcr_dfftg_1 at activity 0.1")
    found["gated_over_tg_a0p1"] = ratio(clock("gated", "a0p1"), clock("tg", "a0p1"),
                                        "clock-supply energy of bcr_dfftg_1 at activity 0.1")
    found["gated_over_kit_a0p1"] = ratio(clock("gated", "a0p1"), clock("kit", "a0p1"),
                                         "clock-supply energy of dfxtp_1 at activity 0.1")
    found["total_gated_over_kit_a0p1"] = ratio(total("gated", "a0p1"), total("kit", "a0p1"),
                                               "clock energy of dfxtp_1 at activity 0.1")
    found["total_gated_over_kit_a0p5"] = ratio(total("gated", "a0p5"), total("kit", "a0p5"),
                                               "clock energy of dfxtp_1 at activity 0.5")
    return found


def totals(found, flop):
    """(activity, eclk + epwr) at each activity, in fJ."""
    return [(ACTIVITIES[act], found[f"eclk_{name(flop, act)}_fj"] + found[f"epwr_{name(flop, act)}_fj"])
            for act in ACTIVITIES]


def break_even(ours, theirs):
    """The activity at which two energy-against-activity lines meet, and how it was found:
    'interpolated' between measured activities, 'extrapolated' along the last segment up to an
    activity of 1, or (None, 'none') where they do not meet by then."""
    points = [(a, e1 - e2) for (a, e1), (_, e2) in zip(ours, theirs)]
    if points[0][1] == 0:
        return points[0][0], "interpolated"
    for (a0, d0), (a1, d1) in zip(points, points[1:]):
        if d1 == 0 or (d0 < 0) != (d1 < 0):
            return a0 + (a1 - a0) * d0 / (d0 - d1), "interpolated"
    (a0, d0), (a1, d1) = points[-2], points[-1]
    if d1 != d0:
        crossing = a0 + (a1 - a0) * d0 / (d0 - d1)
        if a1 < crossing <= 1:
            return crossing, "extrapolated"
    return None, "none"


def table(found, corner):
    rows = [f"# Clock energy at {corner}", "",
            f"Energies per {PERIOD / NANO:g} ns cycle over {found['cycles']} cycles, from "
            "`python -m bitcalm.studies.clock_energy`. The clock energy is the clock supply less "
            "the unloaded driver's, plus VPWR; the D driver's is its supply less an unloaded "
            "driver's on the same pattern.", "",
            "| Flop | Activity | Clock supply (fJ) | VPWR (fJ) | Clock energy (fJ) | D driver (fJ) |",
            "|---|---|---|---|---|---|"]
    for flop, cell in FLOPS.items():
        for act, activity in ACTIVITIES.items():
            each = name(flop, act)
            eclk, epwr, edrv = (found[f"{kind}_{each}_fj"] for kind in ("eclk", "epwr", "edrv"))
            rows.append(f"| {cell} | {activity:g} | {eclk:.2f} | {epwr:.2f} | {eclk + epwr:.2f} | {edrv:.2f} |")
    rows += ["", "| Flop | CLK pin capacitance (fF) |", "|---|---|"]
    rows += [f"| {cell} | {found[f'cclk_{flop}_ff']:.3f} |" for flop, cell in FLOPS.items()]
    rows += ["", "| Ratio | Value |", "|---|---|"]
    rows += [f"| `{key}` | {found[key]:.3f} |" for key in
             ("total_gated_over_tg_a0p1", "gated_over_tg_a0p1", "gated_over_kit_a0p1",
              "total_gated_over_kit_a0p1", "total_gated_over_kit_a0p5")]
    rows += ["", "| bcr_dffcg_1 against | Break-even activity |", "|---|---|"]
    for flop in ("tg", "kit"):
        activity, how = break_even(totals(found, "gated"), totals(found, flop))
        text = "none up to 1" if activity is None else f"{activity:.3f} ({how})"
        rows.append(f"| {FLOPS[flop]} | {text} |")
    return "\n".join(rows) + "\n"


def plot(found, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.5))
    for flop, cell in FLOPS.items():
        points = totals(found, flop)
        axes.plot([a for a, _ in points], [e for _, e in points], marker="o", label=cell)
    axes.set_xlabel("data activity")
    axes.set_ylabel("clock energy per cycle (fJ)")
    axes.set_title(corner)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


# runs

def netlists(gated):
    found = [Path(gated)] + [EXTRACTED / f"{cell}.spice" for cell in list(FLOPS.values())[1:] + DRIVERS]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise StudyError(f"no netlist {', '.join(missing)} (make extract writes them)")
    return found


def run(setup, cycles=CYCLES):
    window = Window(cycles)
    patterns = {act: changes(activity, cycles) for act, activity in ACTIVITIES.items()}
    text = deck(setup.header, netlists(setup.netlist), patterns, window, setup.vdd)
    begun = time.monotonic()
    raw = spice.run(text, setup.folder, raw_names())
    simulated = time.monotonic() - begun

    problems = check_captures(setup.folder / "q.txt", patterns, window, setup.vdd)
    if problems:
        raise StudyError(f"{setup.corner}: {len(problems)} missed captures:\n  " + "\n  ".join(problems))

    found = figures(raw, setup.vdd, cycles)
    for flop in FLOPS:
        found[f"slew_rise_{flop}_ns"] = raw[f"slew_rise_{flop}"] / NANO
        found[f"slew_fall_{flop}_ns"] = raw[f"slew_fall_{flop}"] / NANO
    for flop in ("tg", "kit"):
        activity, how = break_even(totals(found, "gated"), totals(found, flop))
        if activity is not None:
            found[f"break_even_gated_vs_{flop}"] = activity
    (setup.folder / "table.md").write_text(table(found, setup.corner))
    plot(found, setup.corner, setup.folder / "energy.png")
    seconds = {"ngspice": round(simulated, 1), "total": round(time.monotonic() - begun, 1)}
    (setup.folder / "figures.json").write_text(json.dumps({"corner": setup.corner, "vdd": setup.vdd,
                                                          "seconds": seconds, "raw": raw,
                                                          "figures": found}, indent=1) + "\n")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitcalm.studies.clock_energy",
                                     description="Clock energy of the flops against data activity.")
    parser.add_argument("--corner", action="append", help="a corner by name (default: all)")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    if args.cycles < 1:
        parser.error("--cycles must be at least 1")

    try:
        setups = runs.places(os.environ, args.corner, EXTRACTED / f"{FLOPS['gated']}.spice", args.out)
    except (StudyError, corners.CornerError) as error:
        print(f"bitcalm.studies.clock_energy: {error}", file=sys.stderr)
        return 1

    def one(setup):
        try:
            return run(setup, args.cycles), None
        except (StudyError, waves.WaveError, spice.SpiceError, corners.CornerError) as error:
            return None, error

    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(setups)))) as pool:
        for setup, (found, error) in zip(setups, pool.map(one, setups)):
            if len(setups) > 1:
                print(f"== {setup.corner}")
            if error:
                failed += 1
                print(f"bitcalm.studies.clock_energy: {error}", file=sys.stderr)
            else:
                print(runs.report(found), end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
