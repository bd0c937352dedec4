import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bocrin import wake, wrdata
from bocrin.hold import HoldError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CYCLE = CASES / "wake" / "cycle"
VDD = 1.8
NS = 1e-9


def measure(prefix=CYCLE, polarity=1, vdd=VDD):
    return wake.measure_cycle(str(prefix), polarity, 40 * NS, 15, vdd)


PARTS = ("wave", "start", "cells", "vgnd_1e-15", "vgnd_1e-14")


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
# cell 50 is split by 1.0 V of a cell voltage of 1.5 V. The held sweeps cross zero at 0.299 V
# (gmin 1e-15) and 0.289 V (gmin 1e-14), which puts the level at gmin 1e-16, where VGND is held,
# at 0.3 V.
def test_known_cycle():
    cycle = measure()
    assert cycle.wake == pytest.approx(2.5 * NS, abs=1e-15)
    assert cycle.read_correct == 15
    assert cycle.retained == 254
    assert cycle.started == 255
    assert cycle.dropped == 0
    assert cycle.settled == pytest.approx(0.3, abs=1e-9)
    assert cycle.gmin_shift == pytest.approx(1e-3, abs=1e-9)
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


def set_sweep_point(prefix, gmin, point, weakest=None, current=None):
    """Set the weakest split and the current of points of a held sweep (an index or a slice)."""
    path = f"{prefix}_vgnd_{gmin}.txt"
    data = wrdata.read(path)
    if weakest is not None:
        data[point, 3] = weakest
    if current is not None:
        data[point, 1] = current
    np.savetxt(path, data)


def write_sweep(path, level, points=10, centre=None, slope=2e-10):
    """A held sweep in 10 mV steps around centre whose current falls through zero at level."""
    centre = level if centre is None else centre
    vgnd = centre - 0.045 + 0.01 * np.arange(points)
    current = slope * (level - vgnd)
    np.savetxt(path, np.column_stack([vgnd, current, vgnd, VDD - vgnd]))


def set_levels(prefix, low_gmin, operating):
    """Sweeps whose levels at gmin 1e-15 and, taken linearly in gmin, at 1e-16 are as given."""
    write_sweep(f"{prefix}_vgnd_1e-15.txt", operating)
    write_sweep(f"{prefix}_vgnd_1e-14.txt", operating - 10 * (low_gmin - operating),
                centre=operating)


def test_levels_come_from_the_sweeps(tmp_path):
    prefix = copy_cycle(tmp_path)
    set_levels(prefix, 0.3012, 0.2992)
    cycle = measure(prefix)
    assert cycle.settled == pytest.approx(0.3012, abs=1e-9)
    assert cycle.gmin_shift == pytest.approx(2e-3, abs=1e-9)
    # drift from that level: 1.2 mV at the start, 0.8 mV after the 2 mV step at 12 ns
    assert cycle.drift == pytest.approx(1.2e-3, abs=1e-9)


@pytest.mark.parametrize("gmin", ["1e-15", "1e-14"])
def test_sweep_points_with_a_cell_off_its_state_are_dropped(tmp_path, gmin):
    prefix = copy_cycle(tmp_path)
    set_sweep_point(prefix, gmin, 2, weakest=0.45, current=1e-6)
    cycle = measure(prefix)
    assert cycle.dropped == 1
    assert cycle.settled == pytest.approx(0.3, abs=1e-9)
    assert cycle.gmin_shift == pytest.approx(1e-3, abs=1e-9)


@pytest.mark.parametrize("gmin", ["1e-15", "1e-14"])
def test_sweep_points_split_past_the_cell_voltage_are_dropped(tmp_path, gmin):
    # at 0.275 V the cell voltage is 1.525 V: a split 9 mV over it counts, 11 mV over it does not
    prefix = copy_cycle(tmp_path)
    set_sweep_point(prefix, gmin, 2, weakest=1.534)
    assert measure(prefix).dropped == 0
    set_sweep_point(prefix, gmin, 2, weakest=1.536, current=-1e-12)
    cycle = measure(prefix)
    assert cycle.dropped == 1
    assert cycle.settled == pytest.approx(0.3, abs=1e-9)


def test_crossing_among_dropped_points_fails(tmp_path):
    prefix = copy_cycle(tmp_path)
    set_sweep_point(prefix, "1e-15", slice(3, 7), weakest=-1.5)
    with pytest.raises(HoldError, match="dropped"):
        measure(prefix)


def test_sweeps_must_share_their_points(tmp_path):
    prefix = copy_cycle(tmp_path)
    write_sweep(f"{prefix}_vgnd_1e-14.txt", 0.29, centre=0.301)
    with pytest.raises(wake.WakeError, match="same points"):
        measure(prefix)
    write_sweep(f"{prefix}_vgnd_1e-14.txt", 0.29, points=9)
    with pytest.raises(wake.WakeError, match="same points"):
        measure(prefix)


@pytest.mark.parametrize("change, message", [
    (lambda current: current + 1e-11, "does not cross zero"),
    (lambda current: -current, "one downward zero crossing"),
    (lambda current: np.where(np.arange(len(current)) == 9, 1e-12, current),
     "one downward zero crossing"),
])
def test_sweep_needs_one_falling_crossing(tmp_path, change, message):
    prefix = copy_cycle(tmp_path)
    data = wrdata.read(f"{prefix}_vgnd_1e-15.txt")
    data[:, 1] = change(data[:, 1])
    np.savetxt(f"{prefix}_vgnd_1e-15.txt", data)
    with pytest.raises(HoldError, match=message):
        measure(prefix)


def test_level_with_gmin_cut_outside_the_sweep_fails(tmp_path):
    # at gmin 1e-14 the current crosses 0.2 V, so taken to 1e-16 it crosses at 0.3089 V; from a
    # crossing at -0.2 V it would cross at 0.3489 V, past the last point at 0.345 V
    prefix = copy_cycle(tmp_path)
    write_sweep(f"{prefix}_vgnd_1e-14.txt", 0.2, centre=0.3)
    edit_wave(prefix, 1, lambda t, v: np.where(t == 0, 0.3089, v))
    cycle = measure(prefix)
    assert cycle.settled == pytest.approx(0.3089, abs=1e-9)
    assert cycle.gmin_shift == pytest.approx(0.0099, abs=1e-9)
    write_sweep(f"{prefix}_vgnd_1e-14.txt", -0.2, centre=0.3)
    with pytest.raises(HoldError, match="does not cross zero"):
        measure(prefix)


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
    set_levels(prefix, 0.06, 0.06)
    assert measure(prefix).wake == pytest.approx(0.5 * NS, abs=1e-15)
    # 48 mV at the gate edge
    edit_wave(prefix, 1, lambda t, v: v * 0.8)
    set_levels(prefix, 0.048, 0.048)
    assert measure(prefix).wake == 0.0


def test_slower_fall_scales(tmp_path):
    prefix = copy_cycle(tmp_path)
    # twice the level: the fall from 0.6 V to 0 V over 3 ns crosses 50 mV at 23.95 ns
    edit_wave(prefix, 1, lambda t, v: 2 * v)
    set_levels(prefix, 0.598, 0.6)
    assert measure(prefix).wake == pytest.approx(2.75 * NS, abs=1e-15)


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
        with pytest.raises(wake.WakeError, match="operating point"):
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


def cycle(polarity, wake_ns, read, kept, started, dropped, shift_mv, drift_mv):
    return wake.Cycle(polarity, wake_ns * NS, read, kept, started, 0.3, dropped, shift_mv * 1e-3,
                      drift_mv * 1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_and_sum(order):
    cycles = [cycle(1, 1.0, 16, 256, 256, 0, 0.5, 3.0),
              cycle(0, 3.0, 15, 250, 128, 2, 2.0, 1.0)][::order]
    figures = wake.figures(cycles)
    assert figures["wake_ns"] == pytest.approx(3.0)
    assert figures["read_bits_correct"] == 31
    assert figures["bits_retained"] == 506
    assert figures["start_bits_correct"] == 384
    assert figures["vgnd_sweep_dropped"] == 2
    assert figures["vgnd_gmin_shift_mv"] == pytest.approx(2.0)
    assert figures["vgnd_sleep_drift_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("part, name", [("wave", "empty.txt"), ("wave", "ragged.txt"),
                                        ("cells", "nan.txt"), ("start", "words.txt"),
                                        ("vgnd_1e-15", "nan.txt"), ("vgnd_1e-14", "words.txt")])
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
    prefix = copy_cycle(tmp_path)
    write_sweep(tmp_path / "cycle_vgnd_1e-15.txt", 0.3, points=4)
    write_sweep(tmp_path / "cycle_vgnd_1e-14.txt", 0.29, points=4, centre=0.3)
    with pytest.raises(HoldError, match="at least 5 points"):
        measure(prefix)


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "bocrin.wake", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def test_cli_prints_figures(tmp_path):
    copy_cycle(tmp_path, "wake1")
    copy_cycle(tmp_path, "wake0")
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    result = run_cli("1:wake1", "0:wake0", "--read-at", "40n", "--read-row", "15", env=env)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[2:] == ["wake_ns = 2.5000", "read_bits_correct = 15", "bits_retained = 255",
                         "start_bits_correct = 255", "vgnd_sweep_dropped = 0",
                         "vgnd_gmin_shift_mv = 1.0000", "vgnd_sleep_drift_mv = 2.0000"]


def test_cli_fails_on_a_bad_start(tmp_path):
    copy_cycle(tmp_path, "wake1")
    prefix = copy_cycle(tmp_path, "wake0")
    edit_wave(prefix, 0, lambda t, v: np.where(t == 0, 0.0, v))
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    result = run_cli("1:wake1", "0:wake0", "--read-at", "40n", "--read-row", "15", env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("wake: SLEEP starts")


@pytest.mark.parametrize("args", [["2:wake1"], ["1:"], ["1:wake1", "--read-row", "16"]])
def test_cli_rejects_bad_arguments(tmp_path, args):
    copy_cycle(tmp_path, "wake1")
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    if "--read-row" not in args:
        args = args + ["--read-row", "15"]
    result = run_cli(*args, "--read-at", "40n", env=env)
    assert result.returncode != 0
    assert result.stdout == ""
