"""N-curve figures of an SRAM cell.

After Grossar et al., "Read stability and write-ability analysis of SRAM cells for nanometer
technologies", IEEE JSSC 41(11), 2006, section II. A source is swept across one storage node from
below 0 to above VDD, and the current that it pushes into the node is written against its voltage.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bocrin import wrdata

# Leakage-level noise can dither around zero for several points of a sweep. A sign only counts
# once the current has left this band, so that such a crossing is not counted two or three times.
HYSTERESIS_A = 1e-12

MIN_POINTS = 8


class NcurveError(ValueError):
    pass


@dataclass
class Ncurve:
    va: float
    vc: float
    ve: float
    peak: float
    trough: float
    vc_last: float

    @property
    def svnm(self):
        return self.vc - self.va

    @property
    def sinm(self):
        return self.peak

    @property
    def wtv(self):
        return self.ve - self.vc_last

    @property
    def wti(self):
        return -self.trough


def zero_crossings(voltage, current, hysteresis=HYSTERESIS_A):
    """Return [(v, direction), ...] of the zero crossings, direction +1 upward, -1 downward."""
    crossings = []
    sign = 0
    last_confirmed = 0
    for k, value in enumerate(current):
        if abs(value) <= hysteresis:
            continue
        new_sign = 1 if value > 0 else -1
        if sign and new_sign != sign:
            crossings.append((_last_zero(voltage, current, last_confirmed, k), new_sign))
        sign = new_sign
        last_confirmed = k
    return crossings


def _last_zero(voltage, current, start, stop):
    # last sign change between two points outside the band, linearly interpolated
    for k in range(stop - 1, start - 1, -1):
        i0, i1 = current[k], current[k + 1]
        if i1 == 0.0:
            return voltage[k + 1]
        if (i0 < 0) != (i1 < 0) or i0 == 0.0:
            return voltage[k] + (voltage[k + 1] - voltage[k]) * (-i0) / (i1 - i0)
    raise AssertionError("no sign change between points of opposite sign")


def check_sweep(voltage, current, name):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise NcurveError(f"{name}: voltage and current must be two columns of equal length")
    if len(voltage) < MIN_POINTS:
        raise NcurveError(f"{name}: {len(voltage)} points, at least {MIN_POINTS} needed")
    if np.any(np.diff(voltage) <= 0):
        raise NcurveError(f"{name}: swept voltage is not strictly increasing")
    return voltage, current


def analyse(voltage, current, name="curve"):
    voltage, current = check_sweep(voltage, current, name)
    return _from_crossings(voltage, current, zero_crossings(voltage, current), name)


def _from_crossings(voltage, current, crossings, name):
    if len(crossings) < 3 or len(crossings) % 2 == 0:
        raise NcurveError(f"{name}: {len(crossings)} zero crossings, expected 3 "
                          "(or 5, 7 ... where the curve touches zero near C)")
    directions = [direction for _, direction in crossings]
    if directions != [1, -1] * (len(crossings) // 2) + [1]:
        raise NcurveError(f"{name}: crossings go {directions}, expected up, down, up "
                          "(current negative below A)")

    # A flat stretch near C, seen at ss_cold with nanoampere currents, can cross zero more than
    # once. The hold figures then take the first falling crossing after A and the write figures
    # the last one before E, which gives the smaller margin of each.
    va, ve = crossings[0][0], crossings[-1][0]
    vc, vc_last = crossings[1][0], crossings[-2][0]

    between_ac = current[(voltage > va) & (voltage < vc)]
    between_ce = current[(voltage > vc_last) & (voltage < ve)]
    if not len(between_ac) or not len(between_ce):
        raise NcurveError(f"{name}: no sweep point between two crossings")
    return Ncurve(va, vc, ve, float(between_ac.max()), float(between_ce.min()), vc_last)


def write_trip(voltage, current, name="curve", step=None):
    """Return (WTV, WTI) in V and A of a curve taken with WL and both bitlines at VDD.

    A cell that keeps both states gives the crossings A, C and E, and the figures are those of
    the N-curve. A cell that has lost one state gives a single rising crossing at the state it
    kept, wherever that lies. The bitlines alone then write the lost state, so no pull on the
    node is needed and we report WTV = WTI = 0. Q and QB see the same equilibria, so both sweeps
    of such a cell are monostable and the worst of the two is zero whichever state was lost.
    Any other count or order of crossings is an error.

    With step given, the points that the figures come from must lie at most step apart: those
    around each crossing and on either side of the lowest point between C and E.
    """
    curve = hold_curve(voltage, current, name)
    if curve is None:
        return 0.0, 0.0
    if step is not None:
        check_resolution(voltage, current, curve, step, name)
    return curve.wtv, curve.wti


def check_resolution(voltage, current, curve, step, name):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    limit = step * (1 + 1e-6)
    outside = np.flatnonzero(np.abs(current) > HYSTERESIS_A)

    # a crossing comes from the points between the last one outside the band below it and the
    # first one outside the band above it
    for crossing, _ in zero_crossings(voltage, current):
        below = outside[voltage[outside] < crossing]
        above = outside[voltage[outside] > crossing]
        if not len(below) or not len(above):
            raise NcurveError(f"{name}: crossing at {crossing:.4f} V lies at an end of the sweep")
        span = voltage[below[-1]:above[0] + 1]
        if np.diff(span).max() > limit:
            raise NcurveError(f"{name}: crossing at {crossing:.4f} V lies between points "
                              f"{np.diff(span).max() * 1e3:.1f} mV apart, at most "
                              f"{step * 1e3:g} mV allowed")

    between = np.flatnonzero((voltage > curve.vc_last) & (voltage < curve.ve))
    lowest = between[np.argmin(current[between])]
    if lowest == 0 or lowest == len(voltage) - 1 or \
            max(voltage[lowest] - voltage[lowest - 1], voltage[lowest + 1] - voltage[lowest]) > limit:
        raise NcurveError(f"{name}: lowest point between C and E, at {voltage[lowest]:.4f} V, "
                          f"has no neighbours within {step * 1e3:g} mV")


def hold_curve(voltage, current, name="curve"):
    """Return the N-curve of a sweep, or None when the cell keeps a single state.

    A cell that is no longer bistable gives one rising crossing at the state it kept, and has
    no hold or write margin at all. Any other count or order of crossings is an error.
    """
    voltage, current = check_sweep(voltage, current, name)
    crossings = zero_crossings(voltage, current)
    if len(crossings) == 1 and crossings[0][1] == 1:
        return None
    return _from_crossings(voltage, current, crossings, name)


def read_curve(path):
    voltage, current = wrdata.read(path, columns=2).T
    return voltage, current


def read_refined(path):
    """Read a sweep written as a coarse pass followed by fill-in windows, in voltage order."""
    voltage, current = read_curve(path)
    order = np.argsort(voltage, kind="stable")
    return voltage[order], current[order]


def load(path):
    return analyse(*read_curve(path), name=str(path))


HOLD_MODES = ("free", "held")


def hold_figures(folder, notes=None, modes=HOLD_MODES):
    """Hold figures of the Q and QB sweeps of each mode in folder. A monostable sweep counts as
    zero margin and adds a line to notes."""
    folder = Path(folder)
    margins = {}
    for mode in modes:
        for node in ("q", "qb"):
            path = folder / f"hold_{node}_{mode}.txt"
            curve = hold_curve(*read_curve(path), name=str(path))
            if curve is None:
                margins[node, mode] = (0.0, 0.0)
                if notes is not None:
                    notes.append(f"{path}: one state left, SVNM and SINM taken as 0")
            else:
                margins[node, mode] = (curve.svnm, curve.sinm)
    figures = {}
    for mode in modes:
        figures[f"svnm_{mode}_mv"] = 1e3 * min(margins[n, mode][0] for n in ("q", "qb"))
        figures[f"sinm_{mode}_ua"] = 1e6 * min(margins[n, mode][1] for n in ("q", "qb"))
    return {
        "svnm_mv": min(figures[f"svnm_{mode}_mv"] for mode in modes),
        "sinm_ua": min(figures[f"sinm_{mode}_ua"] for mode in modes),
        **figures,
    }


def write_figures(folder, step=None):
    folder = Path(folder)
    trips = [write_trip(*read_refined(path), name=str(path), step=step)
             for path in (folder / f"write_{node}.txt" for node in ("q", "qb"))]
    return {
        "wtv_mv": 1e3 * min(wtv for wtv, _ in trips),
        "wti_ua": 1e6 * min(wti for _, wti in trips),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.ncurve",
                                     description="N-curve figures of the bench files in DIR")
    parser.add_argument("mode", choices=("hold", "write"))
    parser.add_argument("folder", nargs="?", metavar="DIR",
                        help="folder of the bench files (default $SIGNOFF_DIR)")
    parser.add_argument("--step", type=float, metavar="V",
                        help="write: largest spacing allowed around the points that the "
                             "figures come from")
    args = parser.parse_args(argv)
    if args.step is not None and not args.step > 0:
        parser.error("--step must be positive")

    if args.folder:
        folder = wrdata.run_path(args.folder)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("ncurve: no DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    notes = []
    try:
        if args.mode == "hold":
            figures = hold_figures(folder, notes)
        else:
            figures = write_figures(folder, args.step)
    except (NcurveError, wrdata.WrdataError) as error:
        print(f"ncurve: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"ncurve: note: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
