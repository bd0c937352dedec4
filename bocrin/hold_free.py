"""Free hold N-curve: one cell swept on the whole array's VGND in sleep, without mismatch.

The deck (benches/hold_free.sp) holds VGND by a source and sweeps it against each swept node, with
the other 255 cells of the checkerboard as two multiplied cells. For every point of the swept
node the free level is where the holding source's current, taken to zero gmin, falls through
zero, and the free curve is the swept node's current at that level. The held curve of the same
cell at the settled level is read from the same grid, so the two can be compared.

Runs as a sign-off command bench with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (the bitcell)
and SIGNOFF_VDD set.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from bocrin import hold, ncurve, wrdata

GMIN = (1e-15, 1e-14)
NODES = ("q", "qb")

# both groups split by at least this much at every point used (V), as in the array deck
MIN_SPLIT = hold.MIN_SPLIT

# Points where a DC solution fell back to gmin stepping and lost a group's state are dropped, and
# the points on either side of a free level may then be this many steps apart.
MAX_GAP = hold.MAX_GAP

DEVICE = re.compile(r"^[xm]", re.IGNORECASE)
MULTIPLIER = re.compile(r"(^|\s)(m|mult)\s*=", re.IGNORECASE)


class FreeError(RuntimeError):
    pass


def grouped_cell(netlist, name="bocrin_bitcell", group="bocrin_bitcell_group"):
    """The subcircuit name of netlist, renamed to group, every device multiplied by {cells}."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    start = [k for k, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise FreeError(f"expected one .subckt {name} in the netlist, found {len(start)}")
    out = []
    for line in lines[start[0]:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            out.append(line)
            return "\n".join(out) + "\n"
        if words and words[0].lower() == ".subckt":
            if len(out):
                raise FreeError(f"{name} holds a nested .subckt")
            out.append(line.replace(words[1], group, 1) + " cells=1")
        elif DEVICE.match(line):
            if MULTIPLIER.search(line):
                raise FreeError(f"device already multiplied: {words[0]}")
            out.append(line + " m={cells}")
        else:
            out.append(line)
    raise FreeError(f"no .ends after .subckt {name}")


def read_grid(path):
    """The grid of one sweep: swept node, VGND, node current, array current, weakest split."""
    pairs = wrdata.read_pairs(path, 4)
    node = pairs[0][0]
    vgnd, current, array, weakest = (values for _, values in pairs)
    levels = np.unique(np.round(vgnd, 6))
    if len(levels) < 2 or len(node) % len(levels):
        raise FreeError(f"{path}: {len(node)} points do not form a grid over "
                        f"{len(levels)} VGND levels")
    shape = (len(levels), len(node) // len(levels))
    grid = [np.reshape(values, shape) for values in (node, vgnd, current, array, weakest)]
    if np.ptp(grid[0], axis=0).max() > 1e-9 or np.ptp(grid[1], axis=1).max() > 1e-9:
        raise FreeError(f"{path}: the points are not in sweep order")
    return grid


def free_curve(node, vgnd, current, array, weakest):
    """Swept-node voltage, free VGND and node current, one point per column of the grid, the
    mask of grid points dropped for a group off its state, and the number of columns with more
    than one stable level.

    A stable level is one where the current that the array pushes into VGND falls through zero
    as VGND rises. Once the swept node lifts VGND through its own pull-down, the level depends on
    the cell's inverter, whose input is the node against VGND, so there can be two. The sweep
    then stays on the level nearest the last one, as a slow ramp of the node would.
    """
    levels = vgnd[:, 0]
    points = []
    valid = weakest >= MIN_SPLIT
    forked = 0
    for column in range(node.shape[1]):
        kept = np.nonzero(valid[:, column])[0]
        pushed = array[kept, column]
        crossings = np.nonzero((pushed[:-1] > 0) & (pushed[1:] <= 0))[0]
        if not len(crossings):
            raise FreeError(f"at {node[0, column]:.3f} V the array current does not fall "
                            f"through zero between {levels[0]:.2f} and {levels[-1]:.2f} V")
        found = []
        for crossing in crossings:
            low, high = kept[crossing], kept[crossing + 1]
            if high - low > MAX_GAP:
                raise FreeError(f"at {node[0, column]:.3f} V the points on either side of a "
                                f"free level are {high - low} steps apart")
            share = array[low, column] / (array[low, column] - array[high, column])
            level = levels[low] + share * (levels[high] - levels[low])
            flow = current[low, column] + share * (current[high, column] - current[low, column])
            found.append((level, flow))
        if len(found) > 1:
            if not points:
                raise FreeError(f"at the start of the sweep, {node[0, column]:.3f} V, VGND has "
                                f"{len(found)} stable levels")
            forked += 1
            last = points[-1][1]
            found.sort(key=lambda pair: abs(pair[0] - last))
        points.append((node[0, column], *found[0]))
    return np.array(points), ~valid, forked


def held_curve(node, vgnd, current, level):
    """The swept node's current with VGND held at level, interpolated across the grid."""
    levels = vgnd[:, 0]
    if not levels[0] <= level <= levels[-1]:
        raise FreeError(f"settled level {level:.3f} V lies outside the grid")
    k = min(np.searchsorted(levels, level, side="right") - 1, len(levels) - 2)
    share = (level - levels[k]) / (levels[k + 1] - levels[k])
    return node[k], current[k] + share * (current[k + 1] - current[k])


def figures(folder, vdd):
    """Write the free and held curves of both nodes into folder and return the bench figures."""
    folder = Path(folder)
    grids = {}
    curves = {}
    dropped = {}
    forks = {}
    for node_name in NODES:
        low, high = (read_grid(folder / f"hold_free_{node_name}_{gmin:.0e}.txt")
                     for gmin in GMIN)
        if any(not np.allclose(a, b, atol=1e-9) for a, b in zip(low[:2], high[:2])):
            raise FreeError(f"{node_name}: the sweeps at the two values of gmin differ in their "
                            "points")
        node, vgnd = low[0], low[1]
        current = hold.zero_gmin((low[2], high[2]), GMIN)
        array = hold.zero_gmin((low[3], high[3]), GMIN)
        weakest = np.minimum(low[4], high[4])
        grids[node_name] = node, vgnd, current
        curves[node_name], dropped[node_name], forks[node_name] = free_curve(
            node, vgnd, current, array, weakest)
        dropped[node_name] = dropped[node_name], vgnd
        np.savetxt(folder / f"hold_{node_name}_free.txt", curves[node_name][:, [0, 2]],
                   fmt="%.10g")

    # The cell stores 0, so with QB forced to VDD it sits as it would unswept, and the free level
    # there is the settled level of the array.
    qb_curve = curves["qb"]
    settled = float(qb_curve[np.argmin(np.abs(qb_curve[:, 0] - vdd)), 1])
    lift = max(float(np.max(curve[:, 1])) for curve in curves.values())

    # The grid reaches levels at which the groups lose their split, so only the points dropped
    # below the highest free level count.
    lost = sum(int(np.count_nonzero(mask & (vgnd <= lift))) for mask, vgnd in dropped.values())
    for node_name, (node, vgnd, current) in grids.items():
        voltage, held = held_curve(node, vgnd, current, settled)
        np.savetxt(folder / f"hold_{node_name}_held.txt", np.column_stack([voltage, held]),
                   fmt="%.10g")
    notes = []
    curves = ncurve.hold_figures(folder, notes, ("free", "held"))
    return {
        "vgnd_sleep_mv": 1e3 * settled,
        "vgnd_lift_mv": 1e3 * lift,
        "dropped_points": lost,
        "two_level_points": sum(forks.values()),
        "svnm_mv": curves["svnm_free_mv"],
        "sinm_ua": curves["sinm_free_ua"],
        "svnm_held_mv": curves["svnm_held_mv"],
        "sinm_held_ua": curves["sinm_held_ua"],
        "svnm_free_less_held_mv": curves["svnm_free_mv"] - curves["svnm_held_mv"],
    }, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.hold_free",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--deck", default="benches/hold_free.sp", help="free-curve deck")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist, vdd = hold.command_environment()
    except (KeyError, ValueError) as error:
        print(f"hold_free: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        group = grouped_cell(Path(netlist).read_text())
        (folder / "hold_group.spice").write_text(group)
        text = hold.deck_text(args.deck, header, netlist, {"vdd": vdd})
        hold.check_log(hold.run_deck(folder, "hold_free", text), "hold_free")
        result, notes = figures(folder, vdd)
    except (FreeError, hold.HoldError, ncurve.NcurveError, wrdata.WrdataError, OSError) as error:
        print(f"hold_free: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"hold_free: note: {note}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    hold.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
