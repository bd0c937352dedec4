import json
import shutil
from pathlib import Path

import numpy as np
import pytest

import fake_ngspice
from bocrin import wake, wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CYCLE = CASES / "wake" / "cycle"
VDD = 1.8
NS = 1e-9


def measure(prefix=CYCLE, polarity=1, vdd=VDD, held=0.3):
    return wake.measure_cycle(str(prefix), polarity, 40 * NS, 15, vdd, held)


PARTS = ("wave", "start", "cells")


def copy_cycle(tmp_path, name="cycle"):
    for part in PARTS:
        shutil.copy(f"{CYCLE}_{part}.txt", tmp_path / f"{name}_{part}.txt")
    return tmp_path / name


def edit_wave(prefix, vector, change):
    """Apply change(time, value) to one vector: 0 SLEEP, 1 VGND, 2 footer gate, 3.. Q0.."""
    path = Path(f"{prefix}_wave.txt")
    data = wrdata.read(path)
    data[:, 2 * vector + 1] = change(data[:, 2 * vector], data[:, 2 * vector + 1])
    np.savetxt(path, data, fmt="%.6g")


# cycle_*.txt: SLEEP falls through 0.9 V at 20.1 ns, the footer gate rises through it at 21.2 ns
# and VGND falls from 0.3 V to 50 mV at 23.7 ns. Q3 sits at mid-rail at the read; cell 17 is
# flipped and cell 40 is split by only 0.6 V at the end. At the start cell 33 is metastable and
# cell 50 is split by 1.0 V of a cell voltage of 1.5 V.
def test_known_cycle():
    cycle = measure()
    assert cycle.wake == pytest.approx(2.5 * NS, abs=1e-15)
    assert cycle.read_correct == 15
    assert cycle.retained == 254
    assert cycle.started == 255
    # the 20 mV bump after SLEEP falls is not drift
    assert cycle.drift == pytest.approx(2e-3, abs=1e-9)


def test_other_polarity_reads_and_keeps_the_inverse():
    cycle = measure(polarity=0)
    assert cycle.read_correct == 0
    assert cycle.retained == 1
    assert cycle.started == 0


def test_stored_bit():
    assert [wake.stored_bit(column, 0, 1) for column in range(4)] == [0, 1, 0, 1]
    assert [wake.stored_bit(0, row, 1) for row in range(4)] == [0, 1, 0, 1]
    assert [wake.stored_bit(column, 3, 0) for column in range(4)] == [0, 1, 0, 1]


def test_drift_is_taken_from_the_held_level():
    # 1.2 mV at the start, 0.8 mV after the 2 mV step at 12 ns
    assert measure(held=0.3012).drift == pytest.approx(1.2e-3, abs=1e-9)
    # 3.5 mV at 12 ns
    assert measure(held=0.2985).drift == pytest.approx(3.5e-3, abs=1e-9)


def test_start_state_counts_every_cell(tmp_path):
    prefix = copy_cycle(tmp_path)
    data = wrdata.read(f"{prefix}_start.txt")
    # cell 50 down to a split of 0.85 V, under 0.6 of the cell voltage; cell 200 flipped
    data[50, 1] = 1.15
    data[200, [1, 3]] = data[200, [3, 1]]
    np.savetxt(f"{prefix}_start.txt", data)
    assert measure(prefix).started == 253
    assert measure(prefix, polarity=0).started == 1


def test_vgnd_already_down_gives_zero(tmp_path):
    prefix = copy_cycle(tmp_path)
    # a fifth of the case: 60 mV at the gate edge, down to 50 mV 0.5 ns later
    edit_wave(prefix, 1, lambda t, v: v / 5)
    assert measure(prefix, held=0.06).wake == pytest.approx(0.5 * NS, abs=1e-15)
    # 48 mV at the gate edge
    edit_wave(prefix, 1, lambda t, v: v * 0.8)
    assert measure(prefix, held=0.048).wake == 0.0


def test_slower_fall_scales(tmp_path):
    prefix = copy_cycle(tmp_path)
    # twice the level: the fall from 0.6 V to 0 V over 3 ns crosses 50 mV at 23.95 ns
    edit_wave(prefix, 1, lambda t, v: 2 * v)
    assert measure(prefix, held=0.6).wake == pytest.approx(2.75 * NS, abs=1e-15)


def test_gate_must_rise(tmp_path):
    prefix = copy_cycle(tmp_path)
    edit_wave(prefix, 2, lambda t, v: VDD - v)
    with pytest.raises(wake.WakeError, match="never rises"):
        measure(prefix)


def test_vgnd_that_stays_up_fails(tmp_path):
    prefix = copy_cycle(tmp_path)
    edit_wave(prefix, 1, lambda t, v: np.maximum(v, 0.06))
    with pytest.raises(wake.WakeError, match="does not fall"):
        measure(prefix)


@pytest.mark.parametrize("start, fails", [(0.95, False), (0.85, True)])
def test_sleep_start_check(tmp_path, start, fails):
    prefix = copy_cycle(tmp_path)
    edit_wave(prefix, 0, lambda t, v: np.where(t == 0, start * VDD, v))
    if fails:
        with pytest.raises(wake.WakeError, match="SLEEP starts"):
            measure(prefix)
    else:
        measure(prefix)


@pytest.mark.parametrize("offset, fails", [(4e-3, False), (-4e-3, False), (6e-3, True),
                                           (-6e-3, True)])
def test_vgnd_start_check(tmp_path, offset, fails):
    prefix = copy_cycle(tmp_path)
    edit_wave(prefix, 1, lambda t, v: np.where(t == 0, 0.3 + offset, v))
    if fails:
        with pytest.raises(wake.WakeError, match="level held"):
            measure(prefix)
    else:
        measure(prefix)


def test_retention_needs_a_clear_split():
    q = np.zeros(256)
    qb = np.full(256, VDD)
    for cell in range(256):
        if wake.stored_bit(*divmod(cell, 16), 1):
            q[cell], qb[cell] = VDD, 0.0
    assert wake.retained(q, qb, 1, VDD) == 256
    assert wake.retained(q, qb, 0, VDD) == 0
    # cell 1 holds a 1; a split of 0.6 VDD counts, just under it does not
    q[1], qb[1] = 0.6 * VDD + 0.1, 0.1
    assert wake.retained(q, qb, 1, VDD) == 256
    q[1] = 0.6 * VDD + 0.099
    assert wake.retained(q, qb, 1, VDD) == 255



def cycle(polarity, wake_ns, read, kept, started, drift_mv):
    return wake.Cycle(polarity, wake_ns * NS, read, kept, started, drift_mv * 1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_and_sum(order):
    cycles = [cycle(1, 1.0, 16, 256, 256, 3.0), cycle(0, 3.0, 15, 250, 128, 1.0)][::order]
    figures = wake.figures(cycles, 0.3, 0.298)
    assert figures["wake_ns"] == pytest.approx(3.0)
    assert figures["read_bits_correct"] == 31
    assert figures["bits_retained"] == 506
    assert figures["start_bits_correct"] == 384
    assert figures["vgnd_sleep_mv"] == pytest.approx(300.0)
    assert figures["vgnd_sleep_drift_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("working, shift", [(0.298, 2.0), (0.3035, 3.5)])
def test_gmin_shift_has_no_sign(working, shift):
    figures = wake.figures([cycle(1, 1.0, 16, 256, 256, 3.0)], 0.3, working)
    assert figures["vgnd_gmin_shift_mv"] == pytest.approx(shift)


@pytest.mark.parametrize("part, name", [("wave", "empty.txt"), ("wave", "ragged.txt"),
                                        ("cells", "nan.txt"), ("start", "words.txt")])
def test_garbled_files_fail(tmp_path, part, name):
    prefix = copy_cycle(tmp_path)
    shutil.copy(CASES / "garbled" / name, tmp_path / f"cycle_{part}.txt")
    with pytest.raises((wrdata.WrdataError, wake.WakeError)):
        measure(prefix)


@pytest.mark.parametrize("part", PARTS)
def test_missing_files_fail(tmp_path, part):
    prefix = copy_cycle(tmp_path)
    (tmp_path / f"cycle_{part}.txt").unlink()
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        measure(prefix)


def test_short_files_fail(tmp_path):
    prefix = copy_cycle(tmp_path)
    data = wrdata.read(tmp_path / "cycle_wave.txt")
    np.savetxt(tmp_path / "cycle_wave.txt", data[:, :-2])
    with pytest.raises(wrdata.WrdataError, match="expected 19"):
        measure(prefix)
    prefix = copy_cycle(tmp_path)
    data = wrdata.read(tmp_path / "cycle_cells.txt")
    np.savetxt(tmp_path / "cycle_cells.txt", data[:-1])
    with pytest.raises(wake.WakeError, match="cells 0 to 255"):
        measure(prefix)
    prefix = copy_cycle(tmp_path)
    data = wrdata.read(tmp_path / "cycle_start.txt")
    np.savetxt(tmp_path / "cycle_start.txt", data[1:])
    with pytest.raises(wake.WakeError, match="cells 0 to 255"):
        measure(prefix)


# the bench with the fake ngspice of tests/fake_ngspice.py, its array settled near 0.3 V and the
# case cycle copied for both polarities
CELLS = ["bocrin_bitcell", "bocrin_column", "bocrin_column_far", "bocrin_column_io",
         "bocrin_decoder", "bocrin_control", "bocrin_footer"]
NETLIST = "".join(f"* {cell}\n.subckt {cell} a b\n.ends\n" for cell in CELLS)
ARGS = ["--read-at", "40n", "--read-row", "15"]


def fake_bench(tmp_path, monkeypatch, polarities=(1, 0), netlist=NETLIST, centre=0.3,
               **options):
    copies = {f"wake{polarity}_{part}.txt": f"{CYCLE}_{part}.txt"
              for polarity in polarities for part in PARTS}
    run = fake_ngspice.install(tmp_path, monkeypatch, vdd=VDD, netlist=netlist, centre=centre,
                               copies=copies, **options)
    monkeypatch.chdir(ROOT)
    return run


def test_bench_known_answer(tmp_path, monkeypatch, capsys):
    run = fake_bench(tmp_path, monkeypatch)
    assert wake.main(ARGS) == 0
    figures = fake_ngspice.printed(capsys.readouterr().out)
    held = fake_ngspice.root(wake.GMIN_CUT, centre=0.3)
    working = fake_ngspice.root(1e-15, centre=0.3)
    # both polarities read the same checkerboard files
    assert figures["wake_ns"] == pytest.approx(2.5, abs=1e-4)
    assert figures["read_bits_correct"] == 15
    assert figures["bits_retained"] == 255
    assert figures["start_bits_correct"] == 255
    # the level taken to gmin 1e-16 lies 0.4 mV below 0.3 V, the one at 1e-15 4 mV below
    assert held == pytest.approx(0.2996, abs=1e-4)
    assert figures["vgnd_sleep_mv"] == pytest.approx(1e3 * held, abs=0.1)
    assert figures["vgnd_gmin_shift_mv"] == pytest.approx(1e3 * (held - working), abs=0.1)
    assert figures["vgnd_gmin_shift_mv"] == pytest.approx(3.6, abs=0.2)
    # VGND rises to 302 mV before SLEEP falls
    assert figures["vgnd_sleep_drift_mv"] == pytest.approx(302.0 - 1e3 * held, abs=0.1)
    assert figures["vgnd_trials_dropped"] == 0
    assert 2 <= figures["array_trials"] <= 10
    assert "ngspice_cpu_s" in figures

    # the whole-macro deck: held level and supply set, the top level inlined without its cells
    params = json.loads((run / "wake_params.json").read_text())
    assert float(params["vgnd_level"]) == pytest.approx(held, abs=1e-4)
    assert float(params["vdd"]) == VDD
    deck = (run / "wake.sp").read_text()
    assert ".subckt bocrin_sram256" in deck
    assert "bocrin_bitcell.spice" not in deck and "bocrin_footer.spice" not in deck
    assert "dc vhold" not in deck
    assert "bocrin_footer.spice" not in (run / "hold_array.sp").read_text()


def test_gmin_shift_from_a_search_at_the_transient_gmin(tmp_path, monkeypatch, capsys):
    # Five times the gmin current puts the root at gmin 1e-15 17 mV below the one at 1e-16,
    # where the log ratio bends: the two trials that bracket the held level extrapolate to a
    # level 1.4 mV off.
    fake_bench(tmp_path, monkeypatch, junctions=5000, centre=0.302)
    assert wake.main(ARGS) == 0
    figures = fake_ngspice.printed(capsys.readouterr().out)
    held = fake_ngspice.root(wake.GMIN_CUT, centre=0.302, junctions=5000)
    working = fake_ngspice.root(1e-15, centre=0.302, junctions=5000)
    assert figures["vgnd_sleep_mv"] == pytest.approx(1e3 * held, abs=0.1)
    assert figures["vgnd_gmin_shift_mv"] == pytest.approx(1e3 * (held - working), abs=0.2)


def test_level_far_from_the_start_fails(tmp_path, monkeypatch, capsys):
    # the array settles 6 mV above the level at which the case cycle starts
    fake_bench(tmp_path, monkeypatch, centre=0.3064)
    assert wake.main(ARGS) == 1
    out = capsys.readouterr()
    assert "away from the level held" in out.err
    assert out.out == ""


@pytest.mark.parametrize("options, says", [
    (dict(flip="all"), "no root within"),
    (dict(exit_at_op=True), "ngspice exited"),
    (dict(missing=["xcol2.xcell3"]), "no operating point value"),
])
def test_failing_array_search_fails(tmp_path, monkeypatch, capsys, options, says):
    run = fake_bench(tmp_path, monkeypatch, **options)
    assert wake.main(ARGS) == 1
    out = capsys.readouterr()
    assert says in out.err
    assert out.out == ""
    # the whole macro never runs
    assert not (run / "wake.sp").exists()


@pytest.mark.parametrize("options, says", [
    (dict(status=1), "exited with 1"),
    (dict(batch_log="Error: no such vector vgnd"), "no such vector"),
    (dict(polarities=(1,)), "no such file"),
])
def test_failing_transient_run_fails(tmp_path, monkeypatch, capsys, options, says):
    fake_bench(tmp_path, monkeypatch, **options)
    assert wake.main(ARGS) == 1
    out = capsys.readouterr()
    assert says in out.err
    assert out.out == ""


def test_netlist_without_a_cell_of_the_top_level_fails(tmp_path, monkeypatch, capsys):
    fake_bench(tmp_path, monkeypatch, netlist=NETLIST.replace("bocrin_decoder", "other"))
    assert wake.main(ARGS) == 1
    assert "bocrin_decoder.spice" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wake.main(ARGS) == 2


@pytest.mark.parametrize("args", [["--read-at", "40n", "--read-row", "16"],
                                  ["--read-at", "soon", "--read-row", "15"]])
def test_bad_arguments_fail(args):
    assert wake.main(args) == 2
