import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bocrin import rowselect, wrdata

CASES = Path(__file__).parent / "cases"
ROWS = CASES / "rowselect"


def phases(name, vdd=1.8):
    return rowselect.measure(ROWS / f"{name}_wl.txt", ROWS / f"{name}_wrl.txt",
                             16, 10e-9, 6e-9, vdd)


def counts(found):
    return (sum(phase.correct for phase in found), sum(len(phase.wrong) for phase in found))


def wrong_phases(found):
    return {(phase.address, phase.kind): phase.raised for phase in found if not phase.correct}


def test_all_right():
    found = phases("all_right")
    assert len(found) == 32
    assert counts(found) == (32, 0)


def test_two_lines_in_one_phase_and_none_in_another():
    found = phases("two_and_none")
    assert counts(found) == (30, 1)
    assert wrong_phases(found) == {(3, "WL"): ["WL3", "WL9"], (7, "WRL"): []}


@pytest.mark.parametrize("name, double, empty", [
    ("row15_on_row14", 14, 15),
    ("row14_on_row15", 15, 14),
])
def test_two_rows_on_one_address(name, double, empty):
    found = phases(name)
    assert counts(found) == (28, 2)
    assert wrong_phases(found) == {
        (double, "WL"): ["WL14", "WL15"], (double, "WRL"): ["WRL14", "WRL15"],
        (empty, "WL"): [], (empty, "WRL"): []}


def test_read_line_in_write_phase_and_half_supply_level():
    # WL2 at 0.55 VDD in address 6 counts, WRL4 at 0.45 VDD does not
    found = phases("crossed_and_glitches")
    assert counts(found) == (30, 2)
    assert wrong_phases(found) == {(5, "WL"): ["WL5", "WRL5"], (6, "WL"): ["WL2", "WL6"]}


def test_level_follows_supply():
    # at twice the supply the 1.8 V lines only reach VDD/2
    assert counts(phases("all_right", vdd=3.6)) == (0, 0)
    assert counts(phases("all_right", vdd=3.5)) == (32, 0)


def test_word_and_read_files_swapped():
    found = rowselect.measure(ROWS / "all_right_wrl.txt", ROWS / "all_right_wl.txt",
                              16, 10e-9, 6e-9, 1.8)
    assert counts(found) == (0, 32)


def test_split_follows_read_phase():
    # split at 2 ns, each write pulse at 2.5 ns lands in the read part beside its WRL
    found = rowselect.measure(ROWS / "all_right_wl.txt", ROWS / "all_right_wrl.txt",
                              16, 10e-9, 2e-9, 1.8)
    assert counts(found) == (0, 16)
    assert wrong_phases(found)[4, "WRL"] == ["WL4", "WRL4"]


def test_short_waveform_fails():
    with pytest.raises(rowselect.RowSelectError, match="12 address slots for 16 rows"):
        phases("short")


def test_slot_count_must_match_rows():
    time, word_lines = wrdata.read_waves(ROWS / "all_right_wl.txt", 16)
    _, read_lines = wrdata.read_waves(ROWS / "all_right_wrl.txt", 16)
    with pytest.raises(rowselect.RowSelectError, match="16 address slots for 15 rows"):
        rowselect.select(time, word_lines[:15], read_lines[:15], 10e-9, 6e-9, 1.8)
    with pytest.raises(rowselect.RowSelectError, match="whole number"):
        rowselect.select(time, word_lines, read_lines, 7e-9, 3e-9, 1.8)
    with pytest.raises(rowselect.RowSelectError, match="16 WL and 15 WRL"):
        rowselect.select(time, word_lines, read_lines[:15], 10e-9, 6e-9, 1.8)


def test_wrong_line_count_fails():
    with pytest.raises(wrdata.WrdataError, match="expected 15"):
        rowselect.measure(ROWS / "all_right_wl.txt", ROWS / "all_right_wrl.txt",
                          15, 10e-9, 6e-9, 1.8)


def test_different_time_axes_fail(tmp_path):
    data = wrdata.read(ROWS / "all_right_wrl.txt")
    data[:, 0::2] *= 1.001
    np.savetxt(tmp_path / "shifted_wrl.txt", data)
    with pytest.raises(rowselect.RowSelectError, match="different time axes"):
        rowselect.measure(ROWS / "all_right_wl.txt", tmp_path / "shifted_wrl.txt",
                          16, 10e-9, 6e-9, 1.8)


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "bocrin.rowselect", *map(str, args)],
                          capture_output=True, text=True, env=env,
                          cwd=Path(__file__).parent.parent)


def test_command_prints_figures():
    result = run(ROWS / "row15_on_row14_wl.txt", ROWS / "row15_on_row14_wrl.txt",
                 "--slot", "10n", "--read-from", "6n", "--rows", "16", "--vdd", "1.8")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["rows_selected_correctly = 28",
                                          "wrong_lines_raised = 2", "own_lines_missed = 2"]
    assert "address 14 WL phase raised WL14 WL15" in result.stderr


def test_command_reads_run_folder_and_supply(tmp_path):
    for kind in ("wl", "wrl"):
        (tmp_path / f"{kind}.txt").write_text((ROWS / f"all_right_{kind}.txt").read_text())
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    result = run("wl.txt", "wrl.txt", "--slot", "10n", "--read-from", "6n", "--rows", "16",
                 env=env)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "rows_selected_correctly = 32"


@pytest.mark.parametrize("word, read", [
    (CASES / "garbled" / "empty.txt", ROWS / "all_right_wrl.txt"),
    (CASES / "garbled" / "words.txt", ROWS / "all_right_wrl.txt"),
    (ROWS / "all_right_wl.txt", CASES / "garbled" / "ragged.txt"),
    (ROWS / "all_right_wl.txt", CASES / "garbled" / "nan.txt"),
    (ROWS / "absent_wl.txt", ROWS / "all_right_wrl.txt"),
    (ROWS / "all_right_wl.txt", ROWS / "absent_wrl.txt"),
    (ROWS / "short_wl.txt", ROWS / "short_wrl.txt"),
])
def test_command_fails_on_bad_input(word, read):
    result = run(word, read, "--slot", "10n", "--read-from", "6n", "--rows", "16", "--vdd", "1.8")
    assert result.returncode != 0
    assert "= " not in result.stdout


@pytest.mark.parametrize("options", [
    ["--slot", "10q", "--read-from", "6n", "--rows", "16", "--vdd", "1.8"],
    ["--slot", "0", "--read-from", "6n", "--rows", "16", "--vdd", "1.8"],
    ["--slot", "10n", "--read-from", "6n", "--rows", "0", "--vdd", "1.8"],
    ["--slot", "10n", "--read-from", "6n", "--rows", "16", "--vdd", "-1"],
    ["--slot", "10n", "--read-from", "10n", "--rows", "16", "--vdd", "1.8"],
    ["--slot", "10n", "--read-from", "0", "--rows", "16", "--vdd", "1.8"],
])
def test_command_fails_on_bad_options(options):
    result = run(ROWS / "all_right_wl.txt", ROWS / "all_right_wrl.txt", *options)
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_command_fails_without_supply():
    result = run(ROWS / "all_right_wl.txt", ROWS / "all_right_wrl.txt", "--slot", "10n",
                 "--read-from", "6n", "--rows", "16", env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
