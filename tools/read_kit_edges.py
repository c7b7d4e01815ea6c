#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb

LIBRARY = "sky130_fd_sc_hd"
SITE = "unithd"
CELLS = [
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__nor2_1",
    "sky130_fd_sc_hd__einvp_1",
]
LAYERS = {
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "met1": (68, 20),
}
IMPLANTS = ["nsdm", "psdm", "hvtp"]
GRID = 5


class KitError(Exception):
    pass


def kit_files(pdk_root, pdk):
    base = Path(pdk_root) / pdk / "libs.ref" / LIBRARY
    return {
        "lef": base / "lef" / f"{LIBRARY}.lef",
        "techlef": base / "techlef" / f"{LIBRARY}__nom.tlef",
        "gds": base / "gds" / f"{LIBRARY}.gds",
    }


def on_grid(nm, what):
    if nm % GRID:
        raise KitError(f"{what}: {nm / 1000} um is off the {GRID} nm grid")
    return nm


# lef

def lef_tokens(path):
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise KitError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: unreadable LEF ({error})") from None
    return re.sub(r"#[^\n]*", "", text).split()


def lef_block(tokens, keyword, name, path):
    for start in range(len(tokens) - 2):
        if tokens[start] == keyword and tokens[start + 1] == name and tokens[start + 2] != ";":
            for end in range(start + 2, len(tokens) - 1):
                if tokens[end] == "END" and tokens[end + 1] == name:
                    return tokens[start + 2:end]
            raise KitError(f"{path}: {keyword} {name} has no END")
    raise KitError(f"{path}: no {keyword} {name}")


def lef_statement(tokens, keyword, path):
    if keyword not in tokens:
        raise KitError(f"{path}: no {keyword} statement")
    start = tokens.index(keyword) + 1
    if ";" not in tokens[start:]:
        raise KitError(f"{path}: {keyword} statement has no ';'")
    return tokens[start:tokens.index(";", start)]


def lef_nm(text, path):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise KitError(f"{path}: unreadable LEF number {text!r}") from None
    if value != value.to_integral_value():
        raise KitError(f"{path}: {text} is finer than 1 nm")
    return int(value)


def lef_size(tokens, path):
    words = lef_statement(tokens, "SIZE", path)
    if len(words) != 3 or words[1] != "BY":
        raise KitError(f"{path}: unreadable SIZE {' '.join(words)}")
    return lef_nm(words[0], path), lef_nm(words[2], path)


def lef_rects(tokens, layer, path):
    rects = []
    current = None
    for index, token in enumerate(tokens):
        if token == "LAYER":
            current = tokens[index + 1]
        elif token == "RECT" and current == layer:
            words = tokens[index + 1:index + 5]
            if len(words) != 4 or tokens[index + 5:index + 6] != [";"]:
                raise KitError(f"{path}: unreadable RECT {' '.join(words)}")
            rects.append(tuple(lef_nm(word, path) for word in words))
    return rects


def read_site(path):
    block = lef_block(lef_tokens(path), "SITE", SITE, path)
    width, height = lef_size(block, path)
    return on_grid(width, "site width"), on_grid(height, "site height")


def read_macro(tokens, name, site, path):
    block = lef_block(tokens, "MACRO", name, path)
    origin = [lef_nm(word, path) for word in lef_statement(block, "ORIGIN", path)]
    if origin != [0, 0]:
        raise KitError(f"{path}: {name} has its origin off (0, 0)")
    if lef_statement(block, "SITE", path) != [SITE]:
        raise KitError(f"{path}: {name} is not placed on site {SITE}")
    width, height = lef_size(block, path)
    if height != site[1] or width % site[0]:
        raise KitError(f"{path}: {name} size {width / 1000} x {height / 1000} does not fit site {SITE}")

    rails = {}
    for pin in ["VGND", "VPWR"]:
        rects = lef_rects(lef_block(block, "PIN", pin, path), "met1", path)
        if len(rects) != 1:
            raise KitError(f"{path}: {name} {pin} has {len(rects)} met1 port rectangles, expected 1")
        left, bottom, right, top = rects[0]
        if (left, right) != (0, width):
            raise KitError(f"{path}: {name} {pin} rail does not span the cell width")
        rails[pin] = (on_grid(bottom, f"{name} {pin}"), on_grid(top, f"{name} {pin}"))
    return width, rails


# gds

def read_layout(path):
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"{path}: unreadable GDS ({error})") from None
    return layout


def cell_regions(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise KitError(f"{path}: no cell {name}")
    regions = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            raise KitError(f"{path}: {name} has no {layer} ({number}/{datatype})")
        regions[layer] = region
    return regions


def to_nm(layout, value, what):
    nm = value * layout.dbu * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise KitError(f"{what}: {nm / 1000} um is finer than 1 nm")
    return on_grid(round(nm), what)


def to_dbu(layout, nm):
    return round(nm / (layout.dbu * 1000))


def rectangle(layout, region, what):
    if region.count() != 1 or not region.is_box():
        raise KitError(f"{what} is not a single rectangle")
    box = region.bbox()
    return tuple(to_nm(layout, value, what) for value in (box.left, box.bottom, box.right, box.top))


def full_width_strip(layout, region, width, y, what):
    # The strip is where a horizontal line across the whole cell stays inside the
    # layer. Gaps are connected, so each one blocks exactly the y span of its box.
    width, level = to_dbu(layout, width), to_dbu(layout, y)
    extent = region.bbox()
    bottom, top = extent.bottom, extent.top
    gaps = kdb.Region(kdb.Box(0, bottom, width, top)) - region
    for gap in gaps.each():
        box = gap.bbox()
        if box.bottom < level < box.top:
            bottom = top = level
            break
        if box.top <= level:
            bottom = max(bottom, box.top)
        else:
            top = min(top, box.bottom)
    if not bottom <= level <= top or bottom == top:
        raise KitError(f"{what} has no full-width strip at y = {y / 1000} um")
    return to_nm(layout, bottom, what), to_nm(layout, top, what)


def read_cell(layout, name, width, height, path):
    regions = cell_regions(layout, name, path)
    edges = {}

    left, bottom, right, top = rectangle(layout, regions["nwell"], f"{name} nwell")
    if -left != right - width:
        raise KitError(f"{name} nwell reaches {-left / 1000} um left but {(right - width) / 1000} um right")
    edges["nwell"] = {"y": (bottom, top), "overhang": -left}

    for implant in IMPLANTS:
        left, bottom, right, top = rectangle(layout, regions[implant], f"{name} {implant}")
        if (left, right) != (0, width):
            raise KitError(f"{name} {implant} does not span the full cell width")
        edges[implant] = {"y": (bottom, top)}

    edges["li1_rails"] = {
        "vgnd": full_width_strip(layout, regions["li1"], width, 0, f"{name} li1"),
        "vpwr": full_width_strip(layout, regions["li1"], width, height, f"{name} li1"),
    }
    edges["met1_rails"] = {
        "vgnd": full_width_strip(layout, regions["met1"], width, 0, f"{name} met1"),
        "vpwr": full_width_strip(layout, regions["met1"], width, height, f"{name} met1"),
    }
    return edges


# table

def read_edges(pdk_root, pdk, *, lef=None, techlef=None, gds=None, cells=CELLS):
    if not (Path(pdk_root) / pdk).is_dir():
        raise KitError(f"no kit {pdk} under {pdk_root}")
    files = kit_files(pdk_root, pdk)
    lef = Path(lef or files["lef"])
    techlef = Path(techlef or files["techlef"])
    gds = Path(gds or files["gds"])

    site = read_site(techlef)
    tokens = lef_tokens(lef)
    macros = {name: read_macro(tokens, name, site, lef) for name in cells}
    layout = read_layout(gds)

    found = {}
    for name, (width, rails) in macros.items():
        edges = read_cell(layout, name, width, site[1], gds)
        if edges.pop("met1_rails") != {"vgnd": rails["VGND"], "vpwr": rails["VPWR"]}:
            raise KitError(f"{name} met1 rails in the GDS differ from the VGND/VPWR ports in the LEF")
        edges["rails"] = {"vgnd": rails["VGND"], "vpwr": rails["VPWR"]}
        found[name] = edges

    if not cells:
        raise KitError("no cells to read")
    first, *others = cells
    for name in others:
        for section, values in found[first].items():
            for key, value in values.items():
                if found[name][section][key] != value:
                    raise KitError(
                        f"{section} {key} disagrees: {first} has {um(value)}, {name} has {um(found[name][section][key])}"
                    )

    edges = found[first]
    vgnd, vpwr = edges["rails"]["vgnd"], edges["rails"]["vpwr"]
    if vgnd[1] - vgnd[0] != vpwr[1] - vpwr[0]:
        raise KitError(f"{first} VGND and VPWR rails differ in width")
    return {
        "source": {"kit": pdk, "library": LIBRARY, "cells": list(cells)},
        "site": {"name": SITE, "width": um(site[0]), "height": um(site[1])},
        "rails": {"layer": "met1", "width": um(vgnd[1] - vgnd[0]), "vgnd": um(vgnd), "vpwr": um(vpwr)},
        "li1_rails": {key: um(value) for key, value in edges["li1_rails"].items()},
        "nwell": {"y": um(edges["nwell"]["y"]), "overhang": um(edges["nwell"]["overhang"])},
        **{implant: {"y": um(edges[implant]["y"])} for implant in IMPLANTS},
    }


def um(nm):
    if isinstance(nm, tuple):
        return [um(value) for value in nm]
    return nm / 1000


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def render(table):
    lines = [
        f"# Generated by tools/read_kit_edges.py from the {table['source']['library']} LEF and GDS"
        f" of {table['source']['kit']}; do not edit."
    ]
    for section, values in table.items():
        if len(lines) > 1:
            lines.append("")
        lines.append(f"[{section}]")
        lines.extend(f"{key} = {toml_value(value)}" for key, value in values.items())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write the {LIBRARY} edge table as TOML.")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--pdk", default=os.environ.get("PDK"))
    parser.add_argument("-o", "--output", type=Path)
    args = parser.parse_args(argv)
    if not args.pdk_root or not args.pdk:
        parser.error("give --pdk-root and --pdk, or set PDK_ROOT and PDK")

    try:
        text = render(read_edges(args.pdk_root, args.pdk))
    except KitError as error:
        print(f"read_kit_edges: {error}", file=sys.stderr)
        return 1

    if args.output:
        args.output.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
