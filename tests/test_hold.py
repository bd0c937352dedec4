import json
import math
from pathlib import Path

import pytest

import fake_ngspice
from bocrin import hold, settle

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# the fake ngspice (tests/fake_ngspice.py) settles the array at 0.4 V; in batch mode it copies
# the held curves of tests/cases/hold
def fake_environment(tmp_path, monkeypatch, **options):
    copies = {f"hold_{node}_held.txt": CASES / "hold" / f"hold_{node}_held.txt"
              for node in ("q", "qb")}
    run = fake_ngspice.install(tmp_path, monkeypatch, copies=copies, **options)
    monkeypatch.chdir(ROOT)
    return run


def test_bench_known_answer(tmp_path, monkeypatch, capsys):
    run = fake_environment(tmp_path, monkeypatch)
    assert hold.main([]) == 0
    figures = fake_ngspice.printed(capsys.readouterr().out)
    # the lower of the Q and QB held curves of tests/cases/hold, as in test_ncurve
    assert figures["svnm_mv"] == pytest.approx(724.0, abs=1.0)
    assert figures["sinm_ua"] == pytest.approx(39.955, rel=0.005)
    # the currents taken to zero gmin, which the linear gmin current of the fake gives exactly
    assert figures["vgnd_sleep_mv"] == pytest.approx(400.0, abs=0.1)
    assert figures["vgnd_gmin_check_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["cell_voltage_v"] == pytest.approx(1.22, abs=1e-3)
    assert figures["weakest_split_v"] == pytest.approx(1.52 - 0.4, abs=2e-3)
    assert figures["dropped_points"] == 0
    assert 2 <= figures["array_trials"] <= settle.MAX_TRIALS
    assert "vgnd_settled_v" not in figures
    # the cell deck holds VGND at the array's level and both decks run at the corner's supply
    params = json.loads((run / "hold_cell_params.json").read_text())
    assert float(params["vgnd_hold"]) == pytest.approx(0.4, abs=1e-4)
    assert ".param vdd=1.62" in (run / "hold_cell.sp").read_text()
    assert ".param vdd=1.62" in (run / "hold_array.sp").read_text()


@pytest.mark.parametrize("scale", [0.5, 4.0])
def test_clamp_strength_moves_the_level(tmp_path, monkeypatch, capsys, scale):
    # a footer current scale times the array's at 0.4 V meets it 40 mV ln(scale) lower
    fake_environment(tmp_path, monkeypatch, scale=scale)
    assert hold.main([]) == 0
    figures = fake_ngspice.printed(capsys.readouterr().out)
    assert figures["vgnd_sleep_mv"] == pytest.approx(400.0 - 40.0 * math.log(scale), abs=0.1)


@pytest.mark.parametrize("fault", ["flip", "split"])
def test_trial_off_its_state_is_dropped(tmp_path, monkeypatch, capsys, fault):
    # a cell flipped, or every cell split past the cell voltage, as a fallback operating point
    # can leave them
    fake_environment(tmp_path, monkeypatch, **{fault: [settle.START]})
    assert hold.main([]) == 0
    figures = fake_ngspice.printed(capsys.readouterr().out)
    assert figures["dropped_points"] == 1
    assert figures["vgnd_sleep_mv"] == pytest.approx(400.0, abs=0.1)


@pytest.mark.parametrize("options, says", [
    (dict(bend=True), "differs by"),
    (dict(log="Error: bad type given for option gmin --"), "bad type"),
    (dict(exit_at_op=True), "ngspice exited"),
    (dict(missing=["xcol7.xcell2"]), "no operating point value for xcol7.xcell2.q"),
    (dict(status=1), "exited with 1"),
])
def test_bad_array_run_fails(tmp_path, monkeypatch, capsys, options, says):
    fake_environment(tmp_path, monkeypatch, **options)
    assert hold.main([]) == 1
    out = capsys.readouterr()
    assert says in out.err
    assert "svnm_mv" not in out.out


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hold.main([]) == 2


@pytest.mark.parametrize("flipped, expected", [(None, 1.2), ("xcol4.xcell9", -1.4)])
def test_weakest_split_signs_the_checkerboard(flipped, expected):
    values = {}
    for path, column, row in hold.CELLS:
        high = (column + row) % 2 == 1
        if path == flipped:
            high = not high
        values[f"{path}.q"], values[f"{path}.qb"] = (1.7, 0.3) if high else (0.3, 1.7)
    values["xswept.q"] = 0.5
    # the swept cell (column 15, row 15) stores 0: its split is QB - Q
    assert hold.weakest_split(values) == pytest.approx(expected, abs=1e-9)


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
