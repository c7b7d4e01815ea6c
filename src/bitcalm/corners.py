"""The corners of the specification and the model header that places a deck at one of them.

The corner table is the [[corner]] list of the locked limits file, so the characteriser, the
benches and the study decks run at the corners that the sign-off judges.
"""

import os
from dataclasses import dataclass
from pathlib import Path

from bitcalm import ROOT, tables

LIMITS = ROOT / "signoff" / "bitcalm.limits.toml"
MODELS = "libs.tech/combined/sky130.lib.spice"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def header(self, pdk_root=None, pdk=None):
        """The model, temperature and supply lines of a deck at this corner."""
        models = kit_path(MODELS, pdk_root, pdk)
        if not models.is_file():
            raise CornerError(f"no SKY130 models at {models}")
        return f".lib {models} {self.process}\n.temp {self.temp:g}\n.param vdd={self.vdd:g}\n"


def kit(pdk_root=None, pdk=None):
    """The kit's root folder and name, from $PDK_ROOT and $PDK where not given."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CornerError("PDK_ROOT is not set")
    return Path(pdk_root), pdk or os.environ.get("PDK", "sky130A")


def kit_path(relative, pdk_root=None, pdk=None):
    """A path inside the process kit."""
    pdk_root, pdk = kit(pdk_root, pdk)
    return pdk_root / pdk / relative


def load(path=None):
    path = Path(path or LIMITS)
    table = tables.read(path, CornerError)
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"{path}: corner {entry.get('name', '?')} needs name, process, vdd and temp") from None
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: a corner is listed twice")
    return corners


def pick(names, path=None):
    """The corners of the table with these names, in the order given; all of them for None."""
    table = {corner.name: corner for corner in load(path)}
    if names is None:
        return list(table.values())
    unknown = [name for name in names if name not in table]
    if unknown:
        raise CornerError(f"no corner {', '.join(unknown)} in the table (known: {', '.join(table)})")
    return [table[name] for name in names]
