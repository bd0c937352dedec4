"""Wake-up time, read after wake-up and retention over the wake bench's two sleep cycles."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from bocrin import wrdata
from bocrin.access import AccessError, crossings, parse_time
from bocrin.bits import HIGH, LOW

ROWS = 16
COLUMNS = 16

# start of the run, SLEEP as a fraction of VDD and VGND from its operating point in V
SLEEP_START = 0.9
START_OFFSET = 5e-3

# VGND counts as down within this many volts of VSS
WAKE_LEVEL = 0.05

# storage nodes of a retained cell, split as a fraction of VDD
SPLIT = 0.6

WAVE_VECTORS = 3 + COLUMNS


class WakeError(ValueError):
    pass


@dataclass
class Cycle:
    polarity: int
    wake: float
    read_correct: int
    retained: int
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
    pairs = wrdata.read_pairs(path, WAVE_VECTORS)
    time = pairs[0][0]
    for t, _ in pairs[1:]:
        if not np.array_equal(t, time):
            raise WakeError(f"{path}: vectors on different time axes")
    if np.any(np.diff(time) <= 0):
        raise WakeError(f"{path}: time column is not increasing")
    return time, [value for _, value in pairs]


def read_cells(path):
    (index, q_end), (index_b, qb_end) = wrdata.read_pairs(path, 2)
    expected = np.arange(ROWS * COLUMNS)
    if len(index) != len(expected) or np.any(index != expected) or np.any(index_b != expected):
        raise WakeError(f"{path}: expected cells 0 to {len(expected) - 1} in order")
    return q_end, qb_end


def read_levels(path):
    ((index, levels),) = wrdata.read_pairs(path, 1)
    if len(levels) != 2:
        raise WakeError(f"{path}: {len(levels)} levels, expected VGND at the two gmin values")
    return float(levels[0]), float(levels[1])


def measure_cycle(prefix, polarity, read_at, read_row, vdd):
    time, (sleep, vgnd, gate, *outputs) = read_wave(f"{prefix}_wave.txt")
    q_end, qb_end = read_cells(f"{prefix}_cells.txt")
    vgnd_low_gmin, vgnd_op = read_levels(f"{prefix}_levels.txt")
    check_start(sleep, vgnd, vgnd_op, vdd)
    return Cycle(polarity=polarity,
                 wake=wake_time(time, gate, vgnd, vdd),
                 read_correct=read_correct(time, outputs, read_at, read_row, polarity, vdd),
                 retained=retained(q_end, qb_end, polarity, vdd),
                 gmin_shift=abs(vgnd_op - vgnd_low_gmin),
                 drift=drift(time, vgnd, vgnd_op, sleep_end(time, sleep, vdd)))


def figures(cycles):
    """Worst wake time, reads and retention summed, worst gmin shift and drift, in ns and mV."""
    return {
        "wake_ns": 1e9 * max(cycle.wake for cycle in cycles),
        "read_bits_correct": sum(cycle.read_correct for cycle in cycles),
        "bits_retained": sum(cycle.retained for cycle in cycles),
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
                        help="one sleep cycle: files PREFIX_wave.txt, PREFIX_cells.txt and "
                        "PREFIX_levels.txt, relative to $SIGNOFF_DIR when that is set")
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
    except (WakeError, AccessError, wrdata.WrdataError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    for cycle in cycles:
        print(f"polarity {cycle.polarity}: wake {1e9 * cycle.wake:.3f} ns, read "
              f"{cycle.read_correct} of {COLUMNS}, retained {cycle.retained} of {ROWS * COLUMNS}")
    for name, value in figures(cycles).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
