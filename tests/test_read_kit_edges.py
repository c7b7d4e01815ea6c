import importlib.util
import itertools
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "read_kit_edges.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd"
JUNK = bytes(range(256)) * 16

spec = importlib.util.spec_from_file_location("read_kit_edges", TOOL)
tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tool)


@pytest.fixture(scope="module")
def table():
    return tool.read_edges(PDK_ROOT, PDK)


@pytest.fixture(scope="module")
def small_gds(tmp_path_factory):
    kit = kdb.Layout()
    kit.read(str(KIT / "gds" / "sky130_fd_sc_hd.gds"))
    small = kdb.Layout()
    small.dbu = kit.dbu
    for name in tool.CELLS + ["sky130_fd_sc_hd__buf_1"]:
        small.create_cell(name).copy_tree(kit.cell(name))
    path = tmp_path_factory.mktemp("gds") / "small.gds"
    small.write(str(path))
    return path


def nm(um):
    return round(um * 1000)


def test_committed_table_is_current(table):
    assert (ROOT / "rules" / "hd_edges.toml").read_text() == tool.render(table)


def test_nwell_matches_magic_view(table):
    lines = (KIT / "mag" / "sky130_fd_sc_hd__inv_1.mag").read_text().splitlines()
    assert "magscale 1 2" in lines
    section = lines[lines.index("<< nwell >>") + 1:]
    rects = [line.split() for line in itertools.takewhile(lambda line: not line.startswith("<<"), section)]
    assert len(rects) == 1 and rects[0][0] == "rect"
    left, bottom, right, top = (5 * int(value) for value in rects[0][1:])
    bbox = next(line.split() for line in lines if line.startswith("string FIXED_BBOX"))
    width = 5 * int(bbox[4])

    assert [bottom, top] == [nm(value) for value in table["nwell"]["y"]]
    assert -left == nm(table["nwell"]["overhang"])
    assert right - width == nm(table["nwell"]["overhang"])


def test_small_gds_reads_like_kit(table, small_gds):
    assert tool.read_edges(PDK_ROOT, PDK, gds=small_gds) == table


def test_missing_gds_fails(tmp_path):
    with pytest.raises(tool.KitError, match="no such file"):
        tool.read_edges(PDK_ROOT, PDK, gds=tmp_path / "missing.gds")


def test_junk_gds_fails(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(JUNK)
    with pytest.raises(tool.KitError, match="unreadable GDS"):
        tool.read_edges(PDK_ROOT, PDK, gds=junk)


def test_truncated_gds_fails(tmp_path, small_gds):
    whole = small_gds.read_bytes()
    truncated = tmp_path / "truncated.gds"
    for data in [whole[:len(whole) // 2], whole[:-4]]:
        truncated.write_bytes(data)
        with pytest.raises(tool.KitError, match="unreadable GDS"):
            tool.read_edges(PDK_ROOT, PDK, gds=truncated)


def test_junk_lef_fails(tmp_path):
    junk = tmp_path / "junk.lef"
    junk.write_bytes(JUNK)
    with pytest.raises(tool.KitError, match="unreadable LEF"):
        tool.read_edges(PDK_ROOT, PDK, lef=junk)


def test_disagreeing_cells_fail(small_gds):
    cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]
    with pytest.raises(tool.KitError, match="psdm y disagrees"):
        tool.read_edges(PDK_ROOT, PDK, gds=small_gds, cells=cells)


def test_unknown_kit_fails():
    with pytest.raises(tool.KitError, match="no kit nokit"):
        tool.read_edges(PDK_ROOT, "nokit")


def test_cli_reports_missing_file(tmp_path):
    library = tmp_path / PDK / "libs.ref" / "sky130_fd_sc_hd"
    library.mkdir(parents=True)
    for kind in ["lef", "techlef"]:
        (library / kind).symlink_to(KIT / kind, target_is_directory=True)
    output = tmp_path / "edges.toml"

    command = [sys.executable, str(TOOL), "--pdk-root", str(tmp_path), "--pdk", PDK, "-o", str(output)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd.gds: no such file" in result.stderr
    assert not output.exists()
