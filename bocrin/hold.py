"""Hold N-curve bench in two decks: the array's settled VGND, then the swept cell alone.

In sleep VGND is a node of tens of megohms, so the crowbar current of a swept cell would lift it
and read the margin high. The array deck (benches/hold_array.sp) holds VGND by a source, with
every cell of the array in its checkerboard state, and runs in ngspice's pipe mode: bocrin.settle
chooses each held level from the last, and at each one an operating point at two values of gmin
gives the array's current into VGND and the footer's current out of it, taken to zero gmin. The
settled level of the corner and sample is where the two are equal. The cell deck
(benches/hold_cell.sp) then sweeps Q and QB of one cell alone with its VGND pin held at that
level, a DC sweep of eight devices in place of a sweep of the whole array.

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

from bocrin import ncurve, settle, spicepipe, wrdata

# each held level is solved at the two lower values and taken to zero gmin linearly; the third
# bounds the curvature in gmin at the trial nearest the settled level
GMIN = (1e-15, 1e-14, 1e-13)

# the settled level taken to zero gmin from the two lower values (linear) and from all three
# (quadratic) must agree within this (V)
MAX_GMIN_SHIFT = 5e-3

# A trial counts only with every cell split by at least this much, signed so that a flipped cell
# is negative (V). When an operating point falls back to gmin stepping or to a transient, the
# nodesets are lost and cells can land on their metastable branch with microamperes of crowbar
# current. Such trials are simulator artefacts, so they are dropped, counted and retried nearby.
MIN_SPLIT = 0.5

# the points on either side of a crossing of a held grid (the free-curve bench) may be this many
# steps apart after dropped points
MAX_GAP = 3

# A trial whose weakest cell is split by more than the cell voltage VDD - VGND, with this much to
# spare for the drop across the 2 ohm supply resistors, is no solution at the held level (V). It
# is dropped too, as the wake bench drops such sweep points.
SPLIT_SLACK = 0.01

# an operating point that ngspice reached only through its transient fallback
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)

ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# the array deck's cells: (instance path, column, row); rows 0 to 14 of column 15 are xrow0 to
# xrow14 and row 15 of column 15 is the swept cell
CELLS = ([(f"xcol{column}.xcell{row}", column, row) for column in range(15) for row in range(16)]
         + [(f"xrow{row}", 15, row) for row in range(15)] + [("xswept", 15, 15)])


class HoldError(RuntimeError):
    pass


def check_log(text, deck):
    """Fail on any line of an ngspice log that reports an error."""
    for line in text.splitlines():
        if ERROR.match(line):
            raise HoldError(f"{deck}: {line.strip()}")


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


def weakest_split(values):
    """Smallest split Q - QB of the array's cells in their checkerboard state, signed so that a
    cell off its state is negative; values maps 'PATH.q' and 'PATH.qb' to volts."""
    weakest = float("inf")
    for path, column, row in CELLS:
        try:
            q, qb = values[f"{path}.q"], values[f"{path}.qb"]
        except KeyError as error:
            raise HoldError(f"no operating point value for {error.args[0]}") from None
        sign = 1 if (column + row) % 2 else -1
        weakest = min(weakest, sign * (q - qb))
    return weakest


class ArrayDeck:
    """The array deck in pipe mode: operating points at a held VGND and a given gmin."""

    def __init__(self, session, target=0.0, vdd=None):
        self.session = session
        self.target = target
        self.vdd = vdd
        self.points = {}
        self.dropped = 0

    def solve(self, level, gmin):
        """(array current into VGND, footer current out of it, weakest split, transient op)."""
        self.session.command(f"option gmin={gmin:g}")
        self.session.command(f"alter vhold dc={level!r}")
        log = self.session.command("op")
        fallback = any(TRANSIENT_OP.search(line) for line in log)
        values = self.session.printed("print all")
        try:
            footer = values["vfooter#branch"]
            held = values["vhold#branch"]
        except KeyError as error:
            raise HoldError(f"no operating point current {error.args[0]}") from None
        self.points[level, gmin] = (held + footer, footer, weakest_split(values), fallback)
        return self.points[level, gmin]

    def kept(self, level, gmin):
        """Whether the operating point at level and gmin has every cell in its state, split by no
        more than the cell voltage, and came without the transient fallback."""
        _, _, split, fallback = self.points[level, gmin]
        most = float("inf") if self.vdd is None else self.vdd - level + SPLIT_SLACK
        return MIN_SPLIT <= split <= most and not fallback

    def trial(self, level):
        """A settle.Trial at level: both currents taken from the two lower values of gmin to the
        target gmin, zero unless given."""
        solved = [self.solve(level, gmin) for gmin in GMIN[:2]]
        kept = all(self.kept(level, gmin) for gmin in GMIN[:2])
        if not kept:
            self.dropped += 1
        array = float(at_gmin([point[0] for point in solved], GMIN[:2], self.target))
        footer = float(at_gmin([point[1] for point in solved], GMIN[:2], self.target))
        return settle.Trial(level, array, footer, kept)


def array_figures(deck, vdd):
    """Settled level, its gmin check, the weakest cell and the dropped trials.

    gmin adds conductances from every junction to the bulk, so at a held VGND the currents are
    nearly linear in gmin, I(V) = I0(V) + gmin K(V), and each trial takes I0 from the two lower
    values. The gmin check solves the trial nearest the settled level at the third value too, and
    gives how far the level moves when the net current there is taken to zero gmin through all
    three, which estimates what the curvature in gmin leaves in the linear figure.
    """
    try:
        level, (lower, upper), trials = settle.settle(deck.trial)
    except settle.SettleError as error:
        raise HoldError(f"settled VGND: {error}") from None

    nearest = min((lower, upper), key=lambda trial: abs(trial.level - level))
    deck.solve(nearest.level, GMIN[2])
    nets = [deck.points[nearest.level, gmin][0] - deck.points[nearest.level, gmin][1]
            for gmin in GMIN]
    slope = (upper.net - lower.net) / (upper.level - lower.level)
    shift = abs(float(zero_gmin(nets, GMIN) - zero_gmin(nets[:2], GMIN[:2])) / slope)
    if shift >= MAX_GMIN_SHIFT:
        raise HoldError(f"the settled VGND taken to zero gmin from gmin {GMIN[0]:g} and "
                        f"{GMIN[1]:g} and from all three values differs by "
                        f"{1e3 * shift:.2f} mV, at least {1e3 * MAX_GMIN_SHIFT:.0f} mV")

    splits = {trial.level: min(deck.points[trial.level, gmin][2] for gmin in GMIN[:2])
              for trial in trials if trial.kept}
    weakest = min([split for trial_level, split in splits.items() if trial_level <= level]
                  + [float(np.interp(level, [lower.level, upper.level],
                                     [splits[lower.level], splits[upper.level]]))])
    return {
        "vgnd_settled_v": level,
        "vgnd_sleep_mv": 1e3 * level,
        "vgnd_gmin_check_mv": 1e3 * shift,
        "cell_voltage_v": vdd - level,
        "weakest_split_v": weakest,
        "dropped_points": deck.dropped,
        "array_trials": len(trials),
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
    """CPU time of the ngspice runs and the largest resident size of any of them, for the record
    of what the bench costs in CI."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"ngspice_peak_mb = {usage.ru_maxrss / 1024:.0f}")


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
        (folder / "hold_array.sp").write_text(deck_text(args.array, header, netlist, params))
        with spicepipe.Session(folder / "hold_array.sp", folder / "hold_array.log") as session:
            array = array_figures(ArrayDeck(session, vdd=vdd), vdd)
        params["vgnd_hold"] = array["vgnd_settled_v"]
        log = run_deck(folder, "hold_cell", deck_text(args.cell, header, netlist, params))
        check_log(log, "hold_cell")
        notes = []
        curves = ncurve.hold_figures(folder, notes, ("held",))
    except (HoldError, spicepipe.SpiceError, ncurve.NcurveError, wrdata.WrdataError) as error:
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
