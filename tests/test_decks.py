import stat

import pytest

from bitcalm import corners
from bitcalm.studies import decks

TT = corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SS = corners.Corner("ss_100C_1v60", "ss", 1.6, 100.0)

BODY = """probe deck
* corners: ss_100C_1v60
.include build/extracted/bcr_einvp_1.spice
.include $PDK_ROOT/$PDK/libs.ref/cells.spice
v1 a 0 {vdd}
.control
echo "v = 1"
.endc
.end
"""


@pytest.fixture
def kit(tmp_path):
    models = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    return tmp_path / "kit"


def test_place_puts_the_corner_after_the_title(kit, tmp_path):
    text = decks.place(BODY, SS, root=tmp_path / "repo", pdk_root=kit, pdk="sky130A").splitlines()
    assert text[0] == "probe deck"
    assert text[1:4] == [f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice ss", ".temp 100", ".param vdd=1.6"]
    assert f".include {tmp_path}/repo/build/extracted/bcr_einvp_1.spice" in text
    assert f".include {kit}/sky130A/libs.ref/cells.spice" in text


@pytest.mark.parametrize("line", [".lib /kit/sky130.lib.spice tt", ".temp 27", ".param vdd=1.8", ".LIB x tt",
                                  "  .param  vdd = 1.6"])
def test_a_deck_that_places_itself_fails(kit, line):
    with pytest.raises(decks.DeckError, match="places the deck at a corner itself"):
        decks.place(f"title\n{line}\n.end\n", TT, pdk_root=kit, pdk="sky130A")


@pytest.mark.parametrize("text", ["", "\n.end\n", ".include x.spice\n.end\n"])
def test_a_deck_without_title_fails(kit, text):
    with pytest.raises(decks.DeckError, match="title"):
        decks.place(text, TT, pdk_root=kit, pdk="sky130A")


def test_kit_path_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(decks.DeckError, match="PDK_ROOT"):
        decks.expand_kit(".include $PDK_ROOT/x.spice\n")


def test_cdl_include_becomes_subcircuit_instances(kit, tmp_path):
    cdl = tmp_path / "repo" / "cdl" / "cell.cdl"
    cdl.parent.mkdir(parents=True)
    cdl.write_text(".SUBCKT cell A Y VGND VPWR\nMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                   "mp1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15\n.ENDS\n")
    folder = tmp_path / "run"
    text = decks.place("title\n.include cdl/cell.cdl\n.end\n", TT, root=tmp_path / "repo", pdk_root=kit,
                       pdk="sky130A", folder=folder)
    assert f".include {folder}/cell.spice" in text
    converted = (folder / "cell.spice").read_text().splitlines()
    assert converted[1].startswith("XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8")
    assert converted[2].startswith("Xmp1 ")
    assert converted[0] == ".SUBCKT cell A Y VGND VPWR"


def test_missing_cdl_fails(kit, tmp_path):
    with pytest.raises(decks.DeckError, match="no such schematic"):
        decks.place("title\n.include cdl/none.cdl\n.end\n", TT, root=tmp_path, pdk_root=kit, pdk="sky130A",
                    folder=tmp_path / "run")


def test_own_corners_limit_the_plan(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(BODY)
    assert [c.name for _, c in decks.plan([deck])] == ["ss_100C_1v60"]
    assert [c.name for _, c in decks.plan([deck], ["ss_100C_1v60"])] == ["ss_100C_1v60"]
    with pytest.raises(decks.DeckError, match="written for ss_100C_1v60, not tt_025C_1v80"):
        decks.plan([deck], ["tt_025C_1v80", "ss_100C_1v60"])
    deck.write_text(BODY.replace("* corners: ss_100C_1v60\n", ""))
    assert [c.name for _, c in decks.plan([deck], ["ss_n40C_1v60", "tt_025C_1v80"])] == ["ss_n40C_1v60", "tt_025C_1v80"]
    assert [c.name for _, c in decks.plan([deck])] == ["tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60"]


def test_plan_rejects_a_missing_deck_and_an_unknown_corner(tmp_path):
    with pytest.raises(decks.DeckError, match="no such deck"):
        decks.plan([tmp_path / "none.sp"])
    deck = tmp_path / "deck.sp"
    deck.write_text(BODY.replace("ss_100C_1v60", "nokit_corner"))
    with pytest.raises(corners.CornerError, match="no corner nokit_corner"):
        decks.plan([deck])


def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_each_run_has_its_own_folder(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("PDK", "sky130A")
    deck = tmp_path / "deck.sp"
    deck.write_text(BODY)
    command = fake_ngspice(tmp_path, "echo ran")
    out = tmp_path / "out"
    assert decks.run_one(deck, SS, out, command) == "ran\n"
    assert decks.run_one(deck, TT, out, command) == "ran\n"
    ss_deck = (out / "deck" / "ss_100C_1v60" / "deck.sp").read_text()
    tt_deck = (out / "deck" / "tt_025C_1v80" / "deck.sp").read_text()
    assert ".temp 100" in ss_deck and ".temp 25" in tt_deck
    assert "set num_threads=1" in ss_deck


def test_a_failed_run_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit))
    deck = tmp_path / "deck.sp"
    deck.write_text(BODY)
    with pytest.raises(decks.spice.SpiceError, match="exit 1"):
        decks.run_one(deck, SS, tmp_path / "out", fake_ngspice(tmp_path, "exit 1"))


def test_real_run_takes_the_corner_supply_and_temperature(tmp_path):
    # 1 mA into 1 kohm with a linear coefficient of 1e-3 per kelvin from 27 C: 0.933 V at -40 C
    # and 0.998 V at 25 C
    deck = tmp_path / "probe.sp"
    deck.write_text("""corner probe
.csparam vdd={vdd}
v1 a 0 {vdd}
i1 0 b 1m
r1 b 0 1k tc1=1e-3
.control
op
echo "bitcalm va = $&v(a)"
echo "bitcalm vb = $&v(b)"
.endc
.end
""")
    from bitcalm import spice
    hand = {"ss_n40C_1v60": 0.933, "tt_025C_1v80": 0.998}
    for corner in corners.pick(list(hand)):
        figures = spice.parse(decks.run_one(deck, corner, tmp_path / "out"), ["va", "vb"])
        assert figures["va"] == pytest.approx(corner.vdd)
        assert figures["vb"] == pytest.approx(hand[corner.name], abs=1e-4)
