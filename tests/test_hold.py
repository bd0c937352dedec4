import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from bocrin import hold

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# A stand-in for ngspice: for the array deck it copies sweeps of tests/cases/hold_bench and prints
# log, for the cell deck it copies the held curves of tests/cases/hold and records the level that
# it was given.
FAKE_NGSPICE = """#!{python}
import re, shutil, sys
from pathlib import Path
deck = Path(sys.argv[-1])
text = deck.read_text()
if "hold_array" in deck.name:
    print({log!r})
    for source, target in {files!r}:
        if source:
            shutil.copy(Path({bench!r}) / source, target)
else:
    level = re.search(r"^\\.param vgnd_hold=(.*)$", text, re.M).group(1)
    Path("level.txt").write_text(level)
    for node in ("q", "qb"):
        shutil.copy(Path({cases!r}) / f"hold_{{node}}_held.txt", f"hold_{{node}}_held.txt")
sys.exit({status})
"""

GMIN = ("1e-15", "1e-14", "1e-13")


def fake_environment(tmp_path, monkeypatch, coarse=None, fine=None,
                     log="No. of Data Rows : 7", status=0):
    """coarse and fine map a gmin to a case file, good_coarse_GMIN.txt and good_fine_GMIN.txt
    where not given."""
    files = []
    for gmin in GMIN[:2]:
        files.append(((coarse or {}).get(gmin, f"good_coarse_{gmin}.txt"),
                      f"hold_array_coarse_{gmin}.txt"))
    for gmin in GMIN:
        files.append(((fine or {}).get(gmin, f"good_fine_{gmin}.txt"),
                      f"hold_array_fine_{gmin}.txt"))
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, log=log, files=files,
                                        bench=str(CASES / "hold_bench"),
                                        cases=str(CASES / "hold"), status=status))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.chdir(ROOT)
    return run


def working_gmin_root(root=0.4, junctions=1000.0, slope=0.08):
    """Crossing of the case's current at gmin 1e-15, by bisection on the closed form."""
    lo, hi = 0.3, 0.5
    for _ in range(60):
        mid = (lo + hi) / 2
        current = 3e-12 * (np.exp((root - mid) / slope) - 1) - 1e-15 * junctions * mid
        lo, hi = (mid, hi) if current > 0 else (lo, mid)
    return lo


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


def test_bench_known_answer(tmp_path, monkeypatch, capsys):
    run = fake_environment(tmp_path, monkeypatch)
    assert hold.main([]) == 0
    figures = printed(capsys.readouterr().out)
    # the lower of the Q and QB held curves of tests/cases/hold, as in test_ncurve
    assert figures["svnm_mv"] == pytest.approx(724.0, abs=1.0)
    assert figures["sinm_ua"] == pytest.approx(39.955, rel=0.005)
    # the fine sweeps taken to zero gmin, which the linear gmin current of the cases gives exactly;
    # the level at gmin 1e-15 comes from the coarse sweep, linear between its 40 mV points
    assert figures["vgnd_sleep_mv"] == pytest.approx(400.0, abs=0.3)
    assert figures["vgnd_working_gmin_mv"] == pytest.approx(1e3 * working_gmin_root(), abs=3)
    assert figures["vgnd_gmin_check_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["cell_voltage_v"] == pytest.approx(1.22, abs=1e-3)
    assert figures["weakest_split_v"] == pytest.approx(1.62 - 1.5 * 0.4, abs=1e-3)
    assert figures["dropped_points"] == 0
    assert "vgnd_settled_v" not in figures
    # the cell deck holds VGND at the array's level and both decks run at the corner's supply
    assert float((run / "level.txt").read_text()) == pytest.approx(0.4, abs=3e-4)
    assert ".param vdd=1.62" in (run / "hold_cell.sp").read_text()
    assert ".param vdd=1.62" in (run / "hold_array.sp").read_text()


OUTSIDE = {gmin: f"outside_fine_{gmin}.txt" for gmin in GMIN}


@pytest.mark.parametrize("coarse, fine, says", [
    ({}, {"1e-13": "bent_fine_1e-13.txt"}, "differs by"),
    ({}, OUTSIDE, "does not cross zero"),
    ({gmin: f"beyond_coarse_{gmin}.txt" for gmin in GMIN[:2]}, {}, "does not cross zero"),
    ({gmin: f"twice_coarse_{gmin}.txt" for gmin in GMIN[:2]}, {}, "one downward zero"),
    ({"1e-15": "dropped_at_crossing_coarse_1e-15.txt"}, {}, "points dropped"),
    ({}, {"1e-15": "dropped_at_crossing_fine_1e-15.txt"}, "in its state"),
    ({}, {"1e-14": ""}, "no such file"),
    ({"1e-14": ""}, {}, "no such file"),
])
def test_bad_array_sweep_fails(tmp_path, monkeypatch, capsys, coarse, fine, says):
    fake_environment(tmp_path, monkeypatch, coarse=coarse, fine=fine)
    assert hold.main([]) == 1
    out = capsys.readouterr()
    assert says in out.err
    assert "svnm_mv" not in out.out


def test_fine_sweep_off_the_bracket_fails(tmp_path):
    # a fine sweep that does not span the coarse crossing: the coarse file's own crossing at
    # 0.3913 V lies outside a fine sweep built from 0.40 V upwards
    for gmin in GMIN[:2]:
        (tmp_path / f"hold_array_coarse_{gmin}.txt").write_text(
            (CASES / "hold_bench" / f"good_coarse_{gmin}.txt").read_text())
    lines = []
    for k in range(6):
        v = 0.36 + 0.004 * k
        lines.append(f" {v:.6e}  {3e-12 * (0.25 - k * 0.1):.6e}  {v:.6e}  1.0")
    for gmin in GMIN:
        (tmp_path / f"hold_array_fine_{gmin}.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(hold.HoldError, match="does not span"):
        hold.array_figures(tmp_path, 1.62)


def test_point_off_its_state_is_dropped(tmp_path, monkeypatch, capsys):
    fake_environment(tmp_path, monkeypatch, coarse={"1e-15": "flipped_coarse_1e-15.txt"})
    assert hold.main([]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["dropped_points"] == 1
    assert figures["vgnd_sleep_mv"] == pytest.approx(400.0, abs=0.3)
    assert figures["weakest_split_v"] == pytest.approx(1.62 - 1.5 * 0.4, abs=1e-3)


def test_garbled_sweep_fails(tmp_path):
    text = (CASES / "hold_bench" / "good_coarse_1e-15.txt").read_text().splitlines()
    text[7] = text[7].replace("e-", "x-", 1)
    (tmp_path / "hold_array_coarse_1e-15.txt").write_text("\n".join(text) + "\n")
    (tmp_path / "hold_array_coarse_1e-14.txt").write_text(
        (CASES / "hold_bench" / "good_coarse_1e-14.txt").read_text())
    for gmin in GMIN:
        (tmp_path / f"hold_array_fine_{gmin}.txt").write_text(
            (CASES / "hold_bench" / f"good_fine_{gmin}.txt").read_text())
    with pytest.raises(hold.wrdata.WrdataError):
        hold.array_figures(tmp_path, 1.62)


def test_error_line_fails(tmp_path, monkeypatch, capsys):
    fake_environment(tmp_path, monkeypatch, log="Error: bad type given for option gmin --")
    assert hold.main([]) == 1
    assert "bad type" in capsys.readouterr().err


def test_ngspice_failure_fails(tmp_path, monkeypatch, capsys):
    fake_environment(tmp_path, monkeypatch, status=1)
    assert hold.main([]) == 1
    assert "exited with 1" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hold.main([]) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_settled_level_known_answer(order):
    level = np.linspace(0.0, 0.8, 401)
    current = 3e-12 * (np.exp((0.25 - level) / 0.08) - 1)
    # a sweep given downwards is not a rising series and must fail
    if order < 0:
        with pytest.raises(hold.HoldError):
            hold.settled_level(level[::-1], current[::-1])
    else:
        assert hold.settled_level(level, current) == pytest.approx(0.25, abs=2e-4)


def test_rising_current_fails():
    level = np.linspace(0.0, 0.8, 401)
    current = -3e-12 * (np.exp((0.25 - level) / 0.08) - 1)
    with pytest.raises(hold.HoldError, match="downward"):
        hold.settled_level(level, current)


def test_deck_text_sets_one_param(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param vdd=1.8\n.param vgnd_hold=0\nR1 a 0 1\n.end\n")
    text = hold.deck_text(deck, "h.spice", "n.spice", {"vdd": 1.98, "vgnd_hold": 0.125})
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include h.spice", ".include n.spice"]
    assert ".param vdd=1.98" in lines and ".param vgnd_hold=0.125" in lines
    assert ".param vdd=1.8" not in lines


@pytest.mark.parametrize("body", ["* title\nR1 a 0 1\n", "* title\n.param vdd=1\n.param vdd=2\n",
                                  "R1 a 0 1\n.param vdd=1\n"])
def test_deck_text_bad_deck_fails(tmp_path, body):
    deck = tmp_path / "deck.sp"
    deck.write_text(body)
    with pytest.raises(hold.HoldError):
        hold.deck_text(deck, "h.spice", "n.spice", {"vdd": 1.8})
