"""Writes the retention test cases in this folder; run from the project's root."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from bocrin import ncurve, retention  # noqa: E402

HERE = Path(__file__).parent
VDD = 1.8

# settled level of each level sweep set (V)
LEVEL = 0.3013
LEVELS = {"nominal": LEVEL, "xclamp": LEVEL + 0.0072, "xfoot": LEVEL + 0.0003}

# C crossing of the Q and QB sweeps by mode (V); A sits at the level
CROSSINGS = {
    "held": (0.9213, 0.9263),
    "xpu0": (0.92117, 0.9302),
    "xpu1": (0.9252, 0.9263),
    "xpd0": (0.9213, 0.9202),
    "xpd1": (0.9274, 0.9263),
    "xpg0": (0.9213, 0.9263),
    "xpg1": (0.9213, 0.9263),
    "raised": (0.9283, 0.9333),
}


def write_pairs(path, x, columns):
    data = np.column_stack([value for column in columns for value in (x, column)])
    np.savetxt(path, data, fmt="%.7e")


def level_sweep(folder, tag, gmin, centre, lost=()):
    level = np.round(np.arange(0.2, 0.4001, 0.005), 6)
    cell = 1.5e-14 * np.exp((centre - level) / 0.08)
    one = 4 / 3 * cell - gmin * 500 * level
    zero = 2 / 3 * cell - gmin * 500 * level
    footer = 3.84e-12 * np.exp((level - centre) / 0.08) + gmin * 2000 * level
    split = VDD - level - 0.01
    split_zero = np.where((level >= lost[0]) & (level <= lost[1]), -1.2, split) if lost else split
    write_pairs(retention.level_file(folder, tag, gmin), level, [one, zero, footer, split, split_zero])


def cubic(voltage, a, c, e=VDD):
    return 40e-6 * (voltage - a) * (voltage - c) * (voltage - e)


def monostable(voltage):
    return 40e-6 * (voltage - 1.78) * ((voltage - 0.9) ** 2 + 0.05)


def coarse_grid():
    return np.round(np.arange(-0.1, VDD + 0.1001, 0.01), 6)


def hold_sweeps(folder, node, mode, a, c, curve=cubic):
    coarse = coarse_grid()
    path = folder / f"hold_{node}_{mode}.txt"
    np.savetxt(path, np.column_stack([coarse, curve(coarse, a, c)]), fmt="%.7e")
    span = retention.window(path)
    if span is not None:
        fine = np.arange(span[0], span[1] + retention.FINE_STEP / 2, retention.FINE_STEP)
        np.savetxt(path.with_name(f"{path.stem}_window.txt"),
                   np.column_stack([fine, curve(fine, a, c)]), fmt="%.7e")


def known(folder):
    folder.mkdir(exist_ok=True)
    for tag, centre in LEVELS.items():
        for gmin in retention.GMIN if tag == "nominal" else retention.GMIN[:2]:
            level_sweep(folder, tag, gmin, centre)
    for mode, crossings in CROSSINGS.items():
        for node, c in zip(("q", "qb"), crossings):
            hold_sweeps(folder, node, mode, LEVEL + (0.01 if mode == "raised" else 0.0), c)


def main():
    known(HERE / "known")
    (HERE / "lost").mkdir(exist_ok=True)
    level_sweep(HERE / "lost", "nominal", retention.GMIN[0], LEVEL, lost=(0.28, 0.33))
    (HERE / "monostable").mkdir(exist_ok=True)
    coarse = coarse_grid()
    for mode in ("held", "xpg1"):
        np.savetxt(HERE / "monostable" / f"hold_qb_{mode}.txt",
                   np.column_stack([coarse, monostable(coarse)]), fmt="%.7e")


if __name__ == "__main__":
    main()
