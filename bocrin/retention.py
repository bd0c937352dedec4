"""Retention in sleep for the model: the settled VGND, the hold margin of one cell there, and
their slopes against the delvto of the devices that set them.

Without mismatch every cell of a checkerboard state carries the same current into a held VGND,
so the array is one cell of each state with its current taken 128 times (benches/model_hold.sp).
A DC sweep of the held level at two values of gmin gives the array's and the footer's currents
taken to zero gmin, and the settled level is where they cross. The swept cell of the hold bench
then sits on its own VGND at that level, and its Q and QB sweeps give the SVNM as the hold bench
does. Each slope comes from a rerun with one device's delvto moved by 10 mV.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bocrin import hold, mismatch, ncurve, settle, spicepipe, wrdata

DECK = "benches/model_hold.sp"
CELL_DECK = "benches/hold_cell.sp"

CELLS_PER_STATE = 128

# held level sweep (V): start, stop, step
LEVEL_SWEEP = (0.005, 0.72, 0.002)

# the two values of gmin that each level sweep is taken to zero from, and the third that checks
# the nominal sweep's curvature in gmin, as in the hold bench
GMIN = hold.GMIN

# step of the swept cell's sweeps, as in benches/hold_cell.sp (V)
CELL_STEP = 0.005

# Each sweep is run again this far either side of its C crossing at this step (V). At ss_cold the
# current near C is flat, and on the 5 mV grid the crossing reads up to 0.85 mV high, by an error
# that changes with the level and the device shifts (benches/hold_cell.sp at ss_cold in 5, 1 and
# 0.2 mV steps, commit 3fb0ec5). That put 10 to 20 % of error on the slopes.
WINDOW = 0.006
FINE_STEP = 0.0002

# delvto shift of a slope, and the shift of the swept cell's VGND for d SVNM / d level (V)
SHIFT = 0.01

FOOTER_DEVICES = ("xclamp", "xfoot")
LATCH_DEVICES = ("xpu0", "xpu1", "xpd0", "xpd1", "xpg0", "xpg1")
NODES = ("q", "qb")

# Without mismatch the cell is symmetric, so both sweeps give the same SVNM and the smaller of
# the two has a kink there. A device of one inverter moves the C crossing of one sweep alone, so
# the slope of the smaller margin is one-sided: a shift one way lowers that sweep's margin, and a
# shift the other way leaves the other sweep the smaller. Each sweep's slope is therefore given
# too, and the model should take the two sweeps apart.
SVNM_FIGURES = {"svnm": "svnm", "svnm_q": "q", "svnm_qb": "qb"}

# file tags of the unshifted level sweeps and of the swept cell's unshifted and raised sweeps
NOMINAL = "nominal"
HELD = "held"
RAISED = "raised"

DEVICE = re.compile(r"^(x\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


class RetentionError(RuntimeError):
    pass


@dataclass
class Hold:
    level: float            # V above VSS
    level_slopes: list      # mismatch.Sensitivity, slope {"level": V/V}
    svnm: float             # V, the smaller of svnm_q and svnm_qb
    svnm_slopes: list       # mismatch.Sensitivity, slope {"svnm", "svnm_q", "svnm_qb": V/V}
    d_svnm_d_level: float   # V/V
    svnm_q: float           # V, Q sweep
    svnm_qb: float          # V, QB sweep


def devices(netlist, cell, names):
    """(model, w, l) of the named devices of a subcircuit, from every definition of it in the
    netlist text, which must agree."""
    found = {name: set() for name in names}
    definitions = 0
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            definitions += inside
            seen = set()
        elif keyword == ".ends" and inside:
            inside = False
            if seen != set(found):
                raise RetentionError(f"{cell}: a definition lacks "
                                     f"{', '.join(sorted(set(found) - seen))}")
        elif inside and keyword in found:
            match = DEVICE.match(line.strip())
            sizes = dict((key.lower(), float(value)) for key, value in
                         SIZE.findall(match.group(3))) if match else {}
            if keyword in seen:
                raise RetentionError(f"{cell}: device {words[0]} twice in one definition")
            if set(sizes) != {"w", "l"}:
                raise RetentionError(f"{cell}: no model, w and l in {line.strip()}")
            seen.add(keyword)
            found[keyword].add((match.group(2).lower(), sizes["w"], sizes["l"]))
    if not definitions:
        raise RetentionError(f"the netlist does not define {cell}")
    for name, sizes in found.items():
        if len(sizes) != 1:
            raise RetentionError(f"{cell}.{name}: found as {sorted(sizes) or 'nothing'} in "
                                 f"{definitions} definitions")
    return {name: sizes.pop() for name, sizes in found.items()}


def device_path(instance, name, model):
    """delvto of the kit device of an instance's device, for print and alter."""
    return f"@m.{instance}.{name}.m{model}[delvto]"


# level sweeps

def level_file(folder, tag, gmin):
    return Path(folder) / f"level_{tag}_{gmin:g}.txt"


def read_level(path):
    """Held level, array current, footer current and the weaker cell's split of one sweep."""
    (level, one), *rest = wrdata.read_pairs(path, 5)
    (_, zero), (_, footer), (_, split_one), (_, split_zero) = rest
    if any(not np.array_equal(axis, level) for axis, _ in rest):
        raise RetentionError(f"{path}: vectors on different level axes")
    if len(level) < 3 or np.any(np.diff(level) <= 0):
        raise RetentionError(f"{path}: held level is not a rising sweep")
    array = CELLS_PER_STATE * (one + zero)
    return level, array, footer, np.minimum(split_one, split_zero)


def level_crossing(folder, tag, gmins, vdd):
    """Settled level of one sweep set, the currents taken to zero gmin through gmins."""
    sweeps = [read_level(level_file(folder, tag, gmin)) for gmin in gmins]
    level = sweeps[0][0]
    for other in sweeps[1:]:
        if not np.array_equal(other[0], level):
            raise RetentionError(f"level sweeps of {tag} on different level axes")
    array = hold.zero_gmin([sweep[1] for sweep in sweeps], gmins)
    footer = hold.zero_gmin([sweep[2] for sweep in sweeps], gmins)
    weakest = np.min([sweep[3] for sweep in sweeps], axis=0)
    kept = (weakest >= hold.MIN_SPLIT) & (weakest <= vdd - level + hold.SPLIT_SLACK)

    indices = np.flatnonzero(kept)
    if len(indices) < 2:
        raise RetentionError(f"{tag}: {len(indices)} points of the level sweep with both cells "
                             "in their state")
    above_zero = array[indices] > footer[indices]
    changes = np.flatnonzero(above_zero[:-1] != above_zero[1:])
    if len(changes) != 1 or not above_zero[changes[0]]:
        raise RetentionError(f"{tag}: the array's net current changes sign {len(changes)} times "
                             "over the level sweep, expected once from above zero to below")
    below, above = indices[changes[0]], indices[changes[0] + 1]
    if above - below > hold.MAX_GAP:
        raise RetentionError(f"{tag}: the points around the settled level, "
                             f"{level[below]:.3f} and {level[above]:.3f} V, are "
                             f"{above - below} steps apart after points with a cell off its "
                             "state were dropped")
    return float(settle.crossing(*(settle.Trial(float(level[k]), float(array[k]),
                                                float(footer[k])) for k in (below, above))))


def settled_levels(folder, vdd):
    """Settled level at each device shift, by tag; the nominal one checked against the level
    taken to zero gmin through all three values."""
    levels = {tag: level_crossing(folder, tag, GMIN[:2], vdd)
              for tag in (NOMINAL, *FOOTER_DEVICES)}
    curved = level_crossing(folder, NOMINAL, GMIN, vdd)
    if abs(curved - levels[NOMINAL]) >= hold.MAX_GMIN_SHIFT:
        raise RetentionError(f"the settled VGND taken to zero gmin from {GMIN[0]:g} and "
                             f"{GMIN[1]:g} and from all three values differs by "
                             f"{1e3 * abs(curved - levels[NOMINAL]):.2f} mV")
    return levels


# swept cell

def window(path):
    """Span of the fine sweep around the C crossing of a coarse sweep; None where the sweep
    keeps one state."""
    curve = ncurve.hold_curve(*ncurve.read_curve(path), name=str(path))
    if curve is None:
        return None
    return float(curve.vc) - WINDOW, float(curve.vc) + WINDOW


def refined(path):
    """A coarse sweep with its points inside the span of its fine sweep replaced by those."""
    voltage, current = ncurve.read_curve(path)
    if window(path) is None:
        return voltage, current
    window_path = path.with_name(f"{path.stem}_window.txt")
    fine_voltage, fine_current = ncurve.check_sweep(*ncurve.read_curve(window_path),
                                                    str(window_path))
    if not voltage[0] < fine_voltage[0] < fine_voltage[-1] < voltage[-1]:
        raise RetentionError(f"{window_path}: fine sweep outside the coarse one")
    outside = (voltage < fine_voltage[0]) | (voltage > fine_voltage[-1])
    merged_voltage = np.concatenate([voltage[outside], fine_voltage])
    order = np.argsort(merged_voltage, kind="stable")
    return merged_voltage[order], np.concatenate([current[outside], fine_current])[order]


def margins(folder, notes):
    """SVNM of the swept cell's Q and QB sweeps and the smaller of the two, by mode, taken as
    bocrin.ncurve.hold_figures takes them: a sweep that keeps one state has none, and adds a note.
    A nominal cell with one state left fails, since it gives no slopes."""
    found = {}
    for mode in (HELD, *LATCH_DEVICES, RAISED):
        for node in NODES:
            path = Path(folder) / f"hold_{node}_{mode}.txt"
            curve = ncurve.hold_curve(*refined(path), name=str(path))
            if curve is None and mode == HELD:
                raise RetentionError(f"{path}: the swept cell keeps one state at the nominal "
                                     "level")
            if curve is None:
                notes.append(f"{path}: one state left, SVNM taken as 0")
            found[mode, node] = 0.0 if curve is None else curve.svnm
        found[mode, "svnm"] = min(found[mode, node] for node in NODES)
    return found


def hold_from_files(folder, vdd, footer, bitcell, notes=None):
    """The Hold figures from the files of a run; footer and bitcell map device names to
    (model, w, l)."""
    levels = settled_levels(folder, vdd)
    svnm = margins(folder, [] if notes is None else notes)
    level_slopes = [mismatch.Sensitivity(f"footer.{name}", *footer[name],
                                         {"level": (levels[name] - levels[NOMINAL]) / SHIFT})
                    for name in FOOTER_DEVICES]
    svnm_slopes = [mismatch.Sensitivity(f"bitcell.{name}", *bitcell[name],
                                        {figure: (svnm[name, key] - svnm[HELD, key]) / SHIFT
                                         for figure, key in SVNM_FIGURES.items()})
                   for name in LATCH_DEVICES]
    return Hold(level=levels[NOMINAL], level_slopes=level_slopes, svnm=svnm[HELD, "svnm"],
                svnm_slopes=svnm_slopes,
                d_svnm_d_level=(svnm[RAISED, "svnm"] - svnm[HELD, "svnm"]) / SHIFT,
                svnm_q=svnm[HELD, "q"], svnm_qb=svnm[HELD, "qb"])


# ngspice sessions

class Bench:
    """A deck in pipe mode, whose analyses are rerun with one device's delvto moved."""

    def __init__(self, session, folder, vdd):
        self.session = session
        self.folder = Path(folder)
        self.vdd = vdd

    def delvto(self, path):
        values = self.session.printed(f"print {path}")
        if path.lower() not in values:
            raise RetentionError(f"ngspice printed no {path}")
        return values[path.lower()]

    def shifted(self, path, run):
        """Run with the device's delvto moved by SHIFT, then restore and check it."""
        nominal = self.delvto(path)
        self.session.command(f"alter {path} = {nominal + SHIFT!r}")
        if abs(self.delvto(path) - nominal - SHIFT) > 1e-9:
            raise RetentionError(f"alter of {path} did not take")
        run()
        self.session.command(f"alter {path} = {nominal!r}")
        if abs(self.delvto(path) - nominal) > 1e-12:
            raise RetentionError(f"{path} not restored")

    def level_sweeps(self, tag, gmins):
        """benches/model_hold.sp: the held level swept at each gmin."""
        start, stop, step = LEVEL_SWEEP
        for gmin in gmins:
            self.session.command(f"option gmin={gmin:g}")
            self.session.command(f"dc vhold {start!r} {stop!r} {step!r}")
            self.session.command("let one = -i(vone)")
            self.session.command("let zero = -i(vzero)")
            self.session.command("let footer = i(vfooter)")
            self.session.command("let split_one = v(xone.q) - v(xone.qb)")
            self.session.command("let split_zero = v(xzero.qb) - v(xzero.q)")
            self.session.command(f"wrdata {level_file('.', tag, gmin).name} "
                                 "one zero footer split_one split_zero")
            self.session.command("destroy all")

    def sweep(self, node, start, stop, step, name):
        self.session.command(f"dc v{node} {start!r} {stop!r} {step!r}")
        self.session.command(f"let iin = -i(v{node})")
        self.session.command(f"wrdata {name} iin")
        self.session.command("destroy all")

    def cell_sweeps(self, mode, coarse=True):
        """benches/hold_cell.sp: the sweeps of its control section, written under mode unless
        they are there already, then the fine sweep around each C crossing."""
        for node in NODES:
            name = f"hold_{node}_{mode}"
            self.session.command(f"alter r{node} = 1m")
            if coarse:
                self.sweep(node, -0.1, self.vdd + 0.1, CELL_STEP, f"{name}.txt")
            span = window(self.folder / f"{name}.txt")
            if span is not None:
                self.sweep(node, *span, FINE_STEP, f"{name}_window.txt")
            self.session.command(f"alter r{node} = 1e15")


def characterise(folder, header, netlist, vdd, deck=DECK, cell_deck=CELL_DECK, notes=None):
    """Settled VGND in sleep, SVNM of the hold N-curve at that level, and their slopes.

    The level comes from deck. The swept cell is the hold bench's cell deck, whose own control
    section writes the nominal curves as it loads; every other pair of curves repeats its sweeps.
    Each curve is read with its fine window, so the SVNM can differ from the hold bench's, which
    reads the 5 mV grid alone, by the error of that grid at C.
    """
    folder = Path(folder)
    text = Path(netlist).read_text()
    footer = devices(text, "bocrin_footer", FOOTER_DEVICES)
    bitcell = devices(text, "bocrin_bitcell", LATCH_DEVICES)

    # fail before simulating on a device whose mismatch the model could not weight
    for size in (*footer.values(), *bitcell.values()):
        mismatch.sigma_delvto(*size)

    # no file of an earlier run may stand in for one that ngspice failed to write
    for stale in (*folder.glob("level_*.txt"), *folder.glob("hold_*.txt")):
        stale.unlink()

    (folder / "model_hold.sp").write_text(hold.deck_text(deck, header, netlist, {"vdd": vdd}))
    with spicepipe.Session(folder / "model_hold.sp", folder / "model_hold.log") as session:
        bench = Bench(session, folder, vdd)
        bench.level_sweeps(NOMINAL, GMIN)
        for name in FOOTER_DEVICES:
            bench.shifted(device_path("xfooter", name, footer[name][0]),
                          lambda: bench.level_sweeps(name, GMIN[:2]))
    level = settled_levels(folder, vdd)[NOMINAL]

    params = {"vdd": vdd, "vgnd_hold": level}
    (folder / "hold_cell.sp").write_text(hold.deck_text(cell_deck, header, netlist, params))
    with spicepipe.Session(folder / "hold_cell.sp", folder / "hold_cell.log") as session:
        bench = Bench(session, folder, vdd)
        bench.cell_sweeps(HELD, coarse=False)
        for name in LATCH_DEVICES:
            bench.shifted(device_path("xswept", name, bitcell[name][0]),
                          lambda: bench.cell_sweeps(name))
        session.command(f"alter vhold dc={level + SHIFT!r}")
        bench.cell_sweeps(RAISED)
    return hold_from_files(folder, vdd, footer, bitcell, notes)


def figures(result):
    """Printed figures: mV for the level and margin, V/V for every slope."""
    printed = {"level_mv": 1e3 * result.level, "svnm_mv": 1e3 * result.svnm,
               "d_svnm_d_level": result.d_svnm_d_level}
    for item in result.level_slopes:
        printed[f"d_level_d_delvto_{item.device.split('.')[-1]}"] = item.slope["level"]
    printed["svnm_q_mv"] = 1e3 * result.svnm_q
    printed["svnm_qb_mv"] = 1e3 * result.svnm_qb
    for item in result.svnm_slopes:
        name = item.device.split(".")[-1]
        for figure, slope in item.slope.items():
            printed[f"d_{figure}_d_delvto_{name}"] = slope
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.retention",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--deck", default=DECK, help="level deck")
    parser.add_argument("--cell", default=CELL_DECK, help="swept-cell deck")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist, vdd = hold.command_environment()
    except (KeyError, ValueError) as error:
        print(f"retention: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2

    notes = []
    try:
        result = characterise(folder, header, netlist, vdd, args.deck, args.cell, notes)
    except (RetentionError, hold.HoldError, settle.SettleError, spicepipe.SpiceError,
            ncurve.NcurveError, wrdata.WrdataError, mismatch.MismatchError, OSError) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"retention: note: {note}", file=sys.stderr)
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    hold.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
