import subprocess

import pytest

from bitcalm import library
from bitcalm.char import verilog

# The reference slew 0.0531 lies half way along index_1 (u = 0.5) and the reference load 0.0035 a
# quarter of the way along index_2 (v = 0.25). PLANE then gives
# 0.375 * 0.1 + 0.375 * 0.3 + 0.125 * 0.2 + 0.125 * 0.4 = 0.225 ns.
SLEWS = "0.0031, 0.1031"
LOADS = "0.0025, 0.0065"
PLANE = [[0.1, 0.2], [0.3, 0.4]]


def flat(value):
    return [[value, value], [value, value]]


def table(name, values, slews=SLEWS):
    rows = ", ".join('"' + ", ".join(str(number) for number in row) + '"' for row in values)
    return f'{name} ("delay_template") {{ index_1 ("{slews}"); index_2 ("{LOADS}"); values ({rows}); }}'


def timing(pin, kind, sense, rise, fall, slews=SLEWS):
    tables = [table(name, values, slews) for name, values in (("cell_rise", rise), ("cell_fall", fall))
              if values is not None]
    return (f'timing () {{ related_pin : "{pin}"; timing_sense : {sense}; timing_type : {kind}; '
            + " ".join(tables) + " }")


def liberty(tmp_path, cell, output, groups):
    path = tmp_path / "one.lib"
    path.write_text(f'library ("one") {{ cell ("{cell}") {{ pin ("{output}") {{ direction : output; '
                    + "\n".join(groups) + " } } }\n")
    return path


def specify(out, cell):
    return [line.strip() for line in (out / f"{cell}.v").read_text().splitlines() if "=>" in line]


def test_bilinear_delay_at_reference(tmp_path):
    path = liberty(tmp_path, "bcr_mux2_1", "X", [
        timing("A0", "combinational", "positive_unate", PLANE, flat(0.5))])
    verilog.write(path, tmp_path / "out")
    assert specify(tmp_path / "out", "bcr_mux2_1") == ["(A0 => X) = (0.225, 0.500);"]


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_two_groups_take_the_greater(tmp_path, first, second):
    path = liberty(tmp_path, "bcr_mux2_1", "X", [
        timing("S", "combinational", "positive_unate", flat(first), flat(second)),
        timing("S", "combinational", "negative_unate", flat(second), flat(first))])
    verilog.write(path, tmp_path / "out")
    assert specify(tmp_path / "out", "bcr_mux2_1") == ["(S => X) = (0.300, 0.300);"]


def test_index_below_reference_fails(tmp_path):
    path = liberty(tmp_path, "bcr_mux2_1", "X", [
        timing("A0", "combinational", "positive_unate", PLANE, PLANE, slews="0.01, 0.053")])
    with pytest.raises(verilog.VerilogError, match="outside the index"):
        verilog.write(path, tmp_path / "out")


def test_missing_edge_fails(tmp_path):
    path = liberty(tmp_path, "bcr_mux2_1", "X", [
        timing("A0", "combinational", "positive_unate", PLANE, None)])
    with pytest.raises(verilog.VerilogError, match="cell_fall"):
        verilog.write(path, tmp_path / "out")


def test_pin_not_in_body_fails(tmp_path):
    path = liberty(tmp_path, "bcr_mux2_1", "X", [
        timing("B", "combinational", "positive_unate", PLANE, PLANE)])
    with pytest.raises(verilog.VerilogError, match="no port B"):
        verilog.write(path, tmp_path / "out")


def einvp(tmp_path, disable_rise):
    return liberty(tmp_path, "bcr_einvp_1", "Z", [
        'three_state : "!TE";',
        timing("A", "combinational", "negative_unate", flat(0.11), flat(0.05)),
        timing("TE", "three_state_enable", "positive_unate", flat(0.14), flat(0.06)),
        timing("TE", "three_state_disable", "negative_unate", flat(disable_rise), flat(0.09))])


def test_negative_disable_is_written_as_zero(tmp_path):
    said = []
    verilog.write(einvp(tmp_path, -0.02), tmp_path / "out", say=said.append)
    assert specify(tmp_path / "out", "bcr_einvp_1") == [
        "(A => Z) = (0.110, 0.050);", "(TE => Z) = (0.140, 0.060, 0.000, 0.140, 0.090, 0.060);"]
    assert len(said) == 1 and "t0z" in said[0] and "written as 0" in said[0]


def test_missing_liberty_fails(tmp_path, capsys):
    assert verilog.main(["--liberty", str(tmp_path / "none.lib"), "--out", str(tmp_path / "out")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_table_fails(tmp_path, capsys):
    path = liberty(tmp_path, "bcr_mux2_1", "X", [
        timing("A0", "combinational", "positive_unate", [[0.1, 0.2], [0.3]], PLANE)])
    assert verilog.main(["--liberty", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "shape" in capsys.readouterr().err


@pytest.mark.parametrize("cell", ["bcr_einvp_1", "bcr_mux2_1"])
def test_iverilog_accepts_every_model(tmp_path, cell):
    if cell == "bcr_einvp_1":
        path = einvp(tmp_path, 0.01)
    else:
        path = liberty(tmp_path, cell, "X", [
            timing(pin, "combinational", "positive_unate", PLANE, PLANE) for pin in ("A0", "A1", "S")])
    written = verilog.write(path, tmp_path / "out", say=lambda line: None)
    assert sorted(item.stem for item in written) == sorted(library.names())
    for item in written:
        for define in ([], ["-DUSE_POWER_PINS"]):
            run = subprocess.run(["iverilog", *define, "-o", "/dev/null", str(item)],
                                 capture_output=True, text=True)
            assert run.returncode == 0, run.stdout + run.stderr


# The constraint and width tables take SLEWS on every index, so the reference slew lies half way
# along each (u = v = 0.5) and a constraint is the mean of its four values.
def rows(values):
    return ", ".join('"' + ", ".join(str(number) for number in row) + '"' for row in values)


def checks(kind, rise, fall):
    tables = " ".join(f'{name} ("constraint_template") {{ index_1 ("{SLEWS}"); index_2 ("{SLEWS}"); '
                      f"values ({rows(values)}); }}"
                      for name, values in (("rise_constraint", rise), ("fall_constraint", fall)))
    return f'timing () {{ related_pin : "CLK"; timing_type : {kind}; {tables} }}'


def flop(tmp_path, cell="bcr_dfftg_1", hold_rise=flat(0.04), widths=SLEWS, hold=True):
    pulse = " ".join(f'{name} ("width_template") {{ index_1 ("{widths}"); values ({rows([values])}); }}'
                     for name, values in (("rise_constraint", [0.2, 0.4]), ("fall_constraint", [0.1, 0.3])))
    setup = checks("setup_rising", PLANE, [[0.2, 0.2], [0.4, 0.4]])
    holds = checks("hold_rising", hold_rise, [[-0.1, 0.0], [0.0, 0.02]]) if hold else ""
    clock = timing("CLK", "rising_edge", "non_unate", PLANE, [[0.2, 0.3], [0.4, 0.5]])
    path = tmp_path / "one.lib"
    path.write_text(
        f'library ("one") {{ cell ("{cell}") {{\n'
        'ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; }\n'
        f'pin ("CLK") {{ direction : input; clock : true; timing () {{ related_pin : "CLK"; '
        f"timing_type : min_pulse_width; {pulse} }} }}\n"
        f'pin ("D") {{ direction : input; {setup} {holds} }}\n'
        f'pin ("Q") {{ direction : output; function : "IQ"; {clock} }} }} }}\n')
    return path


def block(out, cell):
    lines = [line.strip() for line in (out / f"{cell}.v").read_text().splitlines()]
    return lines[lines.index("specify") + 1:lines.index("endspecify")]


def test_flop_paths_and_checks(tmp_path):
    verilog.write(flop(tmp_path), tmp_path / "out")
    assert block(tmp_path / "out", "bcr_dfftg_1") == [
        "(posedge CLK => (Q +: D)) = (0.225, 0.325);",
        "$setuphold(posedge CLK, posedge D, 0.250, 0.040);",
        "$setuphold(posedge CLK, negedge D, 0.300, -0.020);",
        "$width(posedge CLK, 0.300);",
        "$width(negedge CLK, 0.200);"]


def test_negative_hold_is_kept(tmp_path):
    verilog.write(flop(tmp_path, hold_rise=[[-0.1, -0.06], [-0.04, 0.0]]), tmp_path / "out")
    assert "$setuphold(posedge CLK, posedge D, 0.250, -0.050);" in block(tmp_path / "out", "bcr_dfftg_1")


def test_width_index_below_reference_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="min_pulse_width.*outside the index"):
        verilog.write(flop(tmp_path, widths="0.01, 0.053"), tmp_path / "out")


def test_missing_hold_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no hold_rising group"):
        verilog.write(flop(tmp_path, hold=False), tmp_path / "out")


@pytest.mark.parametrize("cell", ["bcr_dfftg_1", "bcr_dffcg_1"])
def test_iverilog_accepts_flop(tmp_path, cell):
    verilog.write(flop(tmp_path, cell), tmp_path / "out")
    for define in ([], ["-DUSE_POWER_PINS"]):
        run = subprocess.run(["iverilog", *define, "-o", "/dev/null", str(tmp_path / "out" / f"{cell}.v")],
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
