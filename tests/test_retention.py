import shutil
from pathlib import Path

import pytest

from bocrin import ncurve, retention, wrdata

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "retention" / "known"
ROOT = Path(__file__).parent.parent
VDD = 1.8

NETLIST = ((ROOT / "cells" / "bocrin_bitcell.spice").read_text()
           + (ROOT / "cells" / "bocrin_footer.spice").read_text())
FOOTER = retention.devices(NETLIST, "bocrin_footer", retention.FOOTER_DEVICES)
BITCELL = retention.devices(NETLIST, "bocrin_bitcell", retention.LATCH_DEVICES)

# slopes of tests/cases/retention/known, in V/V: the smaller margin, the Q sweep's, the QB sweep's
SVNM_SLOPES = {
    "xpu0": (-0.013, -0.013, 0.39),
    "xpu1": (0.39, 0.39, 0.0),
    "xpd0": (-0.11, 0.0, -0.61),
    "xpd1": (0.5, 0.61, 0.0),
    "xpg0": (0.0, 0.0, 0.0),
    "xpg1": (0.0, 0.0, 0.0),
}


def run_folder(tmp_path, *replacements):
    """The known case with files of other cases in place of its own."""
    folder = tmp_path / "run"
    shutil.copytree(KNOWN, folder)
    for source in replacements:
        shutil.copy(source, folder / source.name)
    return folder


def test_devices_from_netlist():
    assert FOOTER == {"xclamp": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
                      "xfoot": ("sky130_fd_pr__nfet_01v8", 64.0, 0.15)}
    assert BITCELL["xpu1"] == ("sky130_fd_pr__pfet_01v8", 0.42, 0.5)
    assert BITCELL["xpd0"] == ("sky130_fd_pr__nfet_01v8", 0.64, 0.15)
    assert BITCELL["xpg1"] == ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)


def test_devices_of_repeated_definitions():
    # the sign-off netlist defines the bitcell once for each cell that uses it
    doubled = NETLIST + (ROOT / "cells" / "bocrin_bitcell.spice").read_text()
    assert retention.devices(doubled, "bocrin_bitcell", retention.LATCH_DEVICES) == BITCELL


def test_devices_must_agree_and_exist():
    other = NETLIST + (ROOT / "cells" / "bocrin_bitcell.spice").read_text().replace(
        "XPD0 q qb VGND VSS sky130_fd_pr__nfet_01v8 w=0.64", "XPD0 q qb VGND VSS sky130_fd_pr__nfet_01v8 w=0.84")
    with pytest.raises(retention.RetentionError, match="xpd0"):
        retention.devices(other, "bocrin_bitcell", retention.LATCH_DEVICES)
    with pytest.raises(retention.RetentionError, match="does not define bocrin_footer"):
        retention.devices((ROOT / "cells" / "bocrin_bitcell.spice").read_text(),
                          "bocrin_footer", retention.FOOTER_DEVICES)
    lacking = NETLIST + "\n".join(
        line for line in (ROOT / "cells" / "bocrin_bitcell.spice").read_text().splitlines()
        if not line.startswith("XPG1"))
    with pytest.raises(retention.RetentionError, match="lacks xpg1"):
        retention.devices(lacking, "bocrin_bitcell", retention.LATCH_DEVICES)
    doubled = (CASES / "retention" / "doubled.spice").read_text()
    with pytest.raises(retention.RetentionError, match="XPU0"):
        retention.devices(doubled, "bocrin_bitcell", retention.LATCH_DEVICES)


def test_known_answer():
    notes = []
    result = retention.hold_from_files(KNOWN, VDD, FOOTER, BITCELL, notes)
    assert notes == []
    assert result.level == pytest.approx(0.3013, abs=1e-5)
    clamp, foot = result.level_slopes
    assert (clamp.device, clamp.model, clamp.w, clamp.l) == \
        ("footer.xclamp", "sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    assert clamp.slope["level"] == pytest.approx(0.72, abs=2e-3)
    assert foot.device == "footer.xfoot" and foot.w == 64.0
    assert foot.slope["level"] == pytest.approx(0.03, abs=2e-3)

    # the Q sweep is the smaller margin, 920.0 - 301.3 mV, against 926.3 - 301.3 for QB
    assert result.svnm == pytest.approx(0.62, abs=1e-4)
    assert result.svnm_q == pytest.approx(0.62, abs=1e-4)
    assert result.svnm_qb == pytest.approx(0.625, abs=1e-4)
    assert result.d_svnm_d_level == pytest.approx(-0.3, abs=5e-3)
    for item in result.svnm_slopes:
        name = item.device.split(".")[1]
        assert item.device == f"bitcell.{name}"
        assert (item.model, item.w, item.l) == BITCELL[name]
        expected = dict(zip(("svnm", "svnm_q", "svnm_qb"), SVNM_SLOPES[name]))
        assert item.slope == pytest.approx(expected, abs=5e-3), name


def test_printed_figures():
    figures = retention.figures(retention.hold_from_files(KNOWN, VDD, FOOTER, BITCELL))
    assert figures["level_mv"] == pytest.approx(301.3, abs=0.01)
    assert figures["svnm_mv"] == pytest.approx(620.0, abs=0.1)
    assert figures["d_level_d_delvto_xclamp"] == pytest.approx(0.72, abs=2e-3)
    assert figures["d_svnm_qb_d_delvto_xpd0"] == pytest.approx(-0.61, abs=5e-3)
    assert figures["d_svnm_d_delvto_xpd1"] == pytest.approx(0.5, abs=5e-3)


def test_fine_sweep_replaces_coarse_points():
    # 201 points from -0.1 V to 1.9 V, of which 0.92 V lies in the window of 61 points
    voltage, current = retention.refined(KNOWN / "hold_q_held.txt")
    assert len(voltage) == 201 - 1 + 61
    assert 0.92 not in voltage and 0.91 in voltage and 0.93 in voltage
    curve = ncurve.hold_curve(voltage, current)
    assert curve.vc == pytest.approx(0.9213, abs=2e-6)


def test_cell_off_its_state_fails(tmp_path):
    folder = run_folder(tmp_path, CASES / "retention" / "lost" / "level_nominal_1e-15.txt")
    with pytest.raises(retention.RetentionError, match="steps apart"):
        retention.hold_from_files(folder, VDD, FOOTER, BITCELL)


def test_monostable_nominal_cell_fails(tmp_path):
    folder = run_folder(tmp_path, CASES / "retention" / "monostable" / "hold_qb_held.txt")
    with pytest.raises(retention.RetentionError, match="keeps one state at the nominal level"):
        retention.hold_from_files(folder, VDD, FOOTER, BITCELL)


def test_monostable_shifted_cell_has_no_margin(tmp_path):
    folder = run_folder(tmp_path, CASES / "retention" / "monostable" / "hold_qb_xpg1.txt")
    (folder / "hold_qb_xpg1_window.txt").unlink()
    notes = []
    result = retention.hold_from_files(folder, VDD, FOOTER, BITCELL, notes)
    assert len(notes) == 1 and "hold_qb_xpg1.txt" in notes[0]
    xpg1 = result.svnm_slopes[-1]
    assert xpg1.slope["svnm_qb"] == pytest.approx(-62.5, abs=0.01)
    assert xpg1.slope["svnm"] == pytest.approx(-62.0, abs=0.01)


@pytest.mark.parametrize("name", ["level_xfoot_1e-14.txt", "hold_qb_xpd1.txt",
                                  "hold_q_raised_window.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        retention.hold_from_files(folder, VDD, FOOTER, BITCELL)


@pytest.mark.parametrize("name", ["level_nominal_1e-13.txt", "hold_q_xpu0.txt"])
def test_garbled_file_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    shutil.copy(CASES / "garbled" / "words.txt", folder / name)
    with pytest.raises(wrdata.WrdataError):
        retention.hold_from_files(folder, VDD, FOOTER, BITCELL)


def test_level_sweeps_on_other_axes_fail(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "level_xclamp_1e-14.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(retention.RetentionError, match="different level axes"):
        retention.hold_from_files(folder, VDD, FOOTER, BITCELL)


def test_main_fails_without_footer(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "bocrin_bitcell.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.chdir(ROOT)
    assert retention.main([]) == 1
    assert "does not define bocrin_footer" in capsys.readouterr().err


def test_main_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert retention.main([]) == 2
