import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bocrin import wake, wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CYCLE = CASES / "wake" / "cycle"
VDD = 1.8
NS = 1e-9


def measure(prefix=CYCLE, polarity=1, vdd=VDD):
    return wake.measure_cycle(str(prefix), polarity, 40 * NS, 15, vdd)


def copy_cycle(tmp_path, name="cycle"):
    for part in ("wave", "cells", "levels"):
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
# flipped and cell 40 is split by only 0.6 V.
def test_known_cycle():
    cycle = measure()
    assert cycle.wake == pytest.approx(2.5 * NS, abs=1e-15)
    assert cycle.read_correct == 15
    assert cycle.retained == 254
    assert cycle.gmin_shift == pytest.approx(1e-3, abs=1e-9)
    # the 20 mV bump after SLEEP falls is not drift
    assert cycle.drift == pytest.approx(2e-3, abs=1e-9)


def test_other_polarity_reads_and_keeps_the_inverse():
    cycle = measure(polarity=0)
    assert cycle.read_correct == 0
    assert cycle.retained == 1


def test_stored_bit():
    assert [wake.stored_bit(column, 0, 1) for column in range(4)] == [0, 1, 0, 1]
    assert [wake.stored_bit(0, row, 1) for row in range(4)] == [0, 1, 0, 1]
    assert [wake.stored_bit(column, 3, 0) for column in range(4)] == [0, 1, 0, 1]


def set_levels(prefix, low_gmin, operating):
    Path(f"{prefix}_levels.txt").write_text(f"0 {low_gmin}\n1 {operating}\n")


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


def cycle(polarity, wake_ns, read, kept, shift_mv, drift_mv):
    return wake.Cycle(polarity, wake_ns * NS, read, kept, shift_mv * 1e-3, drift_mv * 1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_and_sum(order):
    cycles = [cycle(1, 1.0, 16, 256, 0.5, 3.0), cycle(0, 3.0, 15, 250, 2.0, 1.0)][::order]
    figures = wake.figures(cycles)
    assert figures["wake_ns"] == pytest.approx(3.0)
    assert figures["read_bits_correct"] == 31
    assert figures["bits_retained"] == 506
    assert figures["vgnd_gmin_shift_mv"] == pytest.approx(2.0)
    assert figures["vgnd_sleep_drift_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("part, name", [("wave", "empty.txt"), ("wave", "ragged.txt"),
                                        ("cells", "nan.txt"), ("levels", "words.txt")])
def test_garbled_files_fail(tmp_path, part, name):
    prefix = copy_cycle(tmp_path)
    shutil.copy(CASES / "garbled" / name, tmp_path / f"cycle_{part}.txt")
    with pytest.raises((wrdata.WrdataError, wake.WakeError)):
        measure(prefix)


@pytest.mark.parametrize("part", ["wave", "cells", "levels"])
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
    (tmp_path / "cycle_levels.txt").write_text("0 0.3\n")
    with pytest.raises(wake.WakeError, match="1 levels"):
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
