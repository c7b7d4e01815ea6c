"""Characterises cells at corners: writes each group's deck, runs the decks in a pool of one
ngspice process a core, and reduces the figures to the tables of one Liberty cell.

    python -m bitcalm.char.run [--corner NAME]... [--cell NAME]... [-j N]

Each group runs in build/char/CORNER/CELL/GROUP, and each cell's tables are written to
build/char/CORNER/CELL.json, which bitcalm.char.liberty reads.
"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bitcalm import ROOT, corners, library, spice
from bitcalm.char import decks, flops, grid, kit, logic
from bitcalm.char.grid import NANO, PICO

OUT = ROOT / "build" / "char"
NETLIST = ROOT / "build" / "extracted" / "{cell}.spice"


class CharError(Exception):
    pass


@dataclass
class Job:
    """One ngspice process: a deck, or a search session. work(folder) returns the figures of
    each arc group by plain name."""
    corner: str
    cell: str
    group: str
    work: object
    weight: int

    @property
    def folder(self):
        return OUT / self.corner / self.cell / self.group


def deck_job(corner, cell, group, deck, figures, prefixes):
    """A job of a batch deck whose figures are printed as PREFIX.NAME."""
    def work(folder):
        found = spice.run(deck, folder, figures)
        by_prefix = {prefix: name for name, prefix in prefixes.items()}
        split = {}
        for name, value in found.items():
            prefix, plain = name.split(".", 1)
            split.setdefault(by_prefix[prefix], {})[plain] = value
        return split
    return Job(corner.name, cell.name, group, work, len(figures))


def cores():
    return len(os.sched_getaffinity(0))


def points(slews, loads):
    return [decks.Point(slew * 1e-9, load * 1e-12, i, j)
            for i, slew in enumerate(slews) for j, load in enumerate(loads)]


def jobs(cell, corner, limits, loads, netlist):
    """The groups of one cell at one corner: the arcs of each moving pin over the whole grid,
    and the quiet arcs with the leakage states at the reference load."""
    if isinstance(cell, flops.Flop):
        return flop_jobs(cell, corner, limits, loads, netlist)
    full = points(grid.SLEWS, loads)
    single = points(grid.SLEWS, [grid.REFERENCE[1]])
    arcs = cell.arcs()
    found = []
    for pin in cell.inputs:
        moving = [arc for arc in arcs if arc.pin == pin and arc.kind in ("delay", "enable", "disable")]
        if moving:
            deck, figures, prefixes = decks.write(cell, corner, limits, f"arcs of {pin}", moving, full, netlist)
            found.append(deck_job(corner, cell, pin, deck, figures, prefixes))
    still = [arc for arc in arcs if arc.kind in ("quiet", "floating")]
    deck, figures, prefixes = decks.write(cell, corner, limits, "quiet arcs and leakage", still, single,
                                          netlist, with_leakage=True)
    found.append(deck_job(corner, cell, "quiet", deck, figures, prefixes))
    return found


def flop_jobs(cell, corner, limits, loads, netlist):
    """Clock to Q over the grid, the quiet arcs and leakage, and the three searches."""
    deck, figures, prefix = flops.clock_to_q(cell, corner, limits, points(grid.SLEWS, loads), netlist)
    found = [deck_job(corner, cell, "clock", deck, figures, {"clock": prefix})]
    deck, figures, instances = flops.quiet(cell, corner, limits, points(grid.SLEWS, [grid.REFERENCE[1]]), netlist)
    found.append(deck_job(corner, cell, "quiet", deck, figures,
                          {name: found_prefix for name, (found_prefix, *_) in instances.items()}))
    deck, figures, instances = flops.leakage(cell, corner, limits, netlist)
    found.append(deck_job(corner, cell, "leakage", deck, figures,
                          {name: found_prefix for name, (found_prefix, *_) in instances.items()}))
    slews = [slew * 1e-9 for slew in grid.CONSTRAINT_SLEWS]

    def search(folder, kind, captured=1, starts=None):
        text, nodes = flops.search_netlist(cell, corner, limits, kind, netlist, captured)
        with spice.Session(text, folder) as session:
            trials = flops.Trials(session, kind, nodes, corner, limits, captured)
            label = f"{cell.name} at {corner.name}" + (f", capture of {captured}" if kind == "width" else "")
            answers = flops.constraints(trials, kind, slews, limits, starts=starts, label=label + ": ")
        return answers, trials.count

    def found_table(answers, count):
        return {f"{i}_{j}": list(value) for (i, j), value in answers.items()} | {"trials": count}

    for kind in ("setup", "hold"):
        def work(folder, kind=kind):
            return {kind: found_table(*search(folder, kind))}
        found.append(Job(corner.name, cell.name, kind, work, 10 ** 6))

    # each point of the capture of 0 starts from the capture of 1, which lies near it
    def widths(folder):
        ones = search(folder / "capture_1", "width")
        zeros = search(folder / "capture_0", "width", 0, starts=ones[0])
        return {"width_1": found_table(*ones), "width_0": found_table(*zeros)}
    found.append(Job(corner.name, cell.name, "width", widths, 10 ** 6))
    return found


def execute(job):
    started = time.monotonic()
    return job, job.work(job.folder), time.monotonic() - started


def table(figures, name, slews, loads, scale=1.0, offset=None):
    return [[figures[f"{name}_{i}_{j}"] * scale - (offset(loads[j]) if offset else 0)
             for j in range(len(loads))] for i in range(len(slews))]


def slowest(candidates, edge):
    """Per grid point, the delay and transition of the side state whose delay is greatest."""
    first = candidates[0]
    delay = [[0.0] * len(first[f"cell_{edge}"][0]) for _ in first[f"cell_{edge}"]]
    transition = [row[:] for row in delay]
    for i, row in enumerate(delay):
        for j in range(len(row)):
            pick = max(candidates, key=lambda found: found[f"cell_{edge}"][i][j])
            delay[i][j] = pick[f"cell_{edge}"][i][j]
            transition[i][j] = pick[f"{edge}_transition"][i][j]
    return delay, transition


def reduce(cell, corner, loads, results):
    """The Liberty tables of one cell from the figures of its groups, in ns, pF, pJ and nW."""
    vdd = corner.vdd
    slews = list(grid.SLEWS)
    reference = grid.nearest(slews, grid.REFERENCE[0])
    near = grid.nearest(loads, grid.REFERENCE[1])
    load_energy = lambda load: load * vdd * vdd      # pF V^2 = pJ
    arcs = {arc.group: arc for arc in cell.arcs()}
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs + list(cell.three_state)}
    timing = {}
    power = []
    pin_power = []
    for group, arc in arcs.items():
        figures = results[group]
        column = near if arc.kind in ("delay", "enable") else 0
        edges = ("rise", "fall") if arc.kind != "disable" else ()
        for edge in edges:
            name = f"pin_{edge}_charge_{reference}_{column}"
            if name in figures:
                charges[arc.pin][edge].append(abs(figures[name]) / vdd * PICO)
        if arc.kind == "delay":
            found = {name: table(figures, name, slews, loads, NANO)
                     for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
            timing.setdefault((arc.output, arc.pin, arc.sense, "combinational"), []).append(found)
            power.append({"output": arc.output, "pin": arc.pin, "when": logic.when(arc.state),
                          "rise": table(figures, "rise_energy", slews, loads, PICO, load_energy),
                          "fall": table(figures, "fall_energy", slews, loads, PICO)})
        elif arc.kind == "enable":
            driven = cell.value(arc.output, {**arc.state, arc.pin: int(arc.sense == "positive_unate")})
            edge = "rise" if driven else "fall"
            timing.setdefault((arc.output, arc.pin, arc.sense, "three_state_enable"), []).append(
                {f"cell_{edge}": table(figures, f"cell_{edge}", slews, loads, NANO),
                 f"{edge}_transition": table(figures, f"{edge}_transition", slews, loads, NANO)})
            on = table(figures, "enable_energy", slews, loads, PICO, load_energy if driven else None)
            off = table(figures, "disable_energy", slews, loads, PICO)
            power.append({"output": arc.output, "pin": arc.pin, "when": logic.when(arc.state),
                          "rise": on if driven else off, "fall": off if driven else on})
        elif arc.kind == "disable":
            driven = cell.value(arc.output, {**arc.state, arc.pin: int(arc.sense == "negative_unate")})
            edge = "fall" if driven else "rise"
            timing.setdefault((arc.output, arc.pin, arc.sense, "three_state_disable"), []).append(
                {f"cell_{edge}": table(figures, f"cell_{edge}", slews, loads, NANO)})
        elif arc.kind == "quiet":
            pin_power.append({"pin": arc.pin, "when": logic.when(arc.state),
                              "rise": [figures[f"rise_energy_{i}_0"] * PICO for i in range(len(slews))],
                              "fall": [figures[f"fall_energy_{i}_0"] * PICO for i in range(len(slews))]})
    groups = []
    for (output, pin, sense, kind), candidates in timing.items():
        entry = {"output": output, "pin": pin, "sense": sense, "type": kind}
        for edge in ("rise", "fall"):
            having = [found for found in candidates if f"cell_{edge}" in found]
            if not having:
                raise CharError(f"{cell.name}: no {edge} delay for {pin} to {output} ({kind})")
            if f"{edge}_transition" in having[0]:
                entry[f"cell_{edge}"], entry[f"{edge}_transition"] = slowest(having, edge)
            else:
                entry[f"cell_{edge}"] = [[max(found[f"cell_{edge}"][i][j] for found in having)
                                          for j in range(len(loads))] for i in range(len(slews))]
        groups.append(entry)
    capacitance = {}
    for pin, found in charges.items():
        if not found["rise"] or not found["fall"]:
            raise CharError(f"{cell.name}: no charge measured into {pin}")
        rise, fall = max(found["rise"]), max(found["fall"])
        capacitance[pin] = {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
    leakage = [{"when": logic.when(state), "value": results["leakage"][f"leakage_{index}"] * NANO}
               for index, state in enumerate(logic.states(cell.inputs))]
    return {"cell": cell.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
            "slews": slews, "loads": loads, "capacitance": capacitance, "timing": groups,
            "power": power, "pin_power": pin_power, "leakage": leakage}


def characterise(cell_names, corner_names, workers, say=print):
    entries = {entry["name"]: entry for entry in library.cells()}
    unknown = [name for name in cell_names if name not in entries]
    if unknown:
        raise CharError(f"not in library.toml: {', '.join(unknown)}")
    chosen = [flops.Flop(entries[name]) if "sequential" in entries[name] else logic.Cell(entries[name])
              for name in cell_names]
    picked = corners.pick(corner_names)
    kit_library = kit.read(kit.path(), sorted({cell.nearest for cell in chosen}))
    limits = kit.thresholds(kit_library)
    loads = {cell.name: kit.loads(kit_library, cell.nearest) for cell in chosen}
    queue = []
    for corner in picked:
        for cell in chosen:
            netlist = Path(str(NETLIST).format(cell=cell.name))
            if not netlist.is_file():
                raise CharError(f"{netlist}: no extracted netlist; run make first")
            queue += jobs(cell, corner, limits, loads[cell.name], netlist)
    # the longest groups first, so that the pool ends together
    queue.sort(key=lambda job: -job.weight)
    results = {}
    seconds = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job, figures, spent in pool.map(execute, queue):
            results.setdefault((job.corner, job.cell), {}).update(figures)
            seconds.setdefault((job.corner, job.cell), {})[job.group] = round(spent, 1)
    written = []
    for corner in picked:
        for cell in chosen:
            reducer = flops.reduce if isinstance(cell, flops.Flop) else reduce
            tables = reducer(cell, corner, loads[cell.name], results[(corner.name, cell.name)])
            tables["seconds"] = seconds[(corner.name, cell.name)]
            path = OUT / corner.name / f"{cell.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(tables, indent=1) + "\n")
            spent = sum(tables["seconds"].values())
            say(f"{corner.name} {cell.name}: {len(tables['seconds'])} runs, {spent:.1f} s of ngspice, "
                f"{path.relative_to(ROOT)}")
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitcalm.char.run", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    parser.add_argument("--cell", action="append", help="a cell of library.toml (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=cores(), help="ngspice runs at once")
    args = parser.parse_args(argv)
    names = args.cell or library.names()
    try:
        characterise(names, args.corner, args.jobs)
    except (CharError, corners.CornerError, kit.KitError, spice.SpiceError, logic.LogicError,
            flops.SearchError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
