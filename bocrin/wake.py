"""Wake bench: wake-up time, read after wake-up and retention over two sleep cycles.

Runs as a sign-off command bench. The array deck (benches/hold_array.sp) gives the settled VGND
in sleep, as in the hold bench, and the whole-macro deck (benches/wake.sp) then holds VGND there
through its sleep operating point and runs both cycles as one transient each.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bocrin import hold, settle, spicepipe, wrdata
from bocrin.access import AccessError, crossings, parse_time
from bocrin.bits import HIGH, LOW

ROWS = 16
COLUMNS = 16

# start of the run, SLEEP as a fraction of VDD and VGND from its operating point in V
SLEEP_START = 0.9
START_OFFSET = 5e-3

# VGND counts as down within this many volts of VSS
WAKE_LEVEL = 0.05

# storage nodes of a retained cell, split as a fraction of VDD, or of VDD - VGND at the start
SPLIT = 0.6

# gmin of the transient, and the one ten times lower at which VGND is held (S)
GMIN = hold.GMIN[0]
GMIN_CUT = 1e-16

WAVE_VECTORS = 3 + COLUMNS

# the top level, inlined into the whole-macro deck without its cells
TOP_LEVEL = Path("cells/bocrin_sram256.spice")

INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class WakeError(ValueError):
    pass


@dataclass
class Cycle:
    polarity: int
    wake: float
    read_correct: int
    retained: int
    started: int
    drift: float


def stored_bit(column, row, polarity):
    """Polarity 1 holds the checkerboard, a 1 where row + column is odd; polarity 0 its inverse."""
    bit = (row + column) % 2
    return bit if polarity else 1 - bit


def check_start(sleep, vgnd, held, vdd):
    if sleep[0] < SLEEP_START * vdd:
        raise WakeError(f"SLEEP starts at {sleep[0]:.3f} V, not above {SLEEP_START:g} VDD")
    if abs(vgnd[0] - held) > START_OFFSET:
        raise WakeError(f"VGND starts at {1e3 * vgnd[0]:.1f} mV, {1e3 * abs(vgnd[0] - held):.1f} "
                        "mV away from the level held through the operating point")


def sleep_end(time, sleep, vdd):
    falls = [t for t, direction in crossings(time, sleep, vdd / 2) if direction < 0]
    if not falls:
        raise WakeError("SLEEP never falls through VDD/2")
    return falls[0]


def drift(time, vgnd, held, end):
    """Largest move of VGND from the held level while asleep."""
    asleep = time <= end
    return float(np.max(np.abs(vgnd[asleep] - held)))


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


def measure_cycle(prefix, polarity, read_at, read_row, vdd, held):
    """One cycle's files, with VGND held at held (V) through the operating point."""
    time, (sleep, vgnd, gate, *outputs) = read_wave(f"{prefix}_wave.txt")
    q_start, qb_start = read_cells(f"{prefix}_start.txt")
    q_end, qb_end = read_cells(f"{prefix}_cells.txt")
    check_start(sleep, vgnd, held, vdd)
    return Cycle(polarity=polarity,
                 wake=wake_time(time, gate, vgnd, vdd),
                 read_correct=read_correct(time, outputs, read_at, read_row, polarity, vdd),
                 retained=retained(q_end, qb_end, polarity, vdd),
                 started=retained(q_start, qb_start, polarity, vdd - vgnd[0]),
                 drift=drift(time, vgnd, held, sleep_end(time, sleep, vdd)))


def figures(cycles, held, working):
    """Worst wake time, reads, retention and start states summed, the held level, how far the
    level at the transient's gmin lies from it, and the worst drift, in ns and mV."""
    return {
        "wake_ns": 1e9 * max(cycle.wake for cycle in cycles),
        "read_bits_correct": sum(cycle.read_correct for cycle in cycles),
        "bits_retained": sum(cycle.retained for cycle in cycles),
        "start_bits_correct": sum(cycle.started for cycle in cycles),
        "vgnd_sleep_mv": 1e3 * held,
        "vgnd_gmin_shift_mv": 1e3 * abs(working - held),
        "vgnd_sleep_drift_mv": 1e3 * max(cycle.drift for cycle in cycles),
    }


def working_level(deck, start):
    """Settled level of the array at the transient's gmin alone, by a search of its own from
    start; returns the level and the trials that were dropped.

    At ss_cold the root at GMIN lies some 10 mV below the bracket of the held level, and there
    the gmin current bends the log ratio enough that an extrapolation from that bracket lands
    about 2.6 mV high. Each trial is a single operating point.
    """
    def trial(level):
        if (level, GMIN) not in deck.points:
            deck.solve(level, GMIN)
        array, footer, _, _ = deck.points[level, GMIN]
        return settle.Trial(level, array, footer, deck.kept(level, GMIN))

    level, _, trials = settle.settle(trial, start=start)
    return level, sum(not trial.kept for trial in trials)


def on_netlist(text, cells, top=TOP_LEVEL):
    """A deck's text for the sign-off netlist, which defines cells: an include of one of them is
    left out, and the top level is inlined without its includes, each of which must be one of
    them."""
    lines = []
    inlined = 0
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
        elif Path(match.group(1)) == top:
            inlined += 1
            for inner in top.read_text().splitlines():
                inner_match = INCLUDE.match(inner)
                if not inner_match:
                    lines.append(inner)
                elif Path(inner_match.group(1)).stem.lower() not in cells:
                    raise WakeError(f"{top} includes {inner_match.group(1)}, which the "
                                    "sign-off netlist does not define")
        elif Path(match.group(1)).stem.lower() not in cells:
            lines.append(line)
    if inlined > 1:
        raise WakeError(f"the deck includes {top} {inlined} times")
    return "\n".join(lines) + "\n"


def netlist_cells(netlist):
    return {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.wake",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--array", default="benches/hold_array.sp", help="array deck")
    parser.add_argument("--deck", default="benches/wake.sp", help="whole-macro deck")
    parser.add_argument("--read-at", required=True, help="time of the Q sample, e.g. 248.5n")
    parser.add_argument("--read-row", type=int, required=True, help="row read after wake-up")
    args = parser.parse_args(argv)

    try:
        read_at = parse_time(args.read_at)
        if not 0 <= args.read_row < ROWS:
            raise WakeError(f"no row {args.read_row}")
    except (WakeError, AccessError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 2
    try:
        folder, header, netlist, vdd = hold.command_environment()
    except (KeyError, ValueError) as error:
        print(f"wake: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        cells = netlist_cells(netlist)

        # settled level of the array alone
        params = {"vdd": vdd}
        array_text = hold.deck_text(args.array, header, netlist, params)
        (folder / "hold_array.sp").write_text(on_netlist(array_text, cells))
        with spicepipe.Session(folder / "hold_array.sp", folder / "hold_array.log") as session:
            deck = hold.ArrayDeck(session, target=GMIN_CUT, vdd=vdd)
            array = hold.array_figures(deck, vdd)
            held = array["vgnd_settled_v"]
            working, dropped = working_level(deck, held)

        # both cycles of the whole macro from that level
        params["vgnd_level"] = held
        log = hold.run_deck(folder, "wake",
                            on_netlist(hold.deck_text(args.deck, header, netlist, params), cells))
        hold.check_log(log, "wake")
        cycles = [measure_cycle(str(folder / f"wake{polarity}"), polarity, read_at,
                                args.read_row, vdd, held)
                  for polarity in (1, 0)]
    except (WakeError, AccessError, hold.HoldError, settle.SettleError, spicepipe.SpiceError,
            wrdata.WrdataError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    for cycle in cycles:
        print(f"polarity {cycle.polarity}: {cycle.started} of {ROWS * COLUMNS} cells in their "
              f"state at the start, wake {1e9 * cycle.wake:.3f} ns, read {cycle.read_correct} "
              f"of {COLUMNS}, retained {cycle.retained} of {ROWS * COLUMNS}")
    results = {**figures(cycles, held, working),
               "vgnd_gmin_check_mv": array["vgnd_gmin_check_mv"],
               "array_trials": array["array_trials"],
               "vgnd_trials_dropped": array["dropped_points"] + dropped}
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    hold.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
