import re
import shutil
import subprocess
import sys

import pytest

from bitcalm import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import make_patterns  # noqa: E402

SIMULATE = ROOT / "tests" / "block" / "simulate.sh"
NETLIST = ROOT / "build" / "block" / "results" / "sky130hd" / "cfgreg16" / "base" / "6_final.v"


def simulate(testbench, folder, netlist=NETLIST):
    if not netlist.is_file():
        pytest.fail(f"{netlist} is not built; run make first")
    return subprocess.run([str(SIMULATE), str(testbench), str(netlist), str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_committed_patterns_are_the_generators():
    assert (ROOT / "tests" / "cases" / "cfgreg16_patterns.hex").read_text() == \
        make_patterns.text(make_patterns.patterns())


def test_patterns_hold_the_named_words():
    words = make_patterns.patterns()
    assert words[:2] == [0x0000, 0xFFFF]
    assert {1 << bit for bit in range(16)} <= set(words)
    assert {0xFFFF ^ (1 << bit) for bit in range(16)} <= set(words)
    assert {0x5555, 0xAAAA} <= set(words)
    assert len(words) == 2 + 32 + 2 + make_patterns.RANDOM_WORDS
    assert make_patterns.patterns() == words


def test_a_netlist_with_two_q_bits_swapped_fails_on_those_bits(tmp_path):
    copy = tmp_path / "tests" / "block" / "cfgreg16_tb.v"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "block" / "cfgreg16_tb.v", copy)
    patch = ROOT / "tests" / "faults" / "cfgreg16_tb_swap_q.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    done = simulate(copy, tmp_path / "run")
    assert done.returncode != 0
    failures = [line for line in done.stdout.splitlines() if line.startswith("FAIL")]
    assert failures
    assert all("q while" in line and line.endswith("at bits 1 0") for line in failures), failures[:3]
    assert re.search(r"^\d+ passed, [1-9]\d* failed$", done.stdout, re.M)


def test_a_missing_netlist_fails(tmp_path):
    done = subprocess.run([str(SIMULATE), "tests/block/cfgreg16_tb.v", str(tmp_path / "none.v"),
                           str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "no " in done.stderr


def test_a_netlist_that_does_not_load_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module cfgreg16 (clk);\n input clk;\n sky130_fd_sc_hd__inv_1 u (.A(clk), .Y(\n")
    done = simulate(ROOT / "tests" / "block" / "cfgreg16_tb.v", tmp_path / "run", broken)
    assert done.returncode != 0 and "do not compile" in done.stderr


def test_a_run_that_ends_early_fails(tmp_path):
    early = tmp_path / "cfgreg16_tb.v"
    early.write_text((ROOT / "tests" / "block" / "cfgreg16_tb.v").read_text().replace(
        "    initial begin\n", "    initial #100 $finish;\n    initial begin\n", 1))
    done = simulate(early, tmp_path / "run")
    assert done.returncode != 0 and "without its closing line" in done.stderr
