"""Writes the sweep and charge cases of tests/test_brl.py (python3 make_cases.py, in this folder).

The sweeps have the layout of the model column deck's sweeps.txt: two supplies, 1.8 V and
1.4 V, on a BRL grid of 0 to 1 V in 0.25 V steps. SO falls through half the supply at 0.6 V and
0.55 V, linearly between the levels either side. The charge and operating point cases have the
layout of charge.txt and op_cells.txt.
"""

import numpy as np

GRID = np.arange(5) * 0.25
SUPPLIES = (1.8, 1.4)
TRIPS = {1.8: 0.6, 1.4: 0.55}
NAMES = ["v-sweep", "v(vdd)", "v(brl)", "i(vone)", "i(vzero)", "v(so_one)", "v(vgnd_one)",
         "v(vgnd_zero)"]


CELLS = [f"v(x{copy}.xcol.xcolumn_xcell{row}_{node})"
         for copy in ("one", "zero") for row in range(16) for node in ("q", "qb")]


def cells(supply, flip=None):
    """Storage nodes of both copies, every cell holding 1 but row 15 of the copy that reads 0;
    flip (copy, row) inverts one cell."""
    values = []
    for copy in ("one", "zero"):
        for row in range(16):
            one = copy == "one" or row < 15
            if flip == (copy, row):
                one = not one
            values += [supply, 0.0] if one else [0.0, supply]
    return values


def sweep_rows(supply, flip=None):
    rows = []
    for point, level in enumerate(GRID):
        so = np.clip(supply / 2 - 2 * supply * (level - TRIPS[supply]), 0, supply)
        rows.append([level, supply, level, 100e-6 * level * supply / 1.8, -2e-6 * level, so,
                     0.02 * level, 1e-9]
                    + cells(supply, flip[:2] if flip and flip[2] == point else None))
    return rows


def write_sweeps(name, flip=None):
    with open(name, "w") as out:
        for supply in SUPPLIES:
            out.write(" ".join(NAMES + CELLS) + "\n")
            for row in sweep_rows(supply, flip if supply == 1.4 else None):
                out.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_charge(name, falling, rising):
    """BRL from 1.8 V down to 0.8 V and back at 1 V/ns, from 0.2 ns, with the DC current
    100 uA/V times BRL. The capacitive current of each half is a triangle that holds the charge
    of the capacitance falling or rising (F) over the 1 V swing and vanishes at the edges."""
    start, fall, low = 0.2e-9, 1e-9, 0.8
    time = np.concatenate([[0.0], start + np.linspace(0, 2 * fall, 41), [2.6e-9]])
    level = np.interp(time, [0, start, start + fall, start + 2 * fall, 2.6e-9],
                      [1.8, 1.8, low, 1.8, 1.8])
    current = 100e-6 * level
    for capacitance, sign, middle in ((falling, -1, start + fall / 2),
                                      (rising, 1, start + 1.5 * fall)):
        triangle = np.clip(1 - np.abs(time - middle) / (fall / 2), 0, None)
        current += sign * 2 * capacitance * (1.8 - low) / fall * triangle
    with open(name, "w") as out:
        out.write(" ".join(["time", "v(brl)", "i(vone)", "v(vdd)"] + CELLS) + "\n")
        for row in zip(time, level, current):
            out.write(" ".join(f"{value:.10e}" for value in list(row) + [1.8] + cells(1.8))
                      + "\n")


def write_operating_points(name, flip=None):
    """One operating point at each supply in the layout of op_cells.txt."""
    with open(name, "w") as out:
        for supply in SUPPLIES:
            out.write(" ".join(["vdd", "v(vdd)"] + CELLS) + "\n")
            values = [supply, supply] + cells(supply, flip if supply == 1.4 else None)
            out.write(" ".join(f"{value:.10e}" for value in values) + "\n")


write_sweeps("sweeps_known.txt")
write_sweeps("sweeps_flipped.txt", flip=("zero", 15, 3))
write_charge("charge_known.txt", 21e-15, 19e-15)
write_charge("charge_apart.txt", 30e-15, 15e-15)
write_operating_points("op_cells_known.txt")
write_operating_points("op_cells_flipped.txt", flip=("one", 3))
