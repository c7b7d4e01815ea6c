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


class Session:
    """One ngspice process in pipe mode, fed commands a batch at a time, for a search that
    chooses each run from the last while the models load once. Every batch ends with an echo
    of a marker line, and its output up to the marker is parsed as run() parses a deck's.

        with Session(netlist, folder) as session:
            figures = session.send(["alterparam lead=1e-9", "reset", "tran ..."], ["tq"])
    """

    def __init__(self, netlist, folder, command="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(netlist)
        self.log = open(self.folder / "ngspice.log", "w")
        env = {**os.environ, "OMP_NUM_THREADS": "1"}
        try:
            # ngspice writes its progress to stderr many times a run; a file takes it cheaper
            # than a pipe that Python reads
            self.process = subprocess.Popen([command, "-p", "deck.sp"], cwd=self.folder, env=env,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=self.log, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise SpiceError(f"{command}: not found") from None
        self.batches = 0
        self.send(["set num_threads=1"], [])

    def send(self, lines, expect):
        self.batches += 1
        marker = f"bitcalm-end-{self.batches}"
        try:
            self.process.stdin.write("\n".join(list(lines) + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.folder}: ngspice has ended") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError(f"{self.folder}: ngspice ended before batch {self.batches} was done\n"
                                 + "".join(output[-20:]))
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        try:
            return parse("".join(output), expect)
        except SpiceError as error:
            raise SpiceError(f"{self.folder}, batch {self.batches}: {error}\n" + "".join(output[-20:])) from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
