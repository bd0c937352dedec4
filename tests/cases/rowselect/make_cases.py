"""Writes the rowselect test waveforms: 16 rows, 10 ns slots, 1.8 V lines."""

from pathlib import Path

ROWS = 16
SLOT = 10e-9
VDD = 1.8
# offsets in a slot, the write pulse at 2.5 ns and the read pulse at 7.5 ns
OFFSETS = [0, 1e-9, 2.5e-9, 4e-9, 5e-9, 6e-9, 7.5e-9, 9e-9]
WRITE, READ = 2, 6


def time_axis(slots):
    return [slot * SLOT + offset for slot in range(slots) for offset in OFFSETS] + [slots * SLOT]


def correct():
    """{(kind, row): {(slot, point): volts}} with every address selecting its own lines."""
    lines = {(kind, row): {} for kind in ("WL", "WRL") for row in range(ROWS)}
    for row in range(ROWS):
        lines["WL", row][row, WRITE] = VDD
        lines["WRL", row][row, READ] = VDD
    return lines


def write(path, lines, kind, slots=ROWS):
    axis = time_axis(slots)
    rows = []
    for index, time in enumerate(axis):
        slot, point = divmod(index, len(OFFSETS))
        row = []
        for line in range(ROWS):
            row += [f"{time:g}", f"{lines[kind, line].get((slot, point), 0.0):g}"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")


def case(folder, name, lines, slots=ROWS):
    write(folder / f"{name}_wl.txt", lines, "WL", slots)
    write(folder / f"{name}_wrl.txt", lines, "WRL", slots)


def main():
    folder = Path(__file__).parent

    case(folder, "all_right", correct())

    # address 3 writes WL3 and WL9, address 7 reads no line
    lines = correct()
    lines["WL", 9][3, WRITE] = VDD
    del lines["WRL", 7][7, READ]
    case(folder, "two_and_none", lines)

    # row 15 on row 14's predecode
    lines = correct()
    lines["WL", 15] = {(14, WRITE): VDD}
    lines["WRL", 15] = {(14, READ): VDD}
    case(folder, "row15_on_row14", lines)

    # the same slip the other way round
    lines = correct()
    lines["WL", 14] = {(15, WRITE): VDD}
    lines["WRL", 14] = {(15, READ): VDD}
    case(folder, "row14_on_row15", lines)

    # a WRL in a write phase, and two glitches either side of VDD/2 in address 6
    lines = correct()
    lines["WRL", 5][5, WRITE] = VDD
    lines["WL", 2][6, WRITE] = 0.55 * VDD
    lines["WRL", 4][6, READ] = 0.45 * VDD
    case(folder, "crossed_and_glitches", lines)

    # stops after 12 slots
    case(folder, "short", correct(), slots=12)


if __name__ == "__main__":
    main()
