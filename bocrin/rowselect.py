"""Decoder row selection: which word lines rise in each address slot.

Slot k of the bench holds address k. The slot is split where its read phase begins. Before that,
WLk must rise above VDD/2 and no other WL or WRL may, and after it the same holds for WRLk.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from bocrin import wrdata
from bocrin.access import parse_time

# the span of the waveform may miss rows * slot by this fraction of a slot
SPAN_TOLERANCE = 0.01


class RowSelectError(ValueError):
    pass


@dataclass
class Phase:
    address: int
    kind: str
    raised: list

    @property
    def own(self):
        return f"{self.kind}{self.address}"

    @property
    def correct(self):
        return self.raised == [self.own]

    @property
    def wrong(self):
        return [line for line in self.raised if line != self.own]


def slot_count(time, slot):
    span = time[-1] - time[0]
    count = round(span / slot)
    if count < 1 or abs(span - count * slot) > SPAN_TOLERANCE * slot:
        raise RowSelectError(f"waveform spans {span:g} s, not a whole number of {slot:g} s slots")
    return count


def raised_lines(time, lines, start, end, level):
    inside = (time >= start) & (time < end)
    if not inside.any():
        raise RowSelectError(f"no point between {start:g} and {end:g} s")
    return [name for name, value in lines.items() if value[inside].max() > level]


def select(time, word_lines, read_lines, slot, read_from, vdd):
    """Return one Phase for each part of a slot, write then read, address 0 first.

    read_from is where the read part begins within a slot.
    """
    if not 0 < read_from < slot:
        raise RowSelectError(f"read phase at {read_from:g} s is outside the {slot:g} s slot")
    if len(word_lines) != len(read_lines):
        raise RowSelectError(f"{len(word_lines)} WL and {len(read_lines)} WRL waveforms")
    rows = len(word_lines)
    slots = slot_count(time, slot)
    if slots != rows:
        raise RowSelectError(f"waveform holds {slots} address slots for {rows} rows")

    lines = {f"WL{row}": value for row, value in enumerate(word_lines)}
    lines.update({f"WRL{row}": value for row, value in enumerate(read_lines)})
    half = vdd / 2
    phases = []
    for address in range(rows):
        start = time[0] + address * slot
        middle = start + read_from
        end = start + slot if address < rows - 1 else np.inf
        phases.append(Phase(address, "WL", raised_lines(time, lines, start, middle, half)))
        phases.append(Phase(address, "WRL", raised_lines(time, lines, middle, end, half)))
    return phases


def measure(word_path, read_path, rows, slot, read_from, vdd):
    time, word_lines = wrdata.read_waves(word_path, rows)
    read_time, read_lines = wrdata.read_waves(read_path, rows)
    if not np.array_equal(time, read_time):
        raise RowSelectError(f"{word_path} and {read_path} have different time axes")
    return select(time, word_lines, read_lines, slot, read_from, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.rowselect",
                                     description="Word lines raised in each address slot")
    parser.add_argument("word_lines", help="wrdata file: t v(WL0) t v(WL1) ..., "
                        "relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("read_lines", help="wrdata file: t v(WRL0) t v(WRL1) ...")
    parser.add_argument("--slot", required=True, help="length of one address slot (10n)")
    parser.add_argument("--read-from", required=True,
                        help="where the read phase begins within a slot (6n)")
    parser.add_argument("--rows", type=int, required=True, help="rows, and so address slots")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        if args.rows < 1:
            raise RowSelectError(f"bad row count {args.rows}")
        slot = parse_time(args.slot)
        if slot <= 0:
            raise RowSelectError(f"bad slot {args.slot!r}")
        read_from = parse_time(args.read_from)
        vdd = wrdata.supply(args.vdd)
        phases = measure(wrdata.run_path(args.word_lines), wrdata.run_path(args.read_lines),
                         args.rows, slot, read_from, vdd)
    except (ValueError, wrdata.WrdataError) as error:
        print(f"rowselect: {error}", file=sys.stderr)
        return 1

    for phase in phases:
        if not phase.correct:
            raised = " ".join(phase.raised) or "nothing"
            print(f"address {phase.address} {phase.kind} phase raised {raised}", file=sys.stderr)
    print(f"rows_selected_correctly = {sum(phase.correct for phase in phases)}")
    print(f"wrong_lines_raised = {sum(len(phase.wrong) for phase in phases)}")
    print(f"own_lines_missed = {sum(phase.own not in phase.raised for phase in phases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
