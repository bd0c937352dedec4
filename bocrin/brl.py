"""BRL characterisation of the farthest column for the model.

benches/model_column.sp forces BRL of the extracted column in a read of row 15, once with the
cell holding 1 and once holding 0, on a footer that carries 16 columns. DC sweeps of BRL give the
read currents, VGND and the sense trip point at each supply, operating points give the mismatch
sensitivities of the read stack, keeper and sense inverter, and a ramp of BRL down and back up
gives the BRL capacitance. characterise() runs the deck once and checks everything it wrote.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bocrin import hold, spicepipe
from bocrin.access import crossings
from bocrin.mismatch import Sensitivity

DECK = Path("benches/model_column.sp")
NAME = "model_column"
SETUP = "model_column_setup.inc"

# BRL grid (V)
BRL_STEP = 0.025

# deck parameters: the rate of the capacitance ramp (V/s) and the delvto shift of the
# sensitivities (V)
RAMP_RATE = 1e9
DELVTO_STEP = 0.01

ROWS = 16
SELECTED_ROW = 15

# row 15's value in each copy of the column; every other row holds 1
COPIES = {"one": 1, "zero": 0}

# a cell is in its state with its storage nodes split by at least this fraction of the supply
MIN_SPLIT = 0.5

# a swept level against the grid (V)
LEVEL_TOLERANCE = 1e-6
SUPPLY_TOLERANCE = 1e-6

# A swept current must match an operating point within 1 %, or within 10 pA. ngspice's abstol is
# 1 pA, and currents that small are junction leakage below the trip point, where the read of 0
# never takes BRL.
SPOT_TOLERANCE = 0.01
SPOT_FLOOR = 10e-12

# trip point from the sweep against the servo's operating point at the corner supply (V)
TRIP_AGREEMENT = 2e-3

# Capacitance from the falling and from the rising half, each with the DC current removed. Near
# the trip point SO lags the ramp and moves charge from one half to the other, which put them
# 11 % apart at ss_cold. Their mean cancels that, and a DC current taken from the wrong supply
# or with the wrong sign would put them a factor of 2 or more apart.
CHARGE_AGREEMENT = 0.25

# a ramp edge's time point, as a fraction of the fall time
EDGE_TOLERANCE = 1e-3

# A device restored after its shift gives back the nominal figure within this (V, A). The current
# of the copy that holds no shifted device must stay within it too.
RESTORED_TRIP = 1e-6
RESTORED_CURRENT = 1e-10

# spot checks: supply (highest or lowest) and BRL as a fraction of it
SPOTS = (("high", 0.75), ("low", 0.75), ("high", 0.25))

KIT = "sky130_fd_pr__"


class BrlError(ValueError):
    pass


@dataclass(frozen=True)
class Role:
    """A device of the column found by its terminals: kit model, gate node and a node on its
    drain or source, in the column's flat node names. With joins, its other drain or source
    node must be that of the named role, as in a stack."""

    name: str
    group: str
    model: str
    gate: str
    channel: str
    joins: str = None


ROLES = (
    Role("column.xcell15.xnr1", "stack", "sky130_fd_pr__nfet_01v8", "xcolumn_xcell15_q", "vgnd",
         joins="column.xcell15.xnr2"),
    Role("column.xcell15.xnr2", "stack", "sky130_fd_pr__nfet_01v8", "wrl15", "brl"),
    Role("column.xkeep", "keeper", "sky130_fd_pr__pfet_01v8", "so", "brl"),
    Role("column.xkeept", "keeper", "sky130_fd_pr__pfet_01v8", "vss", "vdd",
         joins="column.xkeep"),
    Role("column.xsense.xp", "sense", "sky130_fd_pr__pfet_01v8_hvt", "brl", "so"),
    Role("column.xsense.xn", "sense", "sky130_fd_pr__nfet_01v8", "brl", "so"),
    Role("column.xsense.xnt", "sense", "sky130_fd_pr__nfet_01v8", "vdd", "vss",
         joins="column.xsense.xn"),
)


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    def other(self, node):
        """The drain or source node that is not node."""
        return self.source if self.drain == node else self.drain

    def delvto(self, copy):
        """The deck's handle on this device's delvto in one copy of the column."""
        return f"@m.x{copy}.xcol.{self.path}.m{self.model}[delvto]"


@dataclass
class Column:
    supplies: np.ndarray
    brl: np.ndarray
    i_one: np.ndarray
    i_zero: np.ndarray
    vgnd_one: np.ndarray
    trip: np.ndarray
    c_brl: float
    stack: list
    keeper: list
    sense: list
    wrl: np.ndarray = None        # WRL15 as a fraction of the corner supply, rising to 1
    wrl_gain: np.ndarray = None   # read stack current there over its current at WRL15 = supply


def read_word_line(path, vdd):
    """The read stack's current, i_one less i_zero, against WRL15 at the corner supply, as a
    fraction of its value with WRL15 at the supply."""
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise BrlError(f"{path}: {len(blocks)} sweeps of WRL15, one expected")
    block = blocks[0]
    check_cells(block, vdd, path)
    if np.any(np.abs(vector(block, "v(vdd)", path) - vdd) > SUPPLY_TOLERANCE):
        raise BrlError(f"{path}: WRL15 swept at a supply other than {vdd:g} V")
    level = vector(block, "v(wrl)", path) / vdd
    stack = vector(block, "i(vone)", path) - vector(block, "i(vzero)", path)
    if np.any(np.diff(level) <= 0) or abs(level[0]) > 1e-6 or abs(level[-1] - 1) > 1e-6:
        raise BrlError(f"{path}: WRL15 must rise from 0 to the supply")
    if stack[-1] <= 0 or np.any(np.diff(stack) < -1e-3 * stack[-1]):
        raise BrlError(f"{path}: read stack current must rise with WRL15")
    return level, stack / stack[-1]


# netlist

def subcircuits(text):
    """{name: (ports, element lines as tokens)} of a netlist, the first definition of each name
    as in ngspice, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise BrlError(f"netlist: .subckt {tokens[1]} inside .subckt {current[0]}")
            current = (tokens[1], [t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise BrlError("netlist: .ends without .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(tokens)
    if current is not None:
        raise BrlError(f"netlist: .subckt {current[0]} has no .ends")
    return found


def kit_devices(cells, name, path="", prefix="", nodes=None):
    """Every kit MOSFET under subcircuit name, with its instance path and its nodes in the flat
    names of Magic's extraction (xcolumn_xcell15_q)."""
    ports, elements = cells[name]
    nodes = nodes or {port: port for port in ports}

    def node(local):
        return local if local == "0" else nodes.get(local, prefix + local)

    devices = []
    for tokens in elements:
        if not tokens[0].startswith("x"):
            continue
        params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise BrlError(f"netlist: {name}: instance {tokens[0]} names no subcircuit")
        *terminals, model = positional
        instance = f"{path}.{tokens[0]}" if path else tokens[0]
        if model in cells:
            inner_ports = cells[model][0]
            if len(terminals) != len(inner_ports):
                raise BrlError(f"netlist: {instance}: {len(terminals)} nodes for the "
                               f"{len(inner_ports)} ports of {model}")
            devices += kit_devices(cells, model, instance, f"{prefix}{tokens[0]}_",
                                   {inner: node(outer)
                                    for inner, outer in zip(inner_ports, terminals)})
        elif model.startswith(KIT) and "fet" in model:
            if len(terminals) != 4:
                raise BrlError(f"netlist: {instance}: {len(terminals)} terminals on {model}")
            drain, gate, source, _ = (node(terminal) for terminal in terminals)
            devices.append(Device(instance, model, drain, gate, source,
                                  size(params, "w", instance), size(params, "l", instance)))
        elif not model.startswith(KIT):
            raise BrlError(f"netlist: {instance}: no subcircuit {model}")
    return devices


def size(params, key, instance):
    try:
        value = float(params[key])
    except (KeyError, ValueError):
        raise BrlError(f"netlist: {instance}: no numeric {key}") from None
    if not value > 0:
        raise BrlError(f"netlist: {instance}: {key}={value}")
    return value


def find_devices(netlist, cell="bocrin_column_far"):
    """{role name: Device} for every role, each found exactly once in cell."""
    cells = subcircuits(Path(netlist).read_text())
    if cell not in cells:
        raise BrlError(f"{netlist}: no subcircuit {cell}")
    devices = kit_devices(cells, cell)
    roles = {role.name: role for role in ROLES}
    found = {}
    for role in sorted(ROLES, key=lambda role: role.joins is not None):
        matches = [device for device in devices if device.model == role.model
                   and device.gate == role.gate and role.channel in (device.drain, device.source)]
        where = f"{role.channel} on drain or source"
        if role.joins:
            shared = found[role.joins].other(roles[role.joins].channel)
            matches = [device for device in matches if device.other(role.channel) == shared]
            where += f", {shared} on the other"
        if len(matches) != 1:
            raise BrlError(f"{netlist}: {role.name} ({role.model}, gate {role.gate}, {where}) "
                           f"found {len(matches)} times")
        found[role.name] = matches[0]
    return found


# the deck's setup

def brl_grid(vdd):
    count = math.ceil(vdd / BRL_STEP - 1e-9) + 1
    return BRL_STEP * np.arange(count)


def spot_points(supplies, grid):
    """(supply, grid level) of each spot check."""
    points = []
    for which, fraction in SPOTS:
        supply = float(max(supplies) if which == "high" else min(supplies))
        points.append((supply, float(grid[np.argmin(np.abs(grid - fraction * supply))])))
    return points


def sense_handles(devices):
    return [devices[role.name].delvto("one") for role in ROLES if role.group == "sense"]


def current_handles(devices):
    """(role, copy, handle): the stack devices in the copy that reads 1, then the keeper
    devices in both copies."""
    stack = [(role, "one") for role in ROLES if role.group == "stack"]
    keeper = [(role, copy) for copy in COPIES for role in ROLES if role.group == "keeper"]
    return [(role, copy, devices[role.name].delvto(copy)) for role, copy in stack + keeper]


def setup_text(supplies, grid, devices):
    """The include that the deck reads: ngspice variables for the supplies, the grid, the spot
    checks and the delvto of each device to shift."""
    def listed(values):
        return "( " + " ".join(values) + " )"

    def quoted(handles):
        return listed('"' + handle + '"' for handle in handles)

    spots = [f"{value:.9g}" for point in spot_points(supplies, grid) for value in point]
    return "\n".join([
        f"set supplies = {listed(f'{supply:.9g}' for supply in supplies)}",
        f"set brl_stop = {grid[-1]:.9g}",
        f"set brl_step = {BRL_STEP:.9g}",
        f"set spots = {listed(spots)}",
        f"set sense_devices = {quoted(sense_handles(devices))}",
        f"set current_devices = {quoted(handle for _, _, handle in current_handles(devices))}",
    ]) + "\n"


# files that the deck writes

def numbers(tokens, path, number):
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise BrlError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise BrlError(f"{path}:{number}: value not finite")
    return values


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_blocks(path, min_rows=2):
    """Blocks of a wrdata file that each analysis appended, each a header line of vector names
    and its rows: [({name: column}, array)]."""
    path = Path(path)
    if not path.is_file():
        raise BrlError(f"{path}: no such file")
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if not is_number(tokens[0]):
            blocks.append((tokens, []))
            continue
        if not blocks:
            raise BrlError(f"{path}:{number}: values before the first header")
        names, rows = blocks[-1]
        if len(tokens) != len(names):
            raise BrlError(f"{path}:{number}: {len(tokens)} values under {len(names)} names")
        rows.append(numbers(tokens, path, number))
    if not blocks:
        raise BrlError(f"{path}: file holds no data")
    for names, rows in blocks:
        if len(rows) < min_rows:
            raise BrlError(f"{path}: a block of {len(rows)} rows")
    return [({name: k for k, name in enumerate(names)}, np.array(rows)) for names, rows in blocks]


def read_lines(path, columns):
    """Rows of a file of numbers written by echo."""
    path = Path(path)
    if not path.is_file():
        raise BrlError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise BrlError(f"{path}:{number}: {len(tokens)} values, expected {columns}")
        rows.append(numbers(tokens, path, number))
    if not rows:
        raise BrlError(f"{path}: file holds no data")
    return np.array(rows)


def vector(block, name, path):
    names, data = block
    if name not in names:
        raise BrlError(f"{path}: no vector {name}")
    return data[:, names[name]]


def stored(copy, row):
    return COPIES[copy] if row == SELECTED_ROW else 1


def check_cells(block, supply, path):
    """Fail unless every cell of both copies holds its value at every point."""
    for copy in COPIES:
        for row in range(ROWS):
            split = (vector(block, f"v(x{copy}.xcol.xcolumn_xcell{row}_q)", path)
                     - vector(block, f"v(x{copy}.xcol.xcolumn_xcell{row}_qb)", path))
            if not stored(copy, row):
                split = -split
            worst = int(np.argmin(split))
            if split[worst] < MIN_SPLIT * supply:
                raise BrlError(f"{path}: at supply {supply:g} V, row {row} of the copy that "
                               f"reads {COPIES[copy]} is split by {split[worst]:.3f} V at "
                               f"point {worst}, not holding {stored(copy, row)}")


def check_operating_points(path, count):
    """Fail unless the file holds count operating points with every cell in its state."""
    blocks = read_blocks(path, min_rows=1)
    if len(blocks) != count:
        raise BrlError(f"{path}: {len(blocks)} operating points, {count} expected")
    for block in blocks:
        check_cells(block, float(vector(block, "v(vdd)", path)[0]), path)


def trip_point(brl, so, supply, path):
    """BRL where SO falls through half the supply, by linear interpolation between levels."""
    found = crossings(brl, so, supply / 2)
    if len(found) != 1 or found[0][1] != -1:
        raise BrlError(f"{path}: SO crosses half the supply {len(found)} times at supply "
                       f"{supply:g} V, falling once expected")
    return found[0][0]


@dataclass
class Sweep:
    i_one: np.ndarray
    i_zero: np.ndarray
    vgnd_one: np.ndarray
    trip: float


def read_sweep(block, supply, grid, path):
    """Currents, VGND and trip point of the DC sweep of BRL at one supply."""
    vdd = vector(block, "v(vdd)", path)
    if np.any(np.abs(vdd - supply) > SUPPLY_TOLERANCE):
        raise BrlError(f"{path}: sweep at supply {vdd[0]:g} V where {supply:g} V was asked")
    brl = vector(block, "v(brl)", path)
    if len(brl) != len(grid) or np.any(np.abs(brl - grid) > LEVEL_TOLERANCE):
        raise BrlError(f"{path}: sweep at supply {supply:g} V is not on the grid of {len(grid)} "
                       f"levels from {grid[0]:g} to {grid[-1]:g} V")
    check_cells(block, supply, path)
    return Sweep(i_one=vector(block, "i(vone)", path), i_zero=vector(block, "i(vzero)", path),
                 vgnd_one=vector(block, "v(vgnd_one)", path),
                 trip=trip_point(brl, vector(block, "v(so_one)", path), supply, path))


def read_sweeps(path, supplies, grid):
    blocks = read_blocks(path)
    if len(blocks) != len(supplies):
        raise BrlError(f"{path}: {len(blocks)} sweeps for {len(supplies)} supplies")
    return [read_sweep(block, supply, grid, path) for block, supply in zip(blocks, supplies)]


def check_spots(path, supplies, grid, i_one, i_zero):
    """Compare each spot operating point with the sweep at the same supply and level; return
    the largest difference as a fraction of what is allowed."""
    rows = read_lines(path, 4)
    expected = spot_points(supplies, grid)
    if len(rows) != len(expected):
        raise BrlError(f"{path}: {len(rows)} spot checks, {len(expected)} expected")
    worst = 0.0
    for (supply, level, one, zero), (asked_supply, asked_level) in zip(rows, expected):
        if abs(supply - asked_supply) > SUPPLY_TOLERANCE \
                or abs(level - asked_level) > LEVEL_TOLERANCE:
            raise BrlError(f"{path}: spot check at {supply:g} V, {level:g} V where "
                           f"{asked_supply:g} V, {asked_level:g} V was asked")
        s = int(np.argmin(np.abs(supplies - asked_supply)))
        v = int(np.argmin(np.abs(grid - asked_level)))
        for name, swept, solved in (("i_one", i_one[s, v], one), ("i_zero", i_zero[s, v], zero)):
            used = abs(swept - solved) / (SPOT_TOLERANCE * abs(solved) + SPOT_FLOOR)
            if used > 1:
                raise BrlError(f"{path}: {name} at {supply:g} V, BRL {level:g} V is "
                               f"{swept:.6g} A in the sweep and {solved:.6g} A at an "
                               "operating point")
            worst = max(worst, used)
    return worst


def shifted_rows(path, count, columns):
    """The nominal row, a row for each device in order and the row after every device was
    restored, each with the nominal delvto, its shift and the figures' shifts; returns (nominal
    figures, shifts per volt of delvto of each device, shifts after the restore)."""
    rows = read_lines(path, columns)
    if len(rows) != count + 2:
        raise BrlError(f"{path}: {len(rows)} rows for {count} devices, {count + 2} expected")
    if list(rows[:, 0]) != [-1] + list(range(count)) + [-2]:
        raise BrlError(f"{path}: rows out of order")
    # ngspice passes the shifted delvto on with six digits, so the shift read back from the
    # device is the one divided by
    slopes = []
    for row in rows[1:-1]:
        applied = row[2]
        if abs(applied - DELVTO_STEP) > 1e-3 * DELVTO_STEP:
            raise BrlError(f"{path}: device {int(row[0])} shifted by {applied:g} V, not "
                           f"{DELVTO_STEP:g} V")
        slopes.append(row[3:] / applied)
    return rows[0, 3:], np.array(slopes), rows[-1, 3:]


def sensitivity(role, devices, slope):
    device = devices[role.name]
    return Sensitivity(device=role.name, model=device.model, w=device.w, l=device.l, slope=slope)


def read_sense(path, devices):
    """Trip point of the servo and d trip / d delvto of each sense device, in ROLES order."""
    roles = [role for role in ROLES if role.group == "sense"]
    nominal, slopes, restored = shifted_rows(path, len(roles), 4)
    if abs(restored[0]) > RESTORED_TRIP:
        raise BrlError(f"{path}: trip point {restored[0]:g} V off after the devices were "
                       "restored")
    return float(nominal[0]), [sensitivity(role, devices, {"trip": float(slope[0])})
                               for role, slope in zip(roles, slopes)]


def read_currents(path, devices):
    """Read currents at the trip point, d i_one / d delvto of the stack devices and d i_one,
    d i_zero / d delvto of the keeper devices, each shifted in one copy, where the other copy's
    current must not move."""
    handles = current_handles(devices)
    nominal, slopes, restored = shifted_rows(path, len(handles), 5)
    if np.any(np.abs(restored) > RESTORED_CURRENT):
        raise BrlError(f"{path}: currents {list(restored)} A off after the devices were "
                       "restored")
    found = {}
    for (role, copy, _), (one, zero) in zip(handles, slopes):
        own, other = (one, zero) if copy == "one" else (zero, one)
        if abs(other) * DELVTO_STEP > RESTORED_CURRENT:
            raise BrlError(f"{path}: {role.name} shifted in the copy that reads "
                           f"{COPIES[copy]} moved the other copy's current by "
                           f"{other * DELVTO_STEP:g} A")
        found.setdefault(role, {})[f"i_{copy}"] = float(own)
    stack = [sensitivity(role, devices, slope) for role, slope in found.items()
             if role.group == "stack"]
    keeper = [sensitivity(role, devices, slope) for role, slope in found.items()
              if role.group == "keeper"]
    return nominal, stack, keeper


def capacitance(path, ramp_path, brl, i_one):
    """BRL capacitance from the charge of a fall and a rise at the same rate, each with the DC
    current at the corner supply (i_one on the grid brl) removed; the mean of both."""
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise BrlError(f"{path}: {len(blocks)} transients, one expected")
    time = vector(blocks[0], "time", path)
    level = vector(blocks[0], "v(brl)", path)
    current = vector(blocks[0], "i(vone)", path)
    check_cells(blocks[0], float(vector(blocks[0], "v(vdd)", path)[0]), path)
    ramp = read_lines(ramp_path, 3)
    if len(ramp) != 1:
        raise BrlError(f"{ramp_path}: {len(ramp)} rows, one expected")
    start, fall, low = ramp[0]
    if not (start > 0 and fall > 0 and 0 < low < level[0]):
        raise BrlError(f"{ramp_path}: bad ramp, start {start:g} s, fall {fall:g} s, "
                       f"foot {low:g} V")

    # the edges are breakpoints of the transient, and echo gives them to six digits
    edges = []
    for edge in (start, start + fall, start + 2 * fall):
        nearest = int(np.argmin(np.abs(time - edge)))
        if abs(time[nearest] - edge) > EDGE_TOLERANCE * fall:
            raise BrlError(f"{path}: no point at the ramp edge {edge:g} s")
        edges.append(nearest)
    if edges[1] != int(np.argmin(level)) or abs(level[edges[1]] - low) > 1e-5:
        raise BrlError(f"{path}: BRL at {level[edges[1]]:g} V at the foot of the ramp, "
                       f"{low:g} V expected")
    if level.min() < brl[0] or level.max() > brl[-1]:
        raise BrlError(f"{path}: BRL leaves the swept range")
    swing = level[edges[0]] - low
    excess = current - np.interp(level, brl, i_one)

    def charge(first, last):
        return float(np.trapezoid(excess[first:last + 1], time[first:last + 1]))

    falling = -charge(edges[0], edges[1]) / swing
    rising = charge(edges[1], edges[2]) / swing
    if not (falling > 0 and rising > 0) \
            or abs(falling - rising) > CHARGE_AGREEMENT * 0.5 * (falling + rising):
        raise BrlError(f"{path}: BRL capacitance {1e15 * falling:.2f} fF falling and "
                       f"{1e15 * rising:.2f} fF rising")
    return 0.5 * (falling + rising)


# run

def characterise(folder, header, netlist, vdd, supplies):
    """Run benches/model_column.sp in folder at the corner supply vdd (V) for the given supplies
    across the column (V), and return the checked Column."""
    folder = Path(folder)
    supplies = np.array([float(supply) for supply in supplies])
    if len(supplies) == 0 or np.any(supplies <= 0) or len(set(supplies)) != len(supplies):
        raise BrlError(f"supplies {list(supplies)}: distinct positive values needed")
    if np.any(supplies > vdd + SUPPLY_TOLERANCE):
        raise BrlError(f"supplies {list(supplies)} above the corner supply {vdd:g} V")
    corner = int(np.argmin(np.abs(supplies - vdd)))
    if abs(supplies[corner] - vdd) > SUPPLY_TOLERANCE:
        raise BrlError(f"supplies {list(supplies)} leave out the corner supply {vdd:g} V")
    grid = brl_grid(vdd)
    devices = find_devices(netlist)

    (folder / SETUP).write_text(setup_text(supplies, grid, devices))
    params = {"vdd": vdd, "ramp_rate": RAMP_RATE, "delvto_step": DELVTO_STEP}
    log = hold.run_deck(folder, NAME, hold.deck_text(DECK, header, netlist, params))
    for line in log.splitlines():
        if spicepipe.FAILURE.match(line):
            raise BrlError(f"{NAME}: {line.strip()}")

    sweeps = read_sweeps(folder / "sweeps.txt", supplies, grid)
    i_one = np.array([sweep.i_one for sweep in sweeps])
    i_zero = np.array([sweep.i_zero for sweep in sweeps])
    trip = np.array([sweep.trip for sweep in sweeps])
    check_spots(folder / "spots.txt", supplies, grid, i_one, i_zero)
    servo_trip, sense = read_sense(folder / "sense.txt", devices)
    if abs(servo_trip - trip[corner]) > TRIP_AGREEMENT:
        raise BrlError(f"trip point {1e3 * trip[corner]:.1f} mV from the sweep and "
                       f"{1e3 * servo_trip:.1f} mV from the servo at {vdd:g} V")
    _, stack, keeper = read_currents(folder / "currents.txt", devices)
    check_operating_points(folder / "op_cells.txt", len(SPOTS) + len(sense) + len(stack)
                           + 2 * len(keeper) + 4)
    c_brl = capacitance(folder / "charge.txt", folder / "charge_ramp.txt", grid, i_one[corner])
    wrl, wrl_gain = read_word_line(folder / "wrl.txt", vdd)
    return Column(supplies=supplies, brl=grid, i_one=i_one, i_zero=i_zero,
                  vgnd_one=np.array([sweep.vgnd_one for sweep in sweeps]), trip=trip,
                  c_brl=c_brl, stack=stack, keeper=keeper, sense=sense, wrl=wrl,
                  wrl_gain=wrl_gain)


def at_trip(result, values, k):
    return float(np.interp(result.trip[k], result.brl, values[k]))


def figures(result, vdd):
    """Trip point, BRL capacitance, read currents and VGND at the trip point at the corner
    supply and 0.3 V below it, and each sensitivity, for the command bench's printout."""
    out = {"c_brl_ff": 1e15 * result.c_brl}
    for drop in (0.0, 0.3):
        found = np.flatnonzero(np.abs(result.supplies - (vdd - drop)) <= SUPPLY_TOLERANCE)
        if len(found) != 1:
            continue
        k = int(found[0])
        tag = f"_{int(round(1e3 * drop))}mv_down" if drop else ""
        out[f"trip_mv{tag}"] = 1e3 * result.trip[k]
        out[f"i_one_ua{tag}"] = 1e6 * at_trip(result, result.i_one, k)
        out[f"i_zero_ua{tag}"] = 1e6 * at_trip(result, result.i_zero, k)
        out[f"vgnd_mv{tag}"] = 1e3 * at_trip(result, result.vgnd_one, k)
    for item in result.stack + result.keeper + result.sense:
        name = re.sub(r"\W", "_", item.device.removeprefix("column."))
        for figure, slope in item.slope.items():
            unit, scale = ("mv_per_mv", 1.0) if figure == "trip" else ("na_per_mv", 1e6)
            out[f"{name}_{figure}_{unit}"] = scale * slope
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.brl",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--steps", type=int, default=5,
                        help="supplies from the corner supply down in 0.1 V steps")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd = hold.command_environment()
    except (KeyError, ValueError) as error:
        print(f"brl: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2
    supplies = [round(vdd - 0.1 * k, 6) for k in range(args.steps)]
    try:
        result = characterise(folder, header, netlist, vdd, supplies)
    except (BrlError, hold.HoldError, OSError) as error:
        print(f"brl: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result, vdd).items():
        print(f"{name} = {value:.5g}")
    hold.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
