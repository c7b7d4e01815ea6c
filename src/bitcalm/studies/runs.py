"""Where a study runs one corner: on its own, or as a command bench of `signoff run`."""

from dataclasses import dataclass
from pathlib import Path

from bitcalm import corners


class StudyError(Exception):
    pass


@dataclass
class Place:
    corner: str
    vdd: float
    header: str          # model lines, or an include of the sign-off's header
    netlist: Path        # the extracted bcr_dffcg_1
    folder: Path


def from_signoff(environ):
    """The place that `signoff run` gives a command bench, whose netlist holds the cell under a
    planted fault too."""
    try:
        return Place(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]),
                     f".include {environ['SIGNOFF_HEADER']}", Path(environ["SIGNOFF_NETLIST"]),
                     Path(environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise StudyError(f"signoff did not set {error.args[0]}") from None
    except ValueError:
        raise StudyError(f"SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']!r}") from None


def own(corner, netlist, out):
    """A run of our own at a corner of the table, in out/CORNER."""
    return Place(corner.name, corner.vdd, corner.header(), Path(netlist), Path(out) / corner.name)


def places(environ, names, netlist, out):
    """The sign-off's one place where it runs the study, else one of our own at each corner
    named (every corner for None)."""
    if "SIGNOFF_CORNER" in environ:
        return [from_signoff(environ)]
    return [own(corner, netlist, out) for corner in corners.pick(names)]


def report(found):
    """The figures as `name = value` lines, as the sign-off reads them."""
    return "".join(f"{key} = {value:.6g}\n" if isinstance(value, float) else f"{key} = {value}\n"
                   for key, value in found.items())
