import os
import re
import subprocess

import pytest

from bitcalm import ROOT, corners, mapping

LIBRARY = ROOT / "lib" / "bitcalm_tt_025C_1v80.lib"


def kit_liberty():
    return corners.kit_path("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def without(cell, folder):
    """A copy of the library's typical Liberty with one cell group left out."""
    text = LIBRARY.read_text()
    start = text.index(f'    cell ("{cell}")')
    following = text.find("\n    cell (", start)
    end = following + 1 if following >= 0 else text.rindex("\n}") + 1
    path = folder / f"without_{cell}.lib"
    path.write_text(text[:start] + text[end:])
    return path


def synthesise(library, folder):
    netlist = folder / "mapped.v"
    env = {**os.environ, "BITCALM_LIBERTY": str(library), "KIT_LIBERTY": str(kit_liberty()),
           "MAPPED": str(netlist)}
    done = subprocess.run(["yosys", "-q", "-c", "block/synth.tcl"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise mapping.MappingError(f"yosys failed: {done.stderr[-2000:]}")
    return netlist.read_text()


def test_the_mapping_has_every_library_cell_of_the_stage(tmp_path):
    counts = mapping.check(synthesise(LIBRARY, tmp_path), [LIBRARY, kit_liberty()])
    assert {cell: counts[cell] for cell in mapping.EXPECTED} == mapping.EXPECTED


@pytest.mark.parametrize("cell", ["bcr_dffcg_1", "bcr_mux2_1"])
def test_a_mapping_with_a_cell_left_out_of_the_liberty_fails(tmp_path, cell):
    library = without(cell, tmp_path)
    assert f'cell ("{cell}")' not in library.read_text()
    with pytest.raises(mapping.MappingError):
        mapping.check(synthesise(library, tmp_path), [library, kit_liberty()])


NETLIST = """module cfgreg16 (clk, rdata);
  input clk;
  output [3:0] rdata;
{cells}
endmodule
"""


def netlist(counts, extra=""):
    lines = []
    for cell, count in counts.items():
        for index in range(count):
            if cell == "bcr_einvp_1":
                lines.append(f"  {cell} e{index} (.A(a), .TE(t), .Z(\\rdata[{index % 4}] ));")
            else:
                lines.append(f"  {cell} {cell}_{index} (.A(a), .Y(b));")
    return NETLIST.format(cells="\n".join(lines) + extra)


def liberty(tmp_path, cells):
    path = tmp_path / "cells.lib"
    path.write_text("library (x) {\n" + "".join(f'  cell ("{cell}") {{ }}\n' for cell in cells) + "}\n")
    return path


def test_hand_written_netlist_passes(tmp_path):
    counts = mapping.check(netlist(mapping.EXPECTED), [liberty(tmp_path, mapping.EXPECTED)])
    assert counts["bcr_einvp_1"] == 16


@pytest.mark.parametrize("cell, change", [("bcr_mux2_1", -1), ("bcr_mux2_1", 1), ("bcr_dfftg_1", -1)])
def test_a_count_one_off_fails(tmp_path, cell, change):
    counts = dict(mapping.EXPECTED, **{cell: mapping.EXPECTED[cell] + change})
    with pytest.raises(mapping.MappingError, match=f"{cell}: {counts[cell]} instead of"):
        mapping.check(netlist(counts), [liberty(tmp_path, mapping.EXPECTED)])


def test_a_fifth_driver_on_an_rdata_bit_fails(tmp_path):
    extra = "\n  sky130_fd_sc_hd__buf_1 stray (.A(a), .X(\\rdata[2] ));"
    cells = list(mapping.EXPECTED) + ["sky130_fd_sc_hd__buf_1"]
    with pytest.raises(mapping.MappingError, match=r"rdata\[2\] is driven by"):
        mapping.check(netlist(mapping.EXPECTED, extra), [liberty(tmp_path, cells)])


def test_a_cell_that_no_liberty_defines_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no Liberty defines: bcr_mux2_1"):
        mapping.check(netlist(mapping.EXPECTED), [liberty(tmp_path, set(mapping.EXPECTED) - {"bcr_mux2_1"})])


@pytest.mark.parametrize("text, says", [
    ("", "0 modules"),
    ("module a;\nendmodule\nmodule b;\nendmodule\n", "2 modules"),
    ("module a;\n  bcr_mux2_1 m (.A(x)\nendmodule\n", "not closed"),
    ("module a;\nendmodule\n", "no cell"),
])
def test_a_garbled_netlist_fails(tmp_path, text, says):
    with pytest.raises(mapping.MappingError, match=says):
        mapping.check(text, [liberty(tmp_path, mapping.EXPECTED)])


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no such Liberty"):
        mapping.check(netlist(mapping.EXPECTED), [tmp_path / "none.lib"])


def test_the_block_clock_is_ten_nanoseconds():
    sdc = (ROOT / "block" / "constraint.sdc").read_text()
    clocks = re.findall(r"create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)\s+\[get_ports\s+(\S+)\]", sdc)
    assert clocks == [("clk", "10.0", "clk")]
