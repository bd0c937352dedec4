"""Writes the timing test waveforms: straight ramps between the points of each file's grid."""

from pathlib import Path

NS = 1e-9


def ramp(low, high, start, end):
    """A node at low that moves to high between start and end (ns)."""
    return [(start, low), (end, high)]


def pulse(low, high, *edges):
    """A node at low with edges (start, end) in pairs, up, then down, and so on."""
    points, levels = [], (low, high)
    for k, (start, end) in enumerate(edges):
        points += [(start, levels[k % 2]), (end, levels[(k + 1) % 2])]
    return points


def level(points, grid_time, rest):
    if not points:
        return rest
    if grid_time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= grid_time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (grid_time - t0) / (t1 - t0)
    return points[-1][1]


def write(path, vectors, stop):
    """vectors: (points, value before the first point); the grid holds every corner."""
    grid = sorted({0.0, stop} | {t for points, _ in vectors for t, _ in points})
    rows = []
    for t in grid:
        row = []
        for points, rest in vectors:
            row += [f"{t * NS:.6e}", f"{level(points, t, rest):.6g}"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")


def timing(folder):
    """model_timing.sp layout at S = 1.8 V: CLK 0.30, RPH 0.80, WRL15 1.00, STROBE 1.75,
    Q rising 2.00 and falling 2.10 ns at 0.9 V."""
    s = 1.8
    vectors = {
        "clk": (ramp(0, s, 0.25, 0.35), 0),
        "rph": (ramp(0, s, 0.70, 0.90), 0),
        "wrl15": (ramp(0, s, 0.90, 1.10), 0),
        "strobe": (ramp(0, s, 1.65, 1.85), 0),
        "q_rise": (ramp(0, s, 1.90, 2.10), 0),
        "q_fall": (ramp(s, 0, 2.00, 2.20), s),
        "row15": ([], s),
    }
    order = list(vectors)
    write(folder / "timing.txt", [vectors[name] for name in order], 2.5)
    write(folder / "timing_no_strobe.txt",
          [([], 0) if name == "strobe" else vectors[name] for name in order], 2.5)
    write(folder / "timing_wrong_q.txt",
          [([], 0) if name == "q_rise" else vectors[name] for name in order], 2.5)
    write(folder / "timing_row15_low.txt",
          [([], 0) if name == "row15" else vectors[name] for name in order], 2.5)


def timer(folder):
    """model_timer.sp layout at 1.8 V: RPH at 0.15 ns, STROBE at 1.10 and 1.13 ns."""
    s = 1.8
    write(folder / "timer_nominal.txt", [(ramp(0, s, 0.05, 0.25), 0),
                                         (ramp(0, s, 1.00, 1.20), 0)], 1.3)
    write(folder / "timer_shifted.txt", [(ramp(0, s, 0.05, 0.25), 0),
                                         (ramp(0, s, 1.03, 1.23), 0)], 1.3)


def access(folder):
    """model_access.sp layout at vdd = 1.8 V on local rails of 1.78 and 0.04 V: edges at 1, 13
    and 25 ns, reads at the first and the third."""
    high, low, s = 1.78, 0.04, 1.8
    clock = pulse(0, s, (0.95, 1.05), (6.95, 7.05), (12.95, 13.05), (18.95, 19.05),
                  (24.95, 25.05))
    vectors = {
        "clk": (clock, 0),
        "rph": (pulse(low, high, (1.45, 1.65), (7.2, 7.4), (25.45, 25.65)), low),
        "wrl15": (pulse(low, high, (1.6, 1.8), (7.3, 7.5), (25.6, 25.8)), low),
        "strobe": (pulse(low, high, (2.35, 2.55), (7.3, 7.5), (26.3, 26.5)), low),
        "q": (pulse(low, high, (2.6, 2.8), (26.6, 26.8)), low),
        "brl": (pulse(high, low, (1.7, 2.3), (7.5, 8.5)), high),
        "vdd": ([], high),
        "vss": ([], low),
        "far_q": (ramp(high, low, 13.5, 13.7), high),
        "far_qb": (ramp(low, high, 13.5, 13.7), low),
        "other_q": ([], high),
        "other_qb": ([], low),
        "slave": (pulse(low, high, (2.5, 2.6), (26.5, 26.6)), low),
    }
    order = list(vectors)
    write(folder / "access.txt", [vectors[name] for name in order], 28)
    changed = dict(vectors, q=(ramp(low, high, 2.6, 2.8), low))
    write(folder / "access_wrong_q.txt", [changed[name] for name in order], 28)
    changed = dict(vectors, strobe=(pulse(low, high, (2.35, 2.55), (7.3, 7.5)), low))
    write(folder / "access_no_strobe.txt", [changed[name] for name in order], 28)
    changed = dict(vectors, far_q=([], low), far_qb=([], high))
    write(folder / "access_not_held.txt", [changed[name] for name in order], 28)


def main():
    folder = Path(__file__).parent
    timing(folder)
    timer(folder)
    access(folder)


if __name__ == "__main__":
    main()
