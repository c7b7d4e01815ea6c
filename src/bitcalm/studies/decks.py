"""Runs study decks at the corners of the specification.

A study deck is written once, without a corner. Its first line is the title, and it names no
model library, temperature or supply value: the runner places each copy at one corner by
inserting `.lib` for the corner's process, `.temp` and `.param vdd` after the title, so a deck
uses `{vdd}` for the supply. `$PDK_ROOT` and `$PDK` in a deck are replaced by the kit's place on
this machine, and relative paths in `.include` and `.lib` lines are read from the repository root.
An included `.cdl` file, such as `cdl/bcr_dffcg_1.cdl`, is the cell's schematic: the run reads a
copy whose MOS lines are instances of the kit's device subcircuits, so a deck can simulate the
schematic under the cell's own name without a second netlist of it.
A comment line `* corners: NAME ...` limits a deck to those corners, because it holds figures or
thresholds written for them; otherwise it runs at all.

Each run works in its own folder, build/studies/DECK/CORNER, with one ngspice thread.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bitcalm import ROOT, corners, spice

OUT = ROOT / "build" / "studies"
PLACED = re.compile(r"^\s*\.(lib|temp)\b|^\s*\.param\s+vdd\s*=", re.I)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"?)([^\s\"]+)(\"?)(.*)$", re.I)
CORNERS = re.compile(r"^\*\s*corners:\s*(.+)$", re.I)
KIT = re.compile(r"\$(PDK_ROOT|PDK)\b|\$\{(PDK_ROOT|PDK)\}")


class DeckError(Exception):
    pass


def own_corners(text):
    """The corner names that a deck limits itself to, or None."""
    for line in text.splitlines():
        match = CORNERS.match(line.strip())
        if match:
            return match.group(1).split()
    return None


def expand_kit(text, pdk_root=None, pdk=None):
    if not KIT.search(text):
        return text
    try:
        pdk_root, pdk = corners.kit(pdk_root, pdk)
    except corners.CornerError:
        raise DeckError("the deck names $PDK_ROOT, which is not set") from None
    return KIT.sub(lambda m: str(pdk_root) if "PDK_ROOT" in m.group(0) else pdk, text)


def schematic(text):
    """CDL text with each MOS line as an instance of the kit's device subcircuit."""
    lines = []
    for line in text.splitlines():
        if line[:1] in "Mm":
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def convert(source, folder):
    """The run's own copy of a CDL schematic, converted for ngspice."""
    if folder is None:
        raise DeckError(f"{source}: a CDL include needs a run folder")
    if not source.is_file():
        raise DeckError(f"{source}: no such schematic")
    converted = Path(folder) / (source.stem + ".spice")
    converted.parent.mkdir(parents=True, exist_ok=True)
    converted.write_text(schematic(source.read_text()))
    return converted


def place(text, corner, root=ROOT, pdk_root=None, pdk=None, folder=None):
    """The deck's text at one corner, ready to run from any folder. Included CDL files are
    converted into folder."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise DeckError("a deck starts with its title line")
    for number, line in enumerate(lines[1:], start=2):
        if PLACED.match(line):
            raise DeckError(f"line {number} places the deck at a corner itself: {line.strip()}")
    body = []
    for line in expand_kit("\n".join(lines[1:]), pdk_root, pdk).splitlines():
        match = INCLUDE.match(line)
        if match:
            lead, _, name, _, rest = match.groups()
            path = Path(root) / name
            if path.suffix.lower() == ".cdl":
                path = convert(path, folder)
            line = f"{lead}{path}{rest}"
        body.append(line)
    return "\n".join([lines[0], corner.header(pdk_root, pdk).rstrip("\n")] + body) + "\n"


def folder_for(deck, corner, out=OUT, root=ROOT):
    deck = Path(deck).resolve()
    try:
        relative = deck.relative_to(Path(root).resolve())
    except ValueError:
        relative = Path(deck.name)
    return Path(out) / relative.with_suffix("") / corner.name


def plan(decks, names=None, table=None):
    """(deck, corner) pairs: every deck at the corners asked for, or at its own."""
    runs = []
    for deck in decks:
        path = Path(deck)
        if not path.is_file():
            raise DeckError(f"{deck}: no such deck")
        own = own_corners(path.read_text())
        if names and own:
            foreign = [name for name in names if name not in own]
            if foreign:
                raise DeckError(f"{deck} is written for {', '.join(own)}, not {', '.join(foreign)}")
        for corner in corners.pick(names or own, table):
            runs.append((path, corner))
    return runs


def run_one(deck, corner, out=OUT, command="ngspice"):
    folder = folder_for(deck, corner, out)
    text = place(Path(deck).read_text(), corner, folder=folder)
    return spice.execute(text, folder, command)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitcalm.studies.decks",
                                     description="Runs study decks at the corners of the specification.")
    parser.add_argument("decks", nargs="+", type=Path)
    parser.add_argument("--corner", action="append", help="a corner by name (default: the deck's own, else all)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    try:
        runs = plan(args.decks, args.corner)
    except (DeckError, corners.CornerError) as error:
        print(f"bitcalm.studies.decks: {error}", file=sys.stderr)
        return 1

    def one(pair):
        deck, corner = pair
        try:
            return run_one(deck, corner, args.out), None
        except (DeckError, corners.CornerError, spice.SpiceError) as error:
            return None, error

    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for (deck, corner), (stdout, error) in zip(runs, pool.map(one, runs)):
            print(f"== {deck} at {corner.name}")
            if error:
                failed += 1
                print(f"failed: {error}")
            else:
                print(stdout, end="" if stdout.endswith("\n") else "\n")
    if failed:
        print(f"bitcalm.studies.decks: {failed} of {len(runs)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
