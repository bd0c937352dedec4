from pathlib import Path

import numpy as np
import pytest

from bocrin import brl

CASES = Path(__file__).parent / "cases" / "brl"
ROOT = Path(__file__).parent.parent

# tests/cases/brl/README.md describes the cases
SUPPLIES = np.array([1.8, 1.4])
GRID = np.arange(5) * 0.25
FINE_GRID = np.arange(73) * 0.025


def sweeps(name="sweeps_known.txt", supplies=SUPPLIES):
    return brl.read_sweeps(CASES / name, supplies, GRID)


def edited(tmp_path, name, old, new, count=1):
    text = (CASES / name).read_text()
    assert text.count(old) >= count
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


# devices

def test_extracted_devices_found_by_terminals():
    devices = brl.find_devices(CASES / "extracted_column.spice")
    found = {name: (device.path, device.model, device.w, device.l)
             for name, device in devices.items()}
    assert found == {
        "column.xcell15.xnr1": ("x0", "sky130_fd_pr__nfet_01v8", 0.84, 0.15),
        "column.xcell15.xnr2": ("x1", "sky130_fd_pr__nfet_01v8", 0.84, 0.15),
        "column.xkeep": ("x7", "sky130_fd_pr__pfet_01v8", 0.42, 0.15),
        "column.xkeept": ("x8", "sky130_fd_pr__pfet_01v8", 0.42, 1.0),
        "column.xsense.xp": ("x9", "sky130_fd_pr__pfet_01v8_hvt", 1.68, 0.15),
        "column.xsense.xn": ("x10", "sky130_fd_pr__nfet_01v8", 0.42, 0.15),
        "column.xsense.xnt": ("x11", "sky130_fd_pr__nfet_01v8", 0.42, 2.0),
    }
    assert devices["column.xkeep"].delvto("zero") == \
        "@m.xzero.xcol.x7.msky130_fd_pr__pfet_01v8[delvto]"


def test_schematic_devices_found_through_the_hierarchy(tmp_path):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in
                               ("bocrin_column_far", "bocrin_column", "bocrin_bitcell")))
    devices = brl.find_devices(netlist)
    assert {name: device.path for name, device in devices.items()} == {
        "column.xcell15.xnr1": "xcolumn.xcell15.xnr1",
        "column.xcell15.xnr2": "xcolumn.xcell15.xnr2",
        "column.xkeep": "xcolumn.xkeep",
        "column.xkeept": "xcolumn.xkeept",
        "column.xsense.xp": "xcolumn.xsense.xp",
        "column.xsense.xn": "xcolumn.xsense.xn",
        "column.xsense.xnt": "xcolumn.xsense.xnt",
    }
    assert devices["column.xcell15.xnr1"].delvto("one") == \
        "@m.xone.xcol.xcolumn.xcell15.xnr1.msky130_fd_pr__nfet_01v8[delvto]"


@pytest.mark.parametrize("name, message", [
    ("extracted_twice.spice", r"column\.xkeep .* found 2 times"),
    ("extracted_missing.spice", r"column\.xkeept .* found 0 times"),
])
def test_device_found_twice_or_not_at_all_fails(name, message):
    with pytest.raises(brl.BrlError, match=message):
        brl.find_devices(CASES / name)


def test_netlist_without_the_column_fails(tmp_path):
    netlist = edited(tmp_path, "extracted_column.spice", ".subckt bocrin_column_far",
                     ".subckt bocrin_column_near")
    with pytest.raises(brl.BrlError, match="no subcircuit bocrin_column_far"):
        brl.find_devices(netlist)


def test_setup_names_every_device_and_spot():
    devices = brl.find_devices(CASES / "extracted_column.spice")
    text = brl.setup_text(np.array([1.8, 1.7]), FINE_GRID, devices)
    assert "set supplies = ( 1.8 1.7 )" in text
    assert "set brl_stop = 1.8" in text
    assert "set spots = ( 1.8 1.35 1.7 1.275 1.8 0.45 )" in text
    assert ('set sense_devices = ( "@m.xone.xcol.x9.msky130_fd_pr__pfet_01v8_hvt[delvto]" '
            '"@m.xone.xcol.x10.msky130_fd_pr__nfet_01v8[delvto]" '
            '"@m.xone.xcol.x11.msky130_fd_pr__nfet_01v8[delvto]" )') in text
    assert ('set current_devices = ( "@m.xone.xcol.x0.msky130_fd_pr__nfet_01v8[delvto]" '
            '"@m.xone.xcol.x1.msky130_fd_pr__nfet_01v8[delvto]" '
            '"@m.xone.xcol.x7.msky130_fd_pr__pfet_01v8[delvto]" '
            '"@m.xone.xcol.x8.msky130_fd_pr__pfet_01v8[delvto]" '
            '"@m.xzero.xcol.x7.msky130_fd_pr__pfet_01v8[delvto]" '
            '"@m.xzero.xcol.x8.msky130_fd_pr__pfet_01v8[delvto]" )') in text


def test_grid_reaches_the_corner_supply():
    assert brl.brl_grid(1.8)[-1] == pytest.approx(1.8)
    assert len(brl.brl_grid(1.8)) == 73
    assert brl.brl_grid(1.62)[-1] == pytest.approx(1.625)
    assert np.diff(brl.brl_grid(1.62)) == pytest.approx(0.025)


# sweeps

def test_sweeps_known_answer():
    high, low = sweeps()
    assert high.i_one == pytest.approx(100e-6 * GRID, abs=1e-12)
    assert low.i_one == pytest.approx(100e-6 * GRID * 1.4 / 1.8, abs=1e-12)
    assert high.i_zero == pytest.approx(-2e-6 * GRID, abs=1e-12)
    assert high.vgnd_one == pytest.approx(0.02 * GRID, abs=1e-9)
    assert high.trip == pytest.approx(0.6, abs=1e-6)
    assert low.trip == pytest.approx(0.55, abs=1e-6)


def test_cell_out_of_its_state_fails():
    with pytest.raises(brl.BrlError, match="row 15 of the copy that reads 0 .* point 3"):
        sweeps("sweeps_flipped.txt")


def test_sweep_at_another_supply_fails():
    with pytest.raises(brl.BrlError, match="1.4 V where 1.3 V was asked"):
        sweeps(supplies=np.array([1.8, 1.3]))


def test_sweep_count_must_match_supplies():
    with pytest.raises(brl.BrlError, match="2 sweeps for 3 supplies"):
        sweeps(supplies=np.array([1.8, 1.4, 1.2]))


def test_sweep_off_the_grid_fails():
    with pytest.raises(brl.BrlError, match="not on the grid"):
        brl.read_sweeps(CASES / "sweeps_known.txt", SUPPLIES, GRID[:-1])


@pytest.mark.parametrize("old, new, message", [
    ("1.0000000000e-09", "1.0e-09.5", "not a number"),
    ("1.0000000000e-09", "nan", "not finite"),
    ("1.0000000000e-09", "", "values under"),
])
def test_garbled_sweep_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "sweeps_known.txt", old, new)
    with pytest.raises(brl.BrlError, match=message):
        brl.read_sweeps(path, SUPPLIES, GRID)


def test_missing_or_empty_sweep_fails(tmp_path):
    with pytest.raises(brl.BrlError, match="no such file"):
        brl.read_sweeps(tmp_path / "sweeps.txt", SUPPLIES, GRID)
    (tmp_path / "sweeps.txt").write_text("\n")
    with pytest.raises(brl.BrlError, match="holds no data"):
        brl.read_sweeps(tmp_path / "sweeps.txt", SUPPLIES, GRID)


def test_trip_point_must_be_crossed_once(tmp_path):
    # SO of the 1.8 V sweep held high at 1 V, so it falls and rises again
    text = (CASES / "sweeps_known.txt").read_text().splitlines()
    row = text[5].split()
    row[5] = "1.8"
    text[5] = " ".join(row)
    (tmp_path / "sweeps.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(brl.BrlError, match="crosses half the supply 2 times"):
        brl.read_sweeps(tmp_path / "sweeps.txt", SUPPLIES, GRID)


def test_operating_points_known_answer_and_flipped_cell():
    brl.check_operating_points(CASES / "op_cells_known.txt", 2)
    with pytest.raises(brl.BrlError, match="2 operating points, 3 expected"):
        brl.check_operating_points(CASES / "op_cells_known.txt", 3)
    with pytest.raises(brl.BrlError, match="at supply 1.4 V, row 3 of the copy that reads 1"):
        brl.check_operating_points(CASES / "op_cells_flipped.txt", 2)


# spot checks

def spots(path):
    high, low = sweeps()
    i_one = np.array([high.i_one, low.i_one])
    i_zero = np.array([high.i_zero, low.i_zero])
    return brl.check_spots(path, SUPPLIES, GRID, i_one, i_zero)


def test_spot_checks_known_answer():
    # 10 nA off -2.01 uA against an allowance of 1 % of it and 10 pA
    assert spots(CASES / "spots_known.txt") == pytest.approx(1e-8 / (2.01e-8 + 1e-11))


@pytest.mark.parametrize("first, second", [("0.000101", "-2.005e-06"), ("0.0001005", "-2.01e-06")])
def test_spot_checks_take_the_worst_in_either_order(tmp_path, first, second):
    text = (CASES / "spots_known.txt").read_text()
    text = text.replace("1.8 1 0.0001 ", f"1.8 1 {first} ").replace("-2.01e-06", second)
    (tmp_path / "spots.txt").write_text(text)
    worst = max(abs(float(first) - 1e-4) / (0.01 * float(first) + 1e-11),
                abs(float(second) + 2e-6) / (0.01 * abs(float(second)) + 1e-11))
    assert spots(tmp_path / "spots.txt") == pytest.approx(worst)
    assert worst > 0.49


@pytest.mark.parametrize("old, new", [("0.0001 ", "0.000102 "), ("-1e-06", "1e-06")])
def test_spot_check_off_by_2_percent_or_sign_fails(tmp_path, old, new):
    path = edited(tmp_path, "spots_known.txt", old, new)
    with pytest.raises(brl.BrlError, match="at an operating point"):
        spots(path)


def test_spot_check_at_another_level_fails(tmp_path):
    path = edited(tmp_path, "spots_known.txt", "1.8 0.5 ", "1.8 0.75 ")
    with pytest.raises(brl.BrlError, match="was asked"):
        spots(path)


# sensitivities

def devices():
    return brl.find_devices(CASES / "extracted_column.spice")


def test_sense_known_answer():
    trip, sense = brl.read_sense(CASES / "sense_known.txt", devices())
    assert trip == pytest.approx(0.9)
    assert [item.device for item in sense] == ["column.xsense.xp", "column.xsense.xn",
                                              "column.xsense.xnt"]
    assert [item.slope["trip"] for item in sense] == pytest.approx(
        [0.6, 0.003 / 0.00999997, 0.03], rel=1e-9)
    assert (sense[0].model, sense[0].w, sense[0].l) == ("sky130_fd_pr__pfet_01v8_hvt", 1.68, 0.15)


def test_currents_known_answer():
    nominal, stack, keeper = brl.read_currents(CASES / "currents_known.txt", devices())
    assert nominal == pytest.approx([2e-4, -1.8e-6])
    assert [item.device for item in stack] == ["column.xcell15.xnr1", "column.xcell15.xnr2"]
    assert [item.slope for item in stack] == [{"i_one": pytest.approx(-9.7e-5)},
                                              {"i_one": pytest.approx(-2.2e-4)}]
    assert [item.device for item in keeper] == ["column.xkeep", "column.xkeept"]
    assert keeper[0].slope == {"i_one": pytest.approx(-8.8e-6), "i_zero": pytest.approx(-9e-6)}
    assert keeper[1].slope == {"i_one": pytest.approx(-1.1e-6), "i_zero": pytest.approx(-1.2e-6)}
    assert (keeper[1].model, keeper[1].w, keeper[1].l) == ("sky130_fd_pr__pfet_01v8", 0.42, 1.0)


@pytest.mark.parametrize("name, old, new, message", [
    ("sense_known.txt", "-2 0 0 2e-08", "-2 0 0 5e-06", "after the devices were restored"),
    ("sense_known.txt", "1 0 0.00999997", "1 0 0.02", "shifted by 0.02 V"),
    ("sense_known.txt", "2 0 0.01 0.0003\n", "", "rows for 3 devices"),
    ("currents_known.txt", "-2 0 0 0 0", "-2 0 0 1e-09 0", "after the devices were restored"),
    ("currents_known.txt", "1 0.03 0.01 -2.2e-06 0\n", "1 0.03 0.01 -2.2e-06 1e-9\n",
     "moved the other copy's current"),
])
def test_bad_sensitivity_rows_fail(tmp_path, name, old, new, message):
    path = edited(tmp_path, name, old, new)
    reader = brl.read_sense if name.startswith("sense") else brl.read_currents
    with pytest.raises(brl.BrlError, match=message):
        reader(path, devices())


def test_sensitivity_rows_out_of_order_fail(tmp_path):
    lines = (CASES / "sense_known.txt").read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    (tmp_path / "sense.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(brl.BrlError, match="out of order"):
        brl.read_sense(tmp_path / "sense.txt", devices())


def test_missing_sensitivity_file_fails(tmp_path):
    with pytest.raises(brl.BrlError, match="no such file"):
        brl.read_currents(tmp_path / "currents.txt", devices())


# capacitance

def test_capacitance_known_answer():
    value = brl.capacitance(CASES / "charge_known.txt", CASES / "charge_ramp.txt", FINE_GRID,
                            100e-6 * FINE_GRID)
    assert value == pytest.approx(20e-15, rel=1e-6)


def test_capacitance_halves_apart_fail():
    with pytest.raises(brl.BrlError, match="30.00 fF falling and 15.00 fF rising"):
        brl.capacitance(CASES / "charge_apart.txt", CASES / "charge_ramp.txt", FINE_GRID,
                        100e-6 * FINE_GRID)


def test_capacitance_with_wrong_dc_current_fails():
    # the DC current with its sign swapped leaves 200 uA/V of BRL in each half's charge
    with pytest.raises(brl.BrlError, match="fF falling"):
        brl.capacitance(CASES / "charge_known.txt", CASES / "charge_ramp.txt", FINE_GRID,
                        -100e-6 * FINE_GRID)


def test_capacitance_ramp_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(brl.BrlError, match="no such file"):
        brl.capacitance(CASES / "charge_known.txt", tmp_path / "charge_ramp.txt", FINE_GRID,
                        100e-6 * FINE_GRID)
    (tmp_path / "charge_ramp.txt").write_text("2E-10 1E-09\n")
    with pytest.raises(brl.BrlError, match="2 values, expected 3"):
        brl.capacitance(CASES / "charge_known.txt", tmp_path / "charge_ramp.txt", FINE_GRID,
                        100e-6 * FINE_GRID)


def test_capacitance_ramp_edge_missing_fails(tmp_path):
    (tmp_path / "charge_ramp.txt").write_text("2.2E-10 1E-09 0.8\n")
    with pytest.raises(brl.BrlError, match="no point at the ramp edge"):
        brl.capacitance(CASES / "charge_known.txt", tmp_path / "charge_ramp.txt", FINE_GRID,
                        100e-6 * FINE_GRID)


# characterise

def test_supplies_must_hold_the_corner_supply(tmp_path):
    with pytest.raises(brl.BrlError, match="leave out the corner supply"):
        brl.characterise(tmp_path, "header.spice", CASES / "extracted_column.spice", 1.8,
                         [1.7, 1.6])
    with pytest.raises(brl.BrlError, match="above the corner supply"):
        brl.characterise(tmp_path, "header.spice", CASES / "extracted_column.spice", 1.8,
                         [1.9, 1.8])


def test_missing_device_fails_before_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(brl.hold, "run_deck", pytest.fail)
    with pytest.raises(brl.BrlError, match="found 0 times"):
        brl.characterise(tmp_path, "header.spice", CASES / "extracted_missing.spice", 1.8,
                         [1.8, 1.7])


# read stack current against WRL15

def word_line_file(tmp_path, stack, vdd=1.8, flip=False):
    """A WRL15 sweep in the deck's format, the cells taken from the first sweep of
    sweeps_known.txt (at 1.8 V)."""
    lines = (CASES / "sweeps_known.txt").read_text().splitlines()
    names = lines[0].split()
    first = [float(value) for value in lines[1].split()]
    cells = [(name, value) for name, value in zip(names, first) if "xcell" in name]
    if flip:
        cells[0], cells[1] = (cells[0][0], cells[1][1]), (cells[1][0], cells[0][1])
    header = ["v-sweep", "v(vdd)", "v(brl)", "v(wrl)", "i(vone)", "i(vzero)"]
    rows = []
    for k, current in enumerate(stack):
        level = vdd * k / (len(stack) - 1)
        rows.append([k, vdd, 1.3, level, current - 2e-6, -2e-6] + [v for _, v in cells])
    text = " ".join(header + [name for name, _ in cells]) + "\n"
    text += "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows) + "\n"
    path = tmp_path / "wrl.txt"
    path.write_text(text)
    return path


def test_word_line_gain_known_answer(tmp_path):
    level, gain = brl.read_word_line(word_line_file(tmp_path, [0.0, 1e-6, 40e-6, 80e-6, 100e-6]),
                                     1.8)
    assert level == pytest.approx([0, 0.25, 0.5, 0.75, 1.0])
    assert gain == pytest.approx([0, 0.01, 0.4, 0.8, 1.0])


def test_word_line_gain_must_rise_and_cells_must_hold(tmp_path):
    with pytest.raises(brl.BrlError, match="must rise"):
        brl.read_word_line(word_line_file(tmp_path, [0.0, 50e-6, 40e-6, 80e-6, 100e-6]), 1.8)
    with pytest.raises(brl.BrlError, match="supply other"):
        brl.read_word_line(word_line_file(tmp_path, [0.0, 1e-6, 40e-6, 80e-6, 100e-6]), 1.6)
    with pytest.raises(brl.BrlError):
        brl.read_word_line(word_line_file(tmp_path, [0.0, 1e-6, 40e-6, 80e-6, 100e-6],
                                          flip=True), 1.8)
    with pytest.raises(brl.BrlError, match="no such file"):
        brl.read_word_line(tmp_path / "missing.txt", 1.8)
