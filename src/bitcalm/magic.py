import os
import re
import subprocess
from pathlib import Path

from bitcalm import ROOT

SCRIPTS = ROOT / "magic"
TIMEOUT = 300


class MagicError(Exception):
    pass


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}")
    return path


def run(script, workdir, env, command="magic", expect=()):
    """Runs a Tcl script in batch Magic; fails on a non-zero exit or a missing output file."""
    for path in expect:
        Path(path).unlink(missing_ok=True)
    try:
        done = subprocess.run(
            [command, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
            cwd=workdir, env={**os.environ, **env}, capture_output=True, text=True,
            timeout=TIMEOUT, stdin=subprocess.DEVNULL,
        )
    except FileNotFoundError:
        raise MagicError(f"{command}: not found") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"{command} {script}: no answer after {TIMEOUT} s") from None
    if done.returncode != 0:
        raise MagicError(f"{command} {script}: exit {done.returncode}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    for path in expect:
        if not Path(path).is_file() or Path(path).stat().st_size == 0:
            raise MagicError(f"{command} {script}: wrote no {path}\n{done.stdout[-2000:]}")
    return done.stdout


def write_views(mag, gds, lef, command="magic"):
    mag, gds, lef = Path(mag).resolve(), Path(gds).resolve(), Path(lef).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    env = {"BITCALM_CELL": mag.stem, "BITCALM_GDS": str(gds), "BITCALM_LEF": str(lef)}
    run(SCRIPTS / "views.tcl", mag.parent, env, command, expect=(gds, lef))


def drc(mag, command="magic"):
    """Magic's full-rule DRC errors by rule, as {rule: [boxes in um]}."""
    mag = Path(mag).resolve()
    out = run(SCRIPTS / "drc.tcl", mag.parent, {"BITCALM_CELL": mag.stem}, command)
    total = re.search(r"^bitcalm drc total = (\d+)$", out, re.M)
    if not total:
        raise MagicError(f"{mag.name}: Magic printed no DRC count\n{out[-2000:]}")
    rules, current = {}, None
    for line in out.splitlines():
        if line.startswith("bitcalm drc rule = "):
            current = line.split(" = ", 1)[1].split(" ", 1)[1]
            rules[current] = []
        elif line.startswith("bitcalm drc box = "):
            box = [int(v) * 0.005 for v in line.split(" = ", 1)[1].split()]
            rules[current].append(box)
    if sum(len(b) for b in rules.values()) < int(total.group(1)):
        raise MagicError(f"{mag.name}: the DRC count and the listed boxes disagree")
    return rules
