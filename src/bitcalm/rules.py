from dataclasses import dataclass
from pathlib import Path

from bitcalm import ROOT, tables

GRID_NM = 5


class RuleError(Exception):
    pass


def nm(um):
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6:
        raise RuleError(f"{um} um is not a whole number of nm")
    return value


def _load(path):
    return tables.read(path, RuleError)


@dataclass(frozen=True)
class Band:
    bottom: int
    top: int


@dataclass(frozen=True)
class Edges:
    site_width: int
    row_height: int
    rail_width: int
    li1_rail_half: int
    nwell: Band
    nwell_overhang: int
    nsdm: Band
    psdm: Band
    hvtp: Band


def _band(table, key, path):
    try:
        bottom, top = table[key]["y"]
    except (KeyError, TypeError, ValueError):
        raise RuleError(f"{path}: [{key}] y must be a pair") from None
    return Band(nm(bottom), nm(top))


def load_edges(path=None):
    path = Path(path or ROOT / "rules" / "hd_edges.toml")
    table = _load(path)
    try:
        site = table["site"]
        vgnd = table["li1_rails"]["vgnd"]
        edges = Edges(
            site_width=nm(site["width"]),
            row_height=nm(site["height"]),
            rail_width=nm(table["rails"]["width"]),
            li1_rail_half=nm(vgnd[1]),
            nwell=_band(table, "nwell", path),
            nwell_overhang=nm(table["nwell"]["overhang"]),
            nsdm=_band(table, "nsdm", path),
            psdm=_band(table, "psdm", path),
            hvtp=_band(table, "hvtp", path),
        )
    except (KeyError, TypeError, IndexError) as error:
        raise RuleError(f"{path}: missing or malformed entry {error}") from None
    if nm(vgnd[0]) != -edges.li1_rail_half:
        raise RuleError(f"{path}: the VGND li1 rail is not centred on the cell edge")
    return edges


class Rules:
    """Rule values in nm, read as rules.poly.spacing; rules.name('poly', 'spacing') gives the rule name."""

    def __init__(self, table, path):
        self._table = table
        self._path = path
        for group, entries in table.items():
            values = {}
            for key, entry in entries.items():
                if not isinstance(entry, dict) or set(entry) != {"value", "rule"}:
                    raise RuleError(f"{path}: {group}.{key} needs a value and a rule name")
                if key == "min_area":
                    values[key] = entry["value"]
                else:
                    values[key] = nm(entry["value"])
            setattr(self, group, _Group(values))

    def name(self, group, key):
        return self._table[group][key]["rule"]


class _Group:
    def __init__(self, values):
        self.__dict__.update(values)


def load_rules(path=None):
    path = Path(path or ROOT / "rules" / "sky130_rules.toml")
    return Rules(_load(path), path)
