from pathlib import Path

import numpy as np
import pytest

from bocrin import timing, wrdata
from bocrin.mismatch import Sensitivity

CASES = Path(__file__).parent / "cases"
TIMING = CASES / "timing"
ROOT = Path(__file__).parent.parent
NS = 1e-9

# a log of benches/model_timer.sp with two devices, the second a pfet_01v8_hvt whose delvto is
# not zero at the corner
DEVICES = ["xt1.xmn1.msky130_fd_pr__nfet_01v8", "xt2.xmp.msky130_fd_pr__pfet_01v8_hvt"]
TIMER_LOG = """Circuit: * bocrin model timer
timer 0 xt1.xmn1.msky130_fd_pr__nfet_01v8 0 0.01 0 4.2E-07 1.5E-07
timer 1 xt2.xmp.msky130_fd_pr__pfet_01v8_hvt -0.0150794 -0.00507937 -0.0150794 1.68E-06 1.5E-07
"""


# waveform readers

def test_known_delays():
    delays = timing.read_timing(TIMING / "timing.txt", 1.8)
    expected = {"t_phase": 0.5, "t_wrl": 0.2, "t_timer": 0.95, "t_q_rise": 0.25,
                "t_q_fall": 0.35}
    assert delays.keys() == expected.keys()
    for name, value in expected.items():
        assert delays[name] == pytest.approx(value * NS, abs=1e-15), name


def test_crossings_at_half_of_the_given_supply():
    # at 1.9 V each crossing lies 0.95/1.8 of the way up its 1.8 V ramp
    delays = timing.read_timing(TIMING / "timing.txt", 1.9)
    up = 0.95 / 1.8
    assert delays["t_phase"] == pytest.approx((0.70 + 0.2 * up - 0.25 - 0.1 * up) * NS,
                                              abs=1e-15)
    assert delays["t_q_fall"] == pytest.approx((2.0 + 0.2 * (1 - up) - 1.65 - 0.2 * up) * NS,
                                               abs=1e-15)


def test_missing_strobe_fails():
    with pytest.raises(timing.TimingError, match="STROBE: 0 crossings"):
        timing.read_timing(TIMING / "timing_no_strobe.txt", 1.8)


def test_wrong_q_fails():
    with pytest.raises(timing.TimingError, match="read as 1 is 0.000 V at the end"):
        timing.read_timing(TIMING / "timing_wrong_q.txt", 1.8)


def test_row15_not_held_fails():
    with pytest.raises(timing.TimingError, match="row 15 is 0.000 V at the start"):
        timing.read_timing(TIMING / "timing_row15_low.txt", 1.8)


def test_edges_out_of_order_fail(tmp_path):
    data = wrdata.read(TIMING / "timing.txt")
    data[:, 7] = wrdata.read(TIMING / "timing.txt")[:, 3]     # STROBE on RPH's edge
    data[:, 5] = wrdata.read(TIMING / "timing.txt")[:, 7]     # WRL15 on STROBE's edge
    np.savetxt(tmp_path / "swapped.txt", data)
    with pytest.raises(timing.TimingError, match="edges out of order"):
        timing.read_timing(tmp_path / "swapped.txt", 1.8)


@pytest.mark.parametrize("name", ["words.txt", "ragged.txt", "empty.txt", "nan.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(wrdata.WrdataError):
        timing.read_timing(CASES / "garbled" / name, 1.8)
    with pytest.raises(wrdata.WrdataError):
        timing.read_access(CASES / "garbled" / name, 1.8)


def test_file_of_another_deck_fails():
    with pytest.raises(wrdata.WrdataError, match="expected 7"):
        timing.read_timing(TIMING / "timer_nominal.txt", 1.8)


def test_known_timer():
    nominal = timing.read_timer(TIMING / "timer_nominal.txt", 1.8)
    shifted = timing.read_timer(TIMING / "timer_shifted.txt", 1.8)
    assert nominal == pytest.approx(0.95 * NS, abs=1e-15)
    assert shifted - nominal == pytest.approx(0.03 * NS, abs=1e-15)


def test_known_access():
    found = timing.read_access(TIMING / "access.txt", 1.8)
    expected = {
        "access_read1_s": 1.698850574712644 * NS, "read1_clk_to_rph_s": 0.55 * NS,
        "read1_clk_to_wrl_s": 0.70 * NS, "read1_clk_to_strobe_s": 1.45 * NS,
        "read1_brl_at_strobe_v": 0.0,
        "access_read0_s": 1.70114942528736 * NS, "read0_clk_to_rph_s": 0.55 * NS,
        "read0_clk_to_wrl_s": 0.70 * NS, "read0_clk_to_strobe_s": 1.40 * NS,
        "read0_brl_at_strobe_v": 1.74,
    }
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-15), name


def test_access_wrong_q_fails():
    with pytest.raises(timing.TimingError, match="Q is 1.780 V at the end of read0"):
        timing.read_access(TIMING / "access_wrong_q.txt", 1.8)


def test_access_missing_strobe_fails():
    with pytest.raises(timing.TimingError, match="STROBE in read0"):
        timing.read_access(TIMING / "access_no_strobe.txt", 1.8)


def test_access_start_state_not_held_fails():
    with pytest.raises(timing.TimingError, match="far_q is 0.000 V at the start"):
        timing.read_access(TIMING / "access_not_held.txt", 1.8)


# logs and deck text

def test_devices_from_the_log():
    sizes = timing.logged_devices(TIMER_LOG, DEVICES)
    assert sizes == [(4.2e-7, 1.5e-7), (1.68e-6, 1.5e-7)]


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace(" 0.01 0 4.2E-07", " 0.02 0 4.2E-07"), "not 10 mV up"),
    (lambda log: log.replace("-0.00507937 -0.0150794", "-0.00507937 -0.00507937"),
     "restored to"),
    (lambda log: log.replace("timer 1 ", "timer 2 "), "out of order"),
    (lambda log: log.replace("1.68E-06 1.5E-07", "1.68E-06"), "unparsed log line"),
    (lambda log: log.replace("0 0.01 0 4.2E-07", "0 0.01 x 4.2E-07"), "not a number"),
    (lambda log: log.split("timer 1")[0], "ran 1 devices"),
])
def test_bad_timer_logs_fail(change, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.logged_devices(change(TIMER_LOG), DEVICES)


def test_supplies_from_the_log():
    log = "supply 0 1.8\nsupply 1 1.7\n"
    timing.logged_supplies(log, [1.8, 1.7])
    with pytest.raises(timing.TimingError, match="expected"):
        timing.logged_supplies(log, [1.8, 1.7, 1.6])
    with pytest.raises(timing.TimingError, match="expected"):
        timing.logged_supplies(log, [1.7, 1.8])
    with pytest.raises(timing.TimingError, match="unparsed"):
        timing.logged_supplies(log + "supply 2\n", [1.8, 1.7])


def test_set_list():
    text = "x\nset supplies = ( 1.8 )\ny\n"
    assert timing.set_list(text, "supplies", [1.8, 1.5]) == "x\nset supplies = ( 1.8 1.5 )\ny\n"
    with pytest.raises(timing.TimingError, match="found 0"):
        timing.set_list(text, "timer_devices", ["a"])
    with pytest.raises(timing.TimingError, match="found 2"):
        timing.set_list(text + text, "supplies", [1.8])


# strobe path out of the netlist

CONTROL = (ROOT / "cells" / "bocrin_control.spice").read_text()


def test_strobe_path_of_the_control():
    lines, devices = timing.strobe_path(CONTROL)
    assert [line.split()[0] for line in lines] == ["XT1", "XT2", "XT3", "XT4", "XSTN", "XST",
                                                   "XSTB"]
    assert len(devices) == 20
    assert devices[0] == ("xt1.xmn1", "sky130_fd_pr__nfet_01v8")
    assert ("xt2.xmp", "sky130_fd_pr__pfet_01v8_hvt") in devices
    assert ("xt1.xcp", "sky130_fd_pr__pfet_01v8") in devices
    assert devices[-1] == ("xst.xmp", "sky130_fd_pr__pfet_01v8_hvt")
    assert not any(path.startswith("xstb.") for path, _ in devices)


def test_extra_load_on_the_path_fails():
    text = CONTROL.replace("XT4 t3 t4", "XEXTRA t2 spare VDD VSS bocrin_control_inv\nXT4 t3 t4")
    with pytest.raises(timing.TimingError, match="xextra also loads t2"):
        timing.strobe_path(text)


def test_missing_stage_fails():
    text = CONTROL.replace("XT3 t2 t3", "XT5 t2 t3")
    with pytest.raises(timing.TimingError, match="expected one instance xt3, found 0"):
        timing.strobe_path(text)


def test_rph_replay_starts_at_its_edge():
    time = np.array([0.0, 0.5, 0.7, 0.8, 0.9]) * NS
    rph = np.array([0.0, 0.0, 0.0, 0.9, 1.8])
    lines = timing.rph_source(time, rph, 1.8)
    pairs = [tuple(float(word) for word in line.split()[1:]) for line in lines[1:-1]]
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1] == pytest.approx((timing.RPH_LEAD, 0.0))
    assert pairs[2] == pytest.approx((timing.RPH_LEAD + 0.1 * NS, 0.9))
    with pytest.raises(timing.TimingError):
        timing.rph_source(time, np.zeros(5), 1.8)


# printed figures

def delays(phase):
    supplies = np.array([1.8, 1.7, 1.6, 1.5])
    return timing.Delays(
        supplies=supplies, t_phase=np.array(phase) * NS, t_wrl=np.full(4, 0.2 * NS),
        t_timer=np.full(4, 1.0 * NS), t_q_rise=np.array([0.2, 0.3, 0.3, 0.3]) * NS,
        t_q_fall=np.array([0.3, 0.2, 0.2, 0.2]) * NS,
        timer=[Sensitivity("control.xt1.xmn1", "sky130_fd_pr__nfet_01v8", 0.42, 0.15,
                           {"t_timer": 3e-10})])


ACCESS = {"access_read1_s": 1.8 * NS, "access_read0_s": 2.0 * NS}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_slower_read_and_output(order):
    access = dict(zip(ACCESS, list(ACCESS.values())[::order]))
    found = timing.figures(delays([0.5, 0.6, 0.7, 0.8]), access, 1.8)
    assert found["model_sum_ns"] == pytest.approx(1.8)
    assert found["model_sum_error_pct"] == pytest.approx(-10.0)
    assert found["t_phase_minus300mv_ns"] == pytest.approx(0.8)
    assert found["control_xt1_xmn1_ps_per_10mv"] == pytest.approx(3.0)


def test_figures_need_the_supplies():
    with pytest.raises(timing.TimingError, match="no supply"):
        timing.figures(delays([0.5, 0.6, 0.7, 0.8]), ACCESS, 1.9)


def test_word_line_wave_after_rph():
    # RPH crosses 0.9 V at 0.8 ns; WRL15 ramps from 0 to 1.8 V between 0.90 and 1.10 ns
    after, level = timing.read_word_line(TIMING / "timing.txt", 1.8)
    assert np.interp(0.2 * NS, after, level) == pytest.approx(0.5, abs=1e-6)
    grid, levels = timing.word_line_waves([TIMING / "timing.txt"] * 2, [1.8, 1.8], step=0.01 * NS)
    assert levels.shape == (2, len(grid))
    assert grid[0] == 0.0
    assert np.interp(0.3 * NS, grid, levels[0]) == pytest.approx(1.0)
    assert np.all((levels >= 0) & (levels <= 1))
