from pathlib import Path

from bitcalm import ROOT, tables

REQUIRED = {"name", "stage", "function", "nearest", "sites", "inputs", "outputs", "arcs", "loads"}


class LibraryError(Exception):
    pass


def cells(path=None):
    path = Path(path or ROOT / "library.toml")
    table = tables.read(path, LibraryError)
    entries = table.get("cell")
    if not entries:
        raise LibraryError(f"{path}: no [[cell]] entries")
    seen = set()
    for entry in entries:
        missing = REQUIRED - set(entry)
        if missing:
            raise LibraryError(f"{path}: {entry.get('name', '?')} lacks {sorted(missing)}")
        if entry["name"] in seen:
            raise LibraryError(f"{path}: {entry['name']} is listed twice")
        seen.add(entry["name"])
    return entries


def names(path=None):
    return [entry["name"] for entry in cells(path)]
