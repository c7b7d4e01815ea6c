import stat

import pytest

from bitcalm import spice

DECK = """* probe
.control
echo "bitcalm v = 1"
.endc
.end
"""


def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_parse_reads_each_figure():
    text = "noise\nbitcalm tpd = 1.5e-11\nbitcalm e_rise = -2\n"
    assert spice.parse(text, ["tpd", "e_rise"]) == {"tpd": 1.5e-11, "e_rise": -2.0}


@pytest.mark.parametrize("text, match", [
    ("bitcalm tpd = 1\n", "missing figures: slew"),
    ("bitcalm tpd = 1\nbitcalm slew = 2\nbitcalm tpd = 1\n", "tpd printed twice"),
    ("bitcalm tpd = 1\nbitcalm slew = failed\n", "not a number"),
    ("bitcalm tpd = 1\nbitcalm slew = 2\nbitcalm slew\n", "unparsable"),
    ("bitcalm tpd = 1\nbitcalm slew = 2\nbitcalm other = 3\n", "nobody asked for: other"),
    ("", "missing figures: tpd, slew"),
])
def test_parse_rejects_a_missing_repeated_or_garbled_line(text, match):
    with pytest.raises(spice.SpiceError, match=match):
        spice.parse(text, ["tpd", "slew"])


def test_single_thread_goes_first_in_control():
    lines = spice.single_thread(DECK).splitlines()
    assert lines[1:3] == [".control", "set num_threads=1"]


def test_deck_without_control_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no .control"):
        spice.run("* probe\n.end\n", tmp_path, ["v"])


def test_nonzero_exit_fails(tmp_path):
    command = fake_ngspice(tmp_path, "echo 'bitcalm v = 1'; exit 1")
    with pytest.raises(spice.SpiceError, match="exit 1"):
        spice.run(DECK, tmp_path / "run", ["v"], command)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.run(DECK, tmp_path, ["v"], "no-such-ngspice-binary")


def test_fake_run_returns_figures(tmp_path):
    command = fake_ngspice(tmp_path, "echo 'bitcalm v = 0.5'")
    assert spice.run(DECK, tmp_path / "run", ["v"], command) == {"v": 0.5}
    assert "set num_threads=1" in (tmp_path / "run" / "deck.sp").read_text()


def test_real_ngspice_divider_against_hand_value(tmp_path):
    # 1.8 V over 1 kohm and 3 kohm: 1.35 V at the middle, 0.45 mA through both
    deck = """* divider
v1 top 0 1.8
r1 top mid 1k
r2 mid 0 3k
.control
op
echo "bitcalm mid = $&v(mid)"
echo "bitcalm i = $&v1#branch"
.endc
.end
"""
    figures = spice.run(deck, tmp_path, ["mid", "i"])
    assert figures["mid"] == pytest.approx(1.35, rel=1e-6)
    assert figures["i"] == pytest.approx(-0.45e-3, rel=1e-6)


def test_real_ngspice_failed_measurement_fails(tmp_path):
    deck = """* a measurement that finds no crossing
v1 a 0 1
r1 a 0 1k
.control
tran 1n 10n
meas tran t_cross when v(a)=5
echo "bitcalm t = $&t_cross"
.endc
.end
"""
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, ["t"])


SESSION = """session test
.param r=1k
v1 a 0 1
r1 a 0 {r}
.end
"""


def test_session_takes_one_batch_after_another(tmp_path):
    batch = lambda r: [f"alterparam r={r}", "reset", "op", "let current = -i(v1)", 'echo "bitcalm current = $&current"']
    with spice.Session(SESSION, tmp_path) as session:
        first = session.send(batch(1e3), ["current"])
        second = session.send(batch(2e3), ["current"])
    assert first["current"] == pytest.approx(1e-3)
    assert second["current"] == pytest.approx(0.5e-3)


def test_session_batch_with_a_failed_measure_fails(tmp_path):
    with spice.Session(SESSION, tmp_path) as session:
        with pytest.raises(spice.SpiceError, match="unparsable line"):
            session.send(["tran 1n 10n", "meas tran late when v(a)=5 rise=1", 'echo "bitcalm late = $&late"'],
                         ["late"])


def test_session_that_ends_early_fails(tmp_path):
    with spice.Session(SESSION, tmp_path) as session:
        with pytest.raises(spice.SpiceError, match="ended"):
            session.send(["quit"], [])


def test_session_without_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.Session(SESSION, tmp_path, command="no-such-ngspice")
