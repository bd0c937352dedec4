"""Writes write_q.txt and write_qb.txt of this folder: python3 make.py."""

from pathlib import Path

import numpy as np

START, FINE, RATIO, BAND = -0.1, 0.005, 8, 1e-6
STOP = 1.9

# k (V - a)(V - c)(V - e) in A
CURVES = {
    "q": (40e-6, 0.052, 0.853, 1.748),
    "qb": (80e-6, 0.031, 0.947, 1.702),
}


def current(voltage, k, a, c, e):
    return k * (voltage - a) * (voltage - c) * (voltage - e)


def refined(curve):
    """Rows in the order that the bench writes them: the 40 mV pass, then each 5 mV fill-in."""
    steps = round((STOP - START) / FINE)
    intervals = steps // RATIO
    coarse_v = START + FINE * RATIO * np.arange(intervals + 1)
    coarse_i = current(coarse_v, *curve)
    blocks = [np.column_stack([coarse_v, coarse_i])]
    for k in range(intervals):
        low, high = coarse_i[k], coarse_i[k + 1]
        flag = low * high <= 0 or abs(low) < BAND or abs(high) < BAND
        flag |= k > 0 and coarse_i[k - 1] > low and high >= low
        flag |= k < intervals - 1 and low > high and coarse_i[k + 2] >= high
        if flag:
            fill_v = START + FINE * (k * RATIO + np.arange(1, RATIO))
            blocks.append(np.column_stack([fill_v, current(fill_v, *curve)]))
    if steps > intervals * RATIO:
        fill_v = START + FINE * np.arange(intervals * RATIO + 1, steps + 1)
        blocks.append(np.column_stack([fill_v, current(fill_v, *curve)]))
    return np.vstack(blocks)


if __name__ == "__main__":
    folder = Path(__file__).parent
    for node, curve in CURVES.items():
        np.savetxt(folder / f"write_{node}.txt", refined(curve), fmt="%.10e")
