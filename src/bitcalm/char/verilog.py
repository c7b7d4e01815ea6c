"""Writes the Verilog model of every cell, its body with path delays and timing checks from the
typical Liberty.

    python -m bitcalm.char.verilog [--liberty build/lib/bitcalm_tt_025C_1v80.lib] [--out build/verilog]
"""

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from bitcalm import ROOT, library
from bitcalm.char import grid

COMMAND = "python -m bitcalm.char.verilog"
BODY = ROOT / "verilog" / "body"
LIBERTY = ROOT / "build" / "lib" / "bitcalm_tt_025C_1v80.lib"
OUT = ROOT / "build" / "verilog"
PORT = re.compile(r"\b(?:input|output|inout)\s+(?:wire\s+|reg\s+)?([A-Za-z_][A-Za-z0-9_]*)")
EDGES = {"combinational": ("rise", "fall"), "rising_edge": ("rise", "fall"),
         "three_state_enable": ("tz1", "tz0"), "three_state_disable": ("t0z", "t1z")}
CHECKS = {"setup_rising": "setup", "hold_rising": "hold", "min_pulse_width": "width"}
CONSTRAINTS = {"rise_constraint": "posedge", "fall_constraint": "negedge"}


class VerilogError(Exception):
    pass


def text(value):
    return str(getattr(value, "value", value))


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def rows(table, name):
    found = table.get_attributes(name)
    if len(found) != 1:
        raise VerilogError(f"{table.group_name} has {len(found)} {name} attributes")
    try:
        return [[float(number) for number in text(row).replace("\\\n", "").split(",")] for row in found[0]]
    except (TypeError, ValueError):
        raise VerilogError(f"{table.group_name} has a {name} that is not a list of numbers") from None


def single(timing, name, where):
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise VerilogError(f"{where}: {len(tables)} {name} tables, not one")
    return tables[0]


def delay(timing, name, where, point=grid.REFERENCE):
    """One two-index table at a point, by default the reference point, in ns."""
    table = single(timing, name, where)
    try:
        return grid.interpolate(rows(table, "index_1")[0], rows(table, "index_2")[0],
                                rows(table, "values"), *point)
    except (VerilogError, grid.GridError) as error:
        raise VerilogError(f"{where}: {error}") from None


def width(timing, name, where):
    """One pulse width table at the reference slew, in ns."""
    table = single(timing, name, where)
    try:
        values = rows(table, "values")
        if len(values) != 1:
            raise grid.GridError("the table's shape does not match its index")
        return grid.linear(rows(table, "index_1")[0], values[0], grid.REFERENCE[0])
    except (VerilogError, grid.GridError) as error:
        raise VerilogError(f"{where}: {error}") from None


def flop(cell, ports):
    """The clock and data ports of the cell's ff group, or None for a cell without one."""
    groups = cell.get_groups("ff")
    if not groups:
        return None
    name = text(cell.args[0])
    if len(groups) != 1:
        raise VerilogError(f"{name}: {len(groups)} ff groups, not one")
    found = tuple(text(groups[0].get(key, "")) for key in ("clocked_on", "next_state"))
    for key, port in zip(("clocked_on", "next_state"), found):
        if port not in ports:
            raise VerilogError(f"{name}: the ff {key} {port!r} is not a port of the body")
    return found


def timings(cell, ports):
    """The delays of each (pin, output, data) path by edge name and the limits of each (check,
    pin, clock) by edge, each the greatest of its groups. data is None but for clock-to-output
    paths."""
    name = text(cell.args[0])
    clocked = flop(cell, ports)
    found, checks = {}, {}
    for pin in cell.get_groups("pin"):
        output = text(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = text(timing.get("timing_type", "combinational"))
            related = text(timing.get("related_pin", ""))
            where = f"{name} {related} to {output} ({kind})"
            if kind not in EDGES and kind not in CHECKS:
                raise VerilogError(f"{where}: this timing type is not written to Verilog")
            if not related:
                raise VerilogError(f"{where}: no related_pin")
            for port in [output] + related.split():
                if port not in ports:
                    raise VerilogError(f"{where}: the body has no port {port}")

            # timing checks
            if kind in CHECKS:
                slew = grid.REFERENCE[0]
                for table, edge in CONSTRAINTS.items():
                    if kind == "min_pulse_width":
                        value, sources = width(timing, table, where), [output]
                    else:
                        value, sources = delay(timing, table, where, (slew, slew)), related.split()
                    for source in sources:
                        edges = checks.setdefault((CHECKS[kind], output, source), {})
                        edges[edge] = max(value, edges.get(edge, value))
                continue

            # path delays
            data = None
            if kind == "rising_edge":
                if clocked is None or related != clocked[0]:
                    raise VerilogError(f"{where}: the cell has no ff group clocked on {related}")
                data = clocked[1]
            for edge, table in zip(EDGES[kind], ("cell_rise", "cell_fall")):
                value = delay(timing, table, where)
                for source in related.split():
                    edges = found.setdefault((source, output, data), {})
                    edges[edge] = max(value, edges.get(edge, value))

    # a flop without all of its groups
    if clocked is not None:
        clock, data = clocked
        wanted = {("setup", data, clock): "setup_rising", ("hold", data, clock): "hold_rising",
                  ("width", clock, clock): "min_pulse_width"}
        for key, kind in wanted.items():
            if key not in checks:
                raise VerilogError(f"{name}: no {kind} group on {key[1]}")
        if not any(source == clock and path_data == data for source, _, path_data in found):
            raise VerilogError(f"{name}: no rising_edge group related to {clock}")
    return found, checks


def ns(value):
    """A time at 1 ps, without a negative zero."""
    return f"{round(value, 3) + 0.0:.3f}"


def limits(name, checks):
    """The timing check lines of one cell."""
    lines = []
    for (check, pin, clock), edges in checks.items():
        where = f"{name} {clock} to {pin}"
        if check == "setup":
            hold = checks.get(("hold", pin, clock))
            if hold is None:
                raise VerilogError(f"{where}: a setup_rising group without a hold_rising group")
            for edge in ("posedge", "negedge"):
                lines.append(f"        $setuphold(posedge {clock}, {edge} {pin}, {ns(edges[edge])}, "
                             f"{ns(hold[edge])});")
        elif check == "hold" and ("setup", pin, clock) not in checks:
            raise VerilogError(f"{where}: a hold_rising group without a setup_rising group")
    for (check, pin, clock), edges in checks.items():
        if check != "width":
            continue
        for edge, level in (("posedge", "high"), ("negedge", "low")):
            if round(edges[edge], 3) <= 0:
                raise VerilogError(f"{name} {pin}: the {level} pulse width is {edges[edge]:.4f} ns, "
                                   "not above 0")
            lines.append(f"        $width({edge} {pin}, {ns(edges[edge])});")
    return lines


def paths(name, found, say):
    """The path delay lines of one cell."""
    lines = []
    for (pin, output, data), edges in found.items():
        if set(edges) == {"rise", "fall"}:
            order = ("rise", "fall")
        elif set(edges) == {"tz1", "tz0", "t0z", "t1z"}:
            edges.update(t01=edges["tz1"], t10=edges["tz0"])
            order = ("t01", "t10", "t0z", "tz1", "t1z", "tz0")
        else:
            raise VerilogError(f"{name} {pin} to {output}: delays {sorted(edges)} do not make one path")
        for edge in order:
            if edges[edge] < 0:
                say(f"{name} {pin} to {output}: {edge} is {edges[edge]:.4f} ns, written as 0")
        values = ", ".join(f"{max(edges[edge], 0.0):.3f}" for edge in order)
        if data is None:
            lines.append(f"        ({pin} => {output}) = ({values});")
        else:
            lines.append(f"        (posedge {pin} => ({output} +: {data})) = ({values});")
    return lines


def model(entry, body, liberty, cells, say):
    """The generated text of one cell."""
    name = entry["name"]
    path = Path(body) / f"{name}.v"
    try:
        source = path.read_text()
    except FileNotFoundError:
        raise VerilogError(f"{path}: no such file") from None
    if not re.search(rf"^\s*module\s+{name}\b", source, re.M):
        raise VerilogError(f"{path}: no module {name}")
    origin = f"Generated by {COMMAND} from {shown(path)} and {shown(liberty)}"
    if name not in cells:
        return f"// {origin}, without a specify block because the cell is not characterised yet; do not edit.\n" + source
    lines = source.split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip() == "endmodule"]
    if len(ends) != 1:
        raise VerilogError(f"{path}: {len(ends)} endmodule lines, not one")
    found, checks = timings(cells[name], set(PORT.findall(source)))
    block = ["    specify", *paths(name, found, say), *limits(name, checks), "    endspecify"]
    lines[ends[0]:ends[0]] = block
    return f"// {origin}; do not edit.\n" + "\n".join(lines)


def write(liberty=LIBERTY, out=OUT, body=BODY, say=print):
    """Every cell's model in out; returns the paths written."""
    liberty = Path(liberty)
    try:
        parsed = parse_liberty(liberty.read_text())
    except FileNotFoundError:
        raise VerilogError(f"{liberty}: no such file") from None
    except Exception as error:
        raise VerilogError(f"{liberty}: cannot parse: {error}") from None
    cells = {text(cell.args[0]): cell for cell in parsed.get_groups("cell")}

    # make every model before writing any, so that a failure leaves no mixed set behind
    models = {entry["name"]: model(entry, body, liberty, cells, say) for entry in library.cells()}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, source in models.items():
        path = out / f"{name}.v"
        path.write_text(source)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.split("\n")[0])
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        for path in write(args.liberty, args.out):
            print(f"wrote {path}")
    except (VerilogError, library.LibraryError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
