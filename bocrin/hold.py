"""Hold N-curve bench in two decks: the array's settled VGND, then the swept cell alone.

In sleep VGND is a node of tens of megohms, so the crowbar current of a swept cell would lift it
and read the margin high. The array deck (benches/hold_array.sp) holds VGND by a source and sweeps
it up from VSS, with every cell of the array in its checkerboard state, at two values of gmin.
The settled level of the corner and sample is where the current that the array pushes into VGND
against the source falls through zero. The cell deck (benches/hold_cell.sp) then sweeps Q and QB
of one cell alone with its VGND pin held at that level, a DC sweep of eight devices in place of a
sweep of the whole array.

Runs as a sign-off command bench: it reads SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, seed)
and SIGNOFF_NETLIST (the bitcell), runs ngspice on both decks in SIGNOFF_DIR, and prints the
figures of both decks and of the held N-curves.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from bocrin import ncurve, wrdata

# the array deck's sweeps: coarse over the whole range, then fine across the coarse crossing at the
# working gmin and at ten times less
COARSE = "hold_array_coarse.txt"
FINE = ("hold_array_fine_1e-16.txt", "hold_array_fine_1e-17.txt")

# the settled level may move by less than this when gmin is cut ten times (V)
MAX_GMIN_SHIFT = 5e-3

# every cell of the array split by at least this much up to the settled level (V)
MIN_SPLIT = 0.5

# a sign of the array's current counts once it leaves this band (A)
HYSTERESIS_A = 1e-14

# points of the shortest sweep: the fine sweeps have six
MIN_SWEEP_POINTS = 5

ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class HoldError(RuntimeError):
    pass


def check_log(text, deck):
    """Fail on any line of an ngspice log that reports an error."""
    for line in text.splitlines():
        if ERROR.match(line):
            raise HoldError(f"{deck}: {line.strip()}")


def settled_level(level, current, name="sweep"):
    """VGND at which the array's net current into the held VGND falls through zero.

    The current must start positive at VSS, where the cells leak into VGND more than the clamp
    and footer take, and cross zero exactly once, downwards, inside the sweep.
    """
    level = np.asarray(level, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(level) < MIN_SWEEP_POINTS or np.any(np.diff(level) <= 0):
        raise HoldError(f"{name}: the VGND sweep is not a rising series of points")
    crossings = ncurve.zero_crossings(level, current, HYSTERESIS_A)
    if not crossings:
        raise HoldError(f"{name}: the array's current does not cross zero between "
                        f"{level[0]:.3f} and {level[-1]:.3f} V")
    if len(crossings) > 1 or crossings[0][1] != -1:
        found = ", ".join(f"{v:.4f} V {'up' if d > 0 else 'down'}" for v, d in crossings)
        raise HoldError(f"{name}: expected one downward zero crossing, found {found}")
    return crossings[0][0]


def array_figures(folder, vdd):
    """Settled level, its gmin shift and the weakest cell from the array deck's sweeps."""
    folder = Path(folder)
    sweeps = [wrdata.read_pairs(folder / name, count=2) for name in (COARSE, *FINE)]
    (level, current), (_, split) = sweeps[0]
    coarse = settled_level(level, current, COARSE)
    levels = []
    weakest = split[level <= coarse].min()
    for name, ((fine_level, fine_current), (_, fine_split)) in zip(FINE, sweeps[1:]):
        levels.append(settled_level(fine_level, fine_current, name))
        if not fine_level[0] <= coarse <= fine_level[-1]:
            raise HoldError(f"{name}: the sweep from {fine_level[0]:.3f} to {fine_level[-1]:.3f} V "
                            f"does not span the coarse level {coarse:.3f} V")
        below = fine_split[fine_level <= levels[-1]]
        weakest = min(weakest, below.min(), float(np.interp(levels[-1], fine_level, fine_split)))
    shift = abs(levels[1] - levels[0])
    if shift >= MAX_GMIN_SHIFT:
        raise HoldError(f"the settled VGND moves by {1e3 * shift:.2f} mV when gmin is cut ten "
                        f"times, at least {1e3 * MAX_GMIN_SHIFT:.0f} mV")
    if weakest < MIN_SPLIT:
        raise HoldError(f"a cell of the array is split by {weakest:.3f} V up to the settled "
                        f"level, less than {MIN_SPLIT} V or flipped")
    return {
        "vgnd_settled_v": levels[0],
        "vgnd_sleep_mv": 1e3 * levels[0],
        "vgnd_gmin_shift_mv": 1e3 * shift,
        "cell_voltage_v": vdd - levels[0],
        "weakest_split_v": weakest,
    }


def deck_text(deck, header, netlist, params):
    """A run deck: a title, the kit header and the netlist, parameters, and the deck's body."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise HoldError(f"{deck}: no title line")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    body = lines[1:]
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=", re.IGNORECASE)
        matches = [k for k, line in enumerate(body) if pattern.match(line)]
        if len(matches) != 1:
            raise HoldError(f"{deck}: expected one .param {name}, found {len(matches)}")
        body[matches[0]] = f".param {name}={float(value)!r}"
    return "\n".join(head + body) + "\n"


def run_deck(folder, name, text):
    """Run one deck with ngspice in folder; return its log, failing on a non-zero exit."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise HoldError(f"{name}: ngspice exited with {result.returncode}\n{tail}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.hold", description=__doc__.split("\n")[0])
    parser.add_argument("--array", default="benches/hold_array.sp", help="array deck")
    parser.add_argument("--cell", default="benches/hold_cell.sp", help="swept-cell deck")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"hold: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2
    root = Path.cwd()
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))

    try:
        params = {"vdd": vdd}
        log = run_deck(folder, "hold_array", deck_text(args.array, header, netlist, params))
        check_log(log, "hold_array")
        array = array_figures(folder, vdd)
        params["vgnd_hold"] = array["vgnd_settled_v"]
        log = run_deck(folder, "hold_cell", deck_text(args.cell, header, netlist, params))
        check_log(log, "hold_cell")
        notes = []
        curves = ncurve.hold_figures(folder, notes, ("held",))
    except (HoldError, ncurve.NcurveError, wrdata.WrdataError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"hold: note: {note}", file=sys.stderr)
    for name, value in {**array, **curves}.items():
        if name != "vgnd_settled_v":
            print(f"{name} = {value:.3f}")
    # CPU time of both ngspice runs, for the record of what the bench costs in CI
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
