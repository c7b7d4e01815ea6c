"""Counts the cells of a mapped netlist and holds the block's library cells to their counts.

    python -m bitcalm.mapping NETLIST LIBERTY...

A netlist fails when it instantiates a cell that no Liberty file defines, when a library cell
of the stage is missing or has another count, or when an rdata bit has other drivers than its
four bcr_einvp_1.
"""

import re
import sys
from collections import Counter
from pathlib import Path

# the central stage of cfgreg16: the shift register, its hold muxes, the control registers
# (rsel and roe) and the readback drivers
EXPECTED = {"bcr_dffcg_1": 16, "bcr_mux2_1": 16, "bcr_dfftg_1": 3, "bcr_einvp_1": 16}
INSTANCE = re.compile(r"^\s*(\\?[A-Za-z_][\w$]*)\s+(\\?[^\s(]+)\s*\(", re.M)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)
CELL = re.compile(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


class MappingError(Exception):
    pass


def instances(text):
    """(cell, instance name, connections text) of each instance in a flat netlist."""
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise MappingError(f"the netlist holds {len(modules)} modules, not one flat module")
    body = text[text.index("module"):]
    found = []
    for match in INSTANCE.finditer(body):
        cell, name = match.groups()
        if cell in KEYWORDS:
            continue
        close = body.find(");", match.end())
        if close < 0:
            raise MappingError(f"instance {name} of {cell} is not closed")
        found.append((cell, name, body[match.end():close]))
    if not found:
        raise MappingError("the netlist instantiates no cell")
    return found


def defined(libraries):
    cells = set()
    for library in libraries:
        try:
            cells |= set(CELL.findall(Path(library).read_text()))
        except FileNotFoundError:
            raise MappingError(f"{library}: no such Liberty file") from None
    return cells


def check(text, libraries, expected=EXPECTED):
    """The cell counts of the netlist, once it has passed every rule."""
    found = instances(text)
    counts = Counter(cell for cell, _, _ in found)
    unknown = sorted(set(counts) - defined(libraries))
    if unknown:
        raise MappingError(f"cells that no Liberty defines: {', '.join(unknown)}")
    wrong = [f"{cell}: {counts.get(cell, 0)} instead of {count}" for cell, count in expected.items()
             if counts.get(cell, 0) != count]
    if wrong:
        raise MappingError("wrong library cell counts: " + "; ".join(wrong))
    drivers = Counter()
    for cell, name, connections in found:
        for port, net in re.findall(r"\.(\w+)\s*\(\s*(\\?[^\s)]+)\s*\)", connections):
            net = net.lstrip("\\")
            if net.startswith("rdata") and port in ("X", "Y", "Z", "Q", "HI", "LO"):
                drivers[(net, cell)] += 1
    for bit in range(4):
        net = f"rdata[{bit}]"
        by_cell = {cell: count for (driven, cell), count in drivers.items() if driven == net}
        if by_cell != {"bcr_einvp_1": 4}:
            raise MappingError(f"rdata[{bit}] is driven by {by_cell or 'nothing'}, not by four bcr_einvp_1")
    return counts


def main(argv=None):
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) < 2:
        print("usage: python -m bitcalm.mapping NETLIST LIBERTY...", file=sys.stderr)
        return 2
    try:
        counts = check(Path(args[0]).read_text(), args[1:])
    except (MappingError, FileNotFoundError) as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 1
    for cell, count in sorted(counts.items()):
        print(f"{count:4d} {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
