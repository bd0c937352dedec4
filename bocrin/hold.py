"""Hold N-curve bench in two decks: the array's settled VGND, then the swept cell alone.

In sleep VGND is a node of tens of megohms, so the crowbar current of a swept cell would lift it
and read the margin high. The array deck (benches/hold_array.sp) holds VGND by a source and sweeps
it, with every cell of the array in its checkerboard state: coarsely up from VSS, then finely
across the crossing at three values of gmin. The settled level of the corner and sample is where
the current that the array pushes into VGND against the source, taken to zero gmin, falls
through zero. The cell deck (benches/hold_cell.sp) then sweeps Q and QB of one cell alone with
its VGND pin held at that level, a DC sweep of eight devices in place of a sweep of the whole
array.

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

# the array deck's sweeps: coarse over the whole range at the two lower values of gmin, then fine
# across the crossing of the coarse current taken to zero gmin at all three
GMIN = (1e-15, 1e-14, 1e-13)
COARSE = tuple(f"hold_array_coarse_{gmin:.0e}.txt" for gmin in GMIN[:2])
FINE = tuple(f"hold_array_fine_{gmin:.0e}.txt" for gmin in GMIN)

# the settled level taken to zero gmin from the two lower values (linear) and from all three
# (quadratic) must agree within this (V)
MAX_GMIN_SHIFT = 5e-3

# A point of a sweep counts only with every cell split by at least this much, signed so that a
# flipped cell is negative (V). When a DC point falls back to gmin stepping, the nodesets are
# lost and cells can land on their metastable branch with microamperes of crowbar current. Such
# points are simulator artefacts, so they are dropped and counted.
MIN_SPLIT = 0.5

# a sign of the array's current counts once it leaves this band (A)
HYSTERESIS_A = 1e-14

# points of the shortest sweep: the fine sweeps have nine
MIN_SWEEP_POINTS = 5

# the points on either side of a crossing may be this many steps apart after dropped points
MAX_GAP = 3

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


def settled_level(level, current, name="sweep", kept=None):
    """VGND at which the array's net current into the held VGND falls through zero.

    The current must start positive, where the cells leak into VGND more than the clamp and
    footer take, and cross zero exactly once, downwards, inside the sweep. kept gives the index
    in the whole sweep of each point passed in, and the crossing must then lie between two points
    at most MAX_GAP steps apart.
    """
    level = np.asarray(level, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(level) < MIN_SWEEP_POINTS or np.any(np.diff(level) <= 0):
        raise HoldError(f"{name}: the VGND sweep is not a rising series of at least "
                        f"{MIN_SWEEP_POINTS} points with every cell in its state")
    crossings = ncurve.zero_crossings(level, current, HYSTERESIS_A)
    if not crossings:
        raise HoldError(f"{name}: the array's current does not cross zero between "
                        f"{level[0]:.3f} and {level[-1]:.3f} V")
    if len(crossings) > 1 or crossings[0][1] != -1:
        found = ", ".join(f"{v:.4f} V {'up' if d > 0 else 'down'}" for v, d in crossings)
        raise HoldError(f"{name}: expected one downward zero crossing, found {found}")
    crossing = crossings[0][0]
    if kept is not None:
        below = min(max(int(np.searchsorted(level, crossing)) - 1, 0), len(level) - 2)
        if kept[below + 1] - kept[below] > MAX_GAP:
            raise HoldError(f"{name}: the crossing at {crossing:.4f} V lies among more than "
                            f"{MAX_GAP - 1} points dropped for a cell off its state")
    return crossing


def at_gmin(currents, gmins, target):
    """Current at gmin target from the currents at two or more values of gmin, by the polynomial
    in gmin through them (Lagrange), linear for two."""
    total = 0.0
    for k, (current, gmin) in enumerate(zip(currents, gmins)):
        weight = 1.0
        for j, other in enumerate(gmins):
            if j != k:
                weight *= (target - other) / (gmin - other)
        total = total + weight * np.asarray(current)
    return total


def zero_gmin(currents, gmins):
    """Current at zero gmin, as at_gmin."""
    return at_gmin(currents, gmins, 0.0)


def same_points(sweeps, names):
    """The VGND points of sweeps that must share them."""
    level = sweeps[names[0]][0][0]
    for name in names[1:]:
        other = sweeps[name][0][0]
        if len(other) != len(level) or np.any(np.abs(other - level) > 1e-9):
            raise HoldError(f"{names[0]} and {name} are not on the same points")
    return level


def array_figures(folder, vdd):
    """Settled level, its gmin check, the weakest cell and the dropped points of the sweeps.

    gmin adds conductances from every junction to the bulk, so at a held VGND the array's current
    is nearly linear in gmin, I(V) = I0(V) + gmin K(V). The settled level is the crossing of I0
    taken from the fine sweeps at the two lowest values. The gmin check is how far that lies from
    the crossing of I0 taken through all three, which estimates what the curvature in gmin leaves
    in the linear figure.
    """
    folder = Path(folder)
    sweeps = {name: wrdata.read_pairs(folder / name, count=2) for name in (*COARSE, *FINE)}
    dropped = 0
    kept_points = {}
    for name, ((level, current), (_, split)) in sweeps.items():
        good = split >= MIN_SPLIT
        dropped += int((~good).sum())
        kept_points[name] = good

    level = same_points(sweeps, COARSE)
    good = kept_points[COARSE[0]] & kept_points[COARSE[1]]
    no_gmin = zero_gmin([sweeps[name][0][1] for name in COARSE], GMIN[:2])
    coarse = settled_level(level[good], no_gmin[good], "the coarse sweeps taken to zero gmin",
                           np.flatnonzero(good))
    (_, working), _ = sweeps[COARSE[0]]
    at_working = settled_level(level[good], working[good], COARSE[0], np.flatnonzero(good))
    weakest = float("inf")
    for name in COARSE:
        split = sweeps[name][1][1]
        weakest = min(weakest, split[good][level[good] <= coarse].min(),
                      float(np.interp(coarse, level[good], split[good])))

    fine = same_points(sweeps, FINE)
    if not fine[0] <= coarse <= fine[-1]:
        raise HoldError(f"{FINE[0]}: the sweep from {fine[0]:.3f} to {fine[-1]:.3f} V does not "
                        f"span the coarse level {coarse:.3f} V")
    both = np.logical_and.reduce([kept_points[name] for name in FINE])
    currents = [sweeps[name][0][1] for name in FINE]
    kept = np.flatnonzero(both)
    level = settled_level(fine[both], zero_gmin(currents[:2], GMIN[:2])[both],
                          f"{FINE[0]} and {FINE[1]} taken to zero gmin", kept)
    check = settled_level(fine[both], zero_gmin(currents, GMIN)[both],
                          "the three fine sweeps taken to zero gmin", kept)
    for name in FINE:
        (_, _), (_, split_fine) = sweeps[name]
        below = split_fine[both][fine[both] <= level]
        if len(below):
            weakest = min(weakest, below.min())

    shift = abs(level - check)
    if shift >= MAX_GMIN_SHIFT:
        raise HoldError(f"the settled VGND taken to zero gmin from gmin {GMIN[0]:g} and "
                        f"{GMIN[1]:g} and from all three values differs by "
                        f"{1e3 * shift:.2f} mV, at least {1e3 * MAX_GMIN_SHIFT:.0f} mV")
    return {
        "vgnd_settled_v": level,
        "vgnd_sleep_mv": 1e3 * level,
        "vgnd_working_gmin_mv": 1e3 * at_working,
        "vgnd_gmin_check_mv": 1e3 * shift,
        "cell_voltage_v": vdd - level,
        "weakest_split_v": weakest,
        "dropped_points": dropped,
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


def command_environment():
    """Run folder, kit header, netlist and supply of a sign-off command bench run, with the run
    folder's .spiceinit written so that ngspice finds the project's files."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=Path.cwd()))
    return folder, header, netlist, vdd


def print_cpu_time():
    """CPU time of the ngspice runs, for the record of what the bench costs in CI."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.hold", description=__doc__.split("\n")[0])
    parser.add_argument("--array", default="benches/hold_array.sp", help="array deck")
    parser.add_argument("--cell", default="benches/hold_cell.sp", help="swept-cell deck")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist, vdd = command_environment()
    except (KeyError, ValueError) as error:
        print(f"hold: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2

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
    print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
