"""Wake-up time, read after wake-up and retention over the wake bench's two sleep cycles."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from bocrin import wrdata
from bocrin.access import AccessError, crossings, parse_time
from bocrin.bits import HIGH, LOW
from bocrin.hold import HoldError, at_gmin, settled_level

ROWS = 16
COLUMNS = 16

# start of the run, SLEEP as a fraction of VDD and VGND from its operating point in V
SLEEP_START = 0.9
START_OFFSET = 5e-3

# VGND counts as down within this many volts of VSS
WAKE_LEVEL = 0.05

# storage nodes of a retained cell, split as a fraction of VDD, or of VDD - VGND at the start
SPLIT = 0.6

# A point of a held sweep counts only with every cell split by at least this much (V). The
# others are dropped and counted, as in the hold bench.
SWEEP_SPLIT = 0.5

# A point whose weakest cell is split by more than the cell voltage VDD - VGND, with this much
# to spare for the drop across the 2 ohm supply resistors (V), is no solution at the held VGND
# and is dropped too.
SPLIT_SLACK = 0.01

# gmin of the transient and of the second held sweep, and the cut one at which VGND is held (S)
GMIN = 1e-15
GMIN_HIGH = 1e-14
GMIN_CUT = 1e-16

WAVE_VECTORS = 3 + COLUMNS


class WakeError(ValueError):
    pass


@dataclass
class Cycle:
    polarity: int
    wake: float
    read_correct: int
    retained: int
    started: int
    settled: float
    dropped: int
    gmin_shift: float
    drift: float


def stored_bit(column, row, polarity):
    """Polarity 1 holds the checkerboard, a 1 where row + column is odd; polarity 0 its inverse."""
    bit = (row + column) % 2
    return bit if polarity else 1 - bit


def check_start(sleep, vgnd, vgnd_op, vdd):
    if sleep[0] < SLEEP_START * vdd:
        raise WakeError(f"SLEEP starts at {sleep[0]:.3f} V, not above {SLEEP_START:g} VDD")
    if abs(vgnd[0] - vgnd_op) > START_OFFSET:
        raise WakeError(f"VGND starts at {1e3 * vgnd[0]:.1f} mV, "
                        f"{1e3 * abs(vgnd[0] - vgnd_op):.1f} mV away from its operating point")


def sleep_end(time, sleep, vdd):
    falls = [t for t, direction in crossings(time, sleep, vdd / 2) if direction < 0]
    if not falls:
        raise WakeError("SLEEP never falls through VDD/2")
    return falls[0]


def drift(time, vgnd, vgnd_op, end):
    """Largest move of VGND from its operating point while asleep."""
    asleep = time <= end
    return float(np.max(np.abs(vgnd[asleep] - vgnd_op)))


def wake_time(time, gate, vgnd, vdd):
    """Footer gate at VDD/2 to VGND within 50 mV of VSS; zero when VGND is already there."""
    rises = [t for t, direction in crossings(time, gate, vdd / 2) if direction > 0]
    if not rises:
        raise WakeError("the footer gate never rises through VDD/2")
    gate_on = rises[0]
    if np.interp(gate_on, time, vgnd) < WAKE_LEVEL:
        return 0.0
    falls = [t for t, direction in crossings(time, vgnd, WAKE_LEVEL, start=gate_on)
             if direction < 0]
    if not falls:
        raise WakeError(f"VGND does not fall to {1e3 * WAKE_LEVEL:g} mV after the footer "
                        f"gate rises at {gate_on:g} s")
    return falls[0] - gate_on


def read_correct(time, outputs, at, row, polarity, vdd):
    """Q0.. sampled at one time against the word stored in the row."""
    if not time[0] <= at <= time[-1]:
        raise WakeError(f"read sample at {at:g} s lies outside the waveform")
    correct = 0
    for bit, q in enumerate(outputs):
        value = float(np.interp(at, time, q))
        if stored_bit(bit, row, polarity):
            correct += value > HIGH * vdd
        else:
            correct += value < LOW * vdd
    return correct


def retained(q_end, qb_end, polarity, vdd):
    """Cells holding their value with the storage nodes split by SPLIT of VDD, column by column."""
    count = 0
    for cell, (q, qb) in enumerate(zip(q_end, qb_end)):
        column, row = divmod(cell, ROWS)
        split = q - qb if stored_bit(column, row, polarity) else qb - q
        count += split >= SPLIT * vdd
    return count


def read_wave(path):
    return wrdata.read_waves(path, WAVE_VECTORS)


def read_cells(path):
    (index, q), (index_b, qb) = wrdata.read_pairs(path, 2)
    expected = np.arange(ROWS * COLUMNS)
    if len(index) != len(expected) or np.any(index != expected) or np.any(index_b != expected):
        raise WakeError(f"{path}: expected cells 0 to {len(expected) - 1} in order")
    return q, qb


def read_sweep(path, vdd):
    """VGND, the array's current into it, and which points have every cell in its state, split
    by no more than the cell voltage."""
    (level, current), (_, weakest) = wrdata.read_pairs(path, 2)
    return level, current, (weakest >= SWEEP_SPLIT) & (weakest <= vdd - level + SPLIT_SLACK)


def settled_levels(prefix, vdd):
    """Settled VGND with gmin cut tenfold, where the deck holds it, and at the transient's gmin,
    and the points dropped.

    At a held VGND the array's current is linear in gmin, I = I0 + gmin K, so the current at the
    cut gmin follows from the sweeps at GMIN and GMIN_HIGH on the same points.
    """
    level, working, good = read_sweep(f"{prefix}_vgnd_{GMIN:.0e}.txt", vdd)
    other, high, good_high = read_sweep(f"{prefix}_vgnd_{GMIN_HIGH:.0e}.txt", vdd)
    if len(other) != len(level) or np.any(np.abs(other - level) > 1e-9):
        raise WakeError(f"{prefix}: the held sweeps at the two values of gmin are not on the "
                        "same points")
    both = np.flatnonzero(good & good_high)
    cut = at_gmin((working, high), (GMIN, GMIN_HIGH), GMIN_CUT)
    held = settled_level(level[both], cut[both], f"{prefix} at gmin {GMIN_CUT:g}", both)
    kept = np.flatnonzero(good)
    transient = settled_level(level[kept], working[kept], f"{prefix} at gmin {GMIN:g}", kept)
    return held, transient, int((~good).sum() + (~good_high).sum())


def measure_cycle(prefix, polarity, read_at, read_row, vdd):
    time, (sleep, vgnd, gate, *outputs) = read_wave(f"{prefix}_wave.txt")
    q_start, qb_start = read_cells(f"{prefix}_start.txt")
    q_end, qb_end = read_cells(f"{prefix}_cells.txt")
    vgnd_held, vgnd_transient_gmin, dropped = settled_levels(prefix, vdd)
    check_start(sleep, vgnd, vgnd_held, vdd)
    return Cycle(polarity=polarity,
                 wake=wake_time(time, gate, vgnd, vdd),
                 read_correct=read_correct(time, outputs, read_at, read_row, polarity, vdd),
                 retained=retained(q_end, qb_end, polarity, vdd),
                 started=retained(q_start, qb_start, polarity, vdd - vgnd[0]),
                 settled=vgnd_held,
                 dropped=dropped,
                 gmin_shift=abs(vgnd_transient_gmin - vgnd_held),
                 drift=drift(time, vgnd, vgnd_held, sleep_end(time, sleep, vdd)))


def figures(cycles):
    """Worst wake time, reads, retention, start states and dropped sweep points summed, worst gmin
    shift and worst drift, in ns and mV."""
    return {
        "wake_ns": 1e9 * max(cycle.wake for cycle in cycles),
        "read_bits_correct": sum(cycle.read_correct for cycle in cycles),
        "bits_retained": sum(cycle.retained for cycle in cycles),
        "start_bits_correct": sum(cycle.started for cycle in cycles),
        "vgnd_sweep_dropped": sum(cycle.dropped for cycle in cycles),
        "vgnd_gmin_shift_mv": 1e3 * max(cycle.gmin_shift for cycle in cycles),
        "vgnd_sleep_drift_mv": 1e3 * max(cycle.drift for cycle in cycles),
    }


def parse_cycle(text):
    polarity, _, prefix = text.partition(":")
    if polarity not in ("0", "1") or not prefix:
        raise WakeError(f"bad cycle {text!r}, expected POLARITY:PREFIX with polarity 0 or 1")
    return int(polarity), prefix


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.wake", description=__doc__)
    parser.add_argument("cycles", nargs="+", metavar="POLARITY:PREFIX",
                        help="one sleep cycle: files PREFIX_wave.txt, PREFIX_start.txt, "
                        "PREFIX_cells.txt, PREFIX_vgnd_1e-15.txt and PREFIX_vgnd_1e-14.txt, "
                        "relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--read-at", required=True, help="time of the Q sample, e.g. 248.5n")
    parser.add_argument("--read-row", type=int, required=True, help="row read after wake-up")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        vdd = wrdata.supply(args.vdd)
        read_at = parse_time(args.read_at)
        if not 0 <= args.read_row < ROWS:
            raise WakeError(f"no row {args.read_row}")
        cycles = []
        for text in args.cycles:
            polarity, prefix = parse_cycle(text)
            cycles.append(measure_cycle(str(wrdata.run_path(prefix)), polarity, read_at,
                                        args.read_row, vdd))
    except (WakeError, AccessError, HoldError, wrdata.WrdataError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    for cycle in cycles:
        print(f"polarity {cycle.polarity}: VGND settled at {1e3 * cycle.settled:.1f} mV, "
              f"{cycle.started} of {ROWS * COLUMNS} cells in their state at the start, wake "
              f"{1e9 * cycle.wake:.3f} ns, read {cycle.read_correct} of {COLUMNS}, retained "
              f"{cycle.retained} of {ROWS * COLUMNS}")
    for name, value in figures(cycles).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
