"""Runs one ngspice deck in its own folder and reads the figures that it prints.

A deck prints each figure on a line of its own, `bitcalm NAME = VALUE`, from its .control block
(for example `echo "bitcalm tpd = $&tpd"`). The run fails on a non-zero exit, on a figure that
is missing, printed twice or not a number, and on any other line that starts with `bitcalm`.
"""

import os
import re
import subprocess
from pathlib import Path

PREFIX = "bitcalm "
LINE = re.compile(r"^bitcalm ([A-Za-z_][A-Za-z0-9_.]*) = (\S+)\s*$")


class SpiceError(Exception):
    pass


def single_thread(deck):
    """The deck with `set num_threads=1` as the first line of its .control block."""
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:index + 1] + ["set num_threads=1"] + lines[index + 1:]) + "\n"
    raise SpiceError("the deck has no .control block")


def parse(text, expect):
    """The figures named in expect, as floats, from ngspice's output."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        match = LINE.match(line)
        if not match:
            raise SpiceError(f"unparsable line: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise SpiceError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SpiceError(f"{name}: {value!r} is not a number") from None
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"missing figures: {', '.join(missing)}")
    extra = sorted(set(figures) - set(expect))
    if extra:
        raise SpiceError(f"figures nobody asked for: {', '.join(extra)}")
    return figures


def execute(deck, folder, command="ngspice"):
    """Writes deck.sp into folder, runs it in batch with one thread there, and returns what
    ngspice printed on its standard output. Relative paths in the deck are read from folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(single_thread(deck))
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run([command, "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError(f"{command}: not found") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"{command} {path}: exit {done.returncode}\n{output[-2000:]}")
    return done.stdout


def run(deck, folder, expect, command="ngspice"):
    """Runs the deck as execute does, and returns its figures."""
    stdout = execute(deck, folder, command)
    try:
        return parse(stdout, expect)
    except SpiceError as error:
        raise SpiceError(f"{Path(folder) / 'deck.sp'}: {error}\n{stdout[-2000:]}") from None
