"""What the characteriser takes from the kit's Liberty: thresholds, units and the load index of
the nearest hd cell's delay tables."""

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from bitcalm import corners

LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
TYPICAL = "tt_025C_1v80"
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
CELL = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', re.M)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    def ramp(self, slew):
        """The 0 to 100% time of a straight ramp whose Liberty transition is slew."""
        return slew / self.derate / ((self.upper_rise - self.lower_rise) / 100)


def path(corner=TYPICAL, pdk_root=None, pdk=None):
    return corners.kit_path(LIBERTY.format(corner=corner), pdk_root, pdk)


def cut(text, cells):
    """The library's header and the named cells, without the other cells, so that the parser
    reads a few groups rather than the whole kit."""
    starts = [(match.start(), match.group(1)) for match in CELL.finditer(text)]
    if not starts:
        raise KitError("no cell groups")
    header = text[:starts[0][0]]
    kept = []
    for start, name in starts:
        if name not in cells:
            continue
        depth = 0
        for index in range(text.index("{", start), len(text)):
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
                if depth == 0:
                    kept.append(text[start:index + 1])
                    break
        else:
            raise KitError(f"cell {name} is not closed")
    missing = set(cells) - {name for _, name in starts}
    if missing:
        raise KitError(f"no cell {', '.join(sorted(missing))}")
    return header + "\n".join(kept) + "\n}\n"


def read(source, cells):
    """The parsed header and cells of a Liberty file."""
    source = Path(source)
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise KitError(f"{source}: no such file") from None
    try:
        return parse_liberty(cut(text, cells))
    except KitError as error:
        raise KitError(f"{source}: {error}") from None
    except Exception as error:
        raise KitError(f"{source}: cannot parse: {error}") from None


def thresholds(library):
    values = []
    for name in THRESHOLDS:
        try:
            values.append(float(library[name]))
        except (KeyError, TypeError, ValueError):
            raise KitError(f"the library header has no numeric {name}") from None
    found = Thresholds(*values)
    if found.upper_rise - found.lower_rise != found.upper_fall - found.lower_fall:
        raise KitError("rising and falling slew thresholds span different shares of the swing")
    return found


def index(group, name):
    """One index of a table group, as a rising list of floats."""
    try:
        array = group.get_array(name)
    except Exception:
        raise KitError(f"{group.group_name} has no readable {name}") from None
    values = [float(value) for value in array.flatten()] if array is not None else []
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise KitError(f"{group.group_name} {name} is not a rising list: {values}")
    return values


def loads(library, cell):
    """The load index (pF) of the cell's first delay table."""
    groups = library.get_groups("cell", cell)
    if not groups:
        raise KitError(f"no cell {cell}")
    if len(groups) > 1:
        raise KitError(f"{len(groups)} cells named {cell}")
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            tables = timing.get_groups("cell_rise") or timing.get_groups("cell_fall")
            if tables:
                return index(tables[0], "index_2")
    raise KitError(f"{cell} has no delay table")
