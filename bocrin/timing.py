"""Read path delays against the supply for the Python model, and the transistor access they
must add up to.

We characterise the blocks on their own at each supply (benches/model_timing.sp), the strobe
path's delvto sensitivities on the RPH recorded there (benches/model_timer.sp), and the
reference access of the drawn column (benches/model_access.sp).
"""

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bocrin import hold, wrdata
from bocrin.access import crossings
from bocrin.mismatch import Sensitivity

TIMING_DECK = Path("benches/model_timing.sp")
TIMER_DECK = Path("benches/model_timer.sp")
ACCESS_DECK = Path("benches/model_access.sp")

# instances of bocrin_control from RPH to STROBE, and the STROBE_N inverter that loads STROBE
STROBE_PATH = ("xt1", "xt2", "xt3", "xt4", "xstn", "xst")
STROBE_LOAD = ("xstb",)
PATH_ENDS = {"rph", "strobe", "strobe_n", "vdd", "vss"}

# delvto step of the sensitivities (V), and how closely the deck must report having applied and
# restored it (V, the printed values carry six digits)
SHIFT = 0.01
SHIFT_CHECK = 1e-6

# RPH is replayed from where it leaves this fraction of the supply, that far after the start (s)
RPH_QUIET = 0.01
RPH_LEAD = 50e-12

# a settled output or a held node lies within this fraction of the supply from its rail
RAIL = 0.1

# vectors of the wrdata files of benches/model_timing.sp and benches/model_access.sp, in order
# time step of the WRL15 waveforms handed to the model (s)
WAVE_STEP = 2e-12

TIMING_VECTORS = ("clk", "rph", "wrl15", "strobe", "q_rise", "q_fall", "row15")
ACCESS_VECTORS = ("clk", "rph", "wrl15", "strobe", "q", "brl", "vdd", "vss",
                  "far_q", "far_qb", "other_q", "other_qb", "slave")

# clock edges of benches/model_access.sp: reads of 1 and 0 at the first and third edge
ACCESS_READS = (("read1", 0, "1"), ("read0", 2, "0"))

SUPPLY_LINE = re.compile(r"^supply\s+(\d+)\s+(\S+)\s*$")
TIMER_LINE = re.compile(r"^timer\s+(\d+)\s+(\S+)" + r"\s+(\S+)" * 5 + r"\s*$")
LIST_LINE = r"^set\s+{name}\s*=\s*\(.*\)\s*$"


class TimingError(ValueError):
    pass


@dataclass
class Delays:
    """Delays of the read path at each supply S across the blocks (VSS = 0, VDD = S), in s."""

    supplies: np.ndarray
    t_phase: np.ndarray      # CLK to RPH
    t_wrl: np.ndarray        # RPH to WRL15
    t_timer: np.ndarray      # RPH to STROBE
    t_q_rise: np.ndarray     # STROBE to Q rising
    t_q_fall: np.ndarray     # STROBE to Q falling
    timer: list = field(default_factory=list)   # Sensitivity of t_timer at S = vdd
    wrl_time: np.ndarray = None    # time after RPH
    wrl_level: np.ndarray = None   # WRL15 over the supply at those times, one row a supply


def set_list(text, name, values):
    """Replace the one control line 'set NAME = ( ... )' of a deck by the given values."""
    pattern = re.compile(LIST_LINE.format(name=re.escape(name)), re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise TimingError(f"expected one 'set {name} = ( ... )' line in the deck, "
                          f"found {len(found)}")
    line = f"set {name} = ( {' '.join(str(value) for value in values)} )"
    return pattern.sub(lambda match: line, text)


def edge(time, value, level, direction, name):
    """The one crossing of level, which must go in direction (+1 rising, -1 falling)."""
    found = crossings(time, value, level)
    if len(found) != 1:
        raise TimingError(f"{name}: {len(found)} crossings of {level:.4g} V, one expected")
    (at, went), = found
    if went != direction:
        raise TimingError(f"{name}: crosses {level:.4g} V {'rising' if went > 0 else 'falling'}"
                          f" at {at:g} s, expected {'rising' if direction > 0 else 'falling'}")
    return at


def check_level(value, supply, high, name, at="start"):
    """A node held at its rail: within RAIL of the supply from VDD or from VSS."""
    if high and value < (1 - RAIL) * supply or not high and value > RAIL * supply:
        raise TimingError(f"{name} is {value:.3f} V at the {at}, expected "
                          f"{'high' if high else 'low'} for a supply of {supply:g} V")


def read_timing(path, supply):
    """Delays of one run of benches/model_timing.sp at supply S (V)."""
    time, waves = wrdata.read_waves(path, len(TIMING_VECTORS))
    clk, rph, wrl, strobe, q_rise, q_fall, row15 = waves
    half = supply / 2
    check_level(row15[0], supply, True, f"{path}: row 15")
    check_level(q_rise[0], supply, False, f"{path}: Q of the register read as 1")
    check_level(q_rise[-1], supply, True, f"{path}: Q of the register read as 1", "end")
    check_level(q_fall[0], supply, True, f"{path}: Q of the register read as 0")
    check_level(q_fall[-1], supply, False, f"{path}: Q of the register read as 0", "end")

    t_clk = edge(time, clk, half, 1, f"{path}: CLK")
    t_rph = edge(time, rph, half, 1, f"{path}: RPH")
    t_wrl = edge(time, wrl, half, 1, f"{path}: WRL15")
    t_strobe = edge(time, strobe, half, 1, f"{path}: STROBE")
    t_rise = edge(time, q_rise, half, 1, f"{path}: Q read as 1")
    t_fall = edge(time, q_fall, half, -1, f"{path}: Q read as 0")
    if not t_clk < t_rph < min(t_wrl, t_strobe) or t_strobe > min(t_rise, t_fall):
        raise TimingError(f"{path}: edges out of order: CLK {t_clk:g}, RPH {t_rph:g}, WRL15 "
                          f"{t_wrl:g}, STROBE {t_strobe:g}, Q {t_rise:g} and {t_fall:g} s")
    return {"t_phase": t_rph - t_clk, "t_wrl": t_wrl - t_rph, "t_timer": t_strobe - t_rph,
            "t_q_rise": t_rise - t_strobe, "t_q_fall": t_fall - t_strobe}


def read_word_line(path, supply):
    """WRL15 over the supply against the time after RPH, in one run of benches/model_timing.sp."""
    time, waves = wrdata.read_waves(path, len(TIMING_VECTORS))
    rph, wrl = waves[TIMING_VECTORS.index("rph")], waves[TIMING_VECTORS.index("wrl15")]
    t_rph = edge(time, rph, supply / 2, 1, f"{path}: RPH")
    return time - t_rph, wrl / supply


def word_line_waves(paths, supplies, step=WAVE_STEP):
    """WRL15 of each run on one grid of time after RPH, from RPH to the end of the longest run.
    A run that stopped sooner holds its last level, which Q settling has made the end of the
    read."""
    waves = [read_word_line(path, supply) for path, supply in zip(paths, supplies)]
    end = max(after[-1] for after, _ in waves)
    grid = np.arange(0.0, end + step / 2, step)
    levels = [np.clip(np.interp(grid, after, level), 0.0, 1.0) for after, level in waves]
    return grid, np.array(levels)


def read_timer(path, supply):
    """RPH to STROBE in one run of benches/model_timer.sp."""
    time, (rph, strobe) = wrdata.read_waves(path, 2)
    t_rph = edge(time, rph, supply / 2, 1, f"{path}: RPH")
    t_strobe = edge(time, strobe, supply / 2, 1, f"{path}: STROBE")
    if t_strobe <= t_rph:
        raise TimingError(f"{path}: STROBE rises at {t_strobe:g} s, before RPH at {t_rph:g} s")
    return t_strobe - t_rph


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"not a number in log line {line!r}") from None
    if not math.isfinite(value):
        raise TimingError(f"log line {line!r} holds {text}")
    return value


def logged(log, keyword, pattern):
    """Every log line that starts with keyword, each matching pattern, in order of their index."""
    found = []
    for line in log.splitlines():
        if line.split()[:1] != [keyword]:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise TimingError(f"unparsed log line {line.strip()!r}")
        if int(match.group(1)) != len(found):
            raise TimingError(f"log line {line.strip()!r} out of order, expected index "
                              f"{len(found)}")
        found.append(match)
    return found


def logged_supplies(log, supplies):
    """Check that the deck ran the supplies in order, one 'supply K LEVEL' line each."""
    found = [number(match.group(2), match.group(0)) for match in
             logged(log, "supply", SUPPLY_LINE)]
    if len(found) != len(supplies) or any(abs(a - b) > 1e-9 for a, b in zip(found, supplies)):
        raise TimingError(f"the deck ran the supplies {found}, expected {list(supplies)}")


def logged_devices(log, devices):
    """Width and length (m) of each device of the timer deck, checking that its delvto was
    shifted by SHIFT for its run and restored after it."""
    sizes = []
    matches = logged(log, "timer", TIMER_LINE)
    if [match.group(2) for match in matches] != list(devices):
        raise TimingError(f"the deck ran {len(matches)} devices "
                          f"{[match.group(2) for match in matches]}, expected {list(devices)}")
    for match in matches:
        nominal, applied, restored, width, length = (number(text, match.group(0))
                                                     for text in match.groups()[2:])
        if abs(applied - nominal - SHIFT) > SHIFT_CHECK:
            raise TimingError(f"{match.group(2)}: delvto went from {nominal:g} to {applied:g} V"
                              f", not {1e3 * SHIFT:g} mV up")
        if abs(restored - nominal) > SHIFT_CHECK:
            raise TimingError(f"{match.group(2)}: delvto restored to {restored:g} V, not to "
                              f"{nominal:g} V")
        if not (width > 0 and length > 0):
            raise TimingError(f"{match.group(2)}: size {width:g} / {length:g} m")
        sizes.append((width, length))
    return sizes


def subcircuits(text):
    """Body of every subcircuit of a netlist as logical lines, by lower-case name."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            # ngspice keeps the first definition of a name and ignores the others
            current = words[1].lower() if words[1].lower() not in found else ""
            if current:
                found[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current].append(line)
    return found


def instance(line):
    """Instance name, nets and cell of a subcircuit or device line (lower case)."""
    words = [word.lower() for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


def devices_of(cells, cell, prefix):
    """(path, kit model) of every kit device below a cell, paths as ngspice names them."""
    found = []
    for line in cells[cell]:
        if not line[0] in "xX":
            continue
        name, _, child = instance(line)
        if child.startswith("sky130_fd_pr__"):
            found.append((f"{prefix}{name}", child))
        elif child in cells:
            found.extend(devices_of(cells, child, f"{prefix}{name}."))
        else:
            raise TimingError(f"{cell}: instance {name} of unknown cell {child}")
    return found


def strobe_path(netlist_text):
    """The strobe path's instance lines out of bocrin_control, with the STROBE_N inverter, and
    (path, kit model) of each device of the path.

    The path is only copied when nothing else in the control touches its inner nets or STROBE,
    so that the copy carries the loads that it has in the control.
    """
    cells = subcircuits(netlist_text)
    if "bocrin_control" not in cells:
        raise TimingError("the netlist holds no bocrin_control")
    control = [line for line in cells["bocrin_control"] if line[0] in "xX"]
    copied, devices, nets = [], [], set()
    for name in STROBE_PATH + STROBE_LOAD:
        lines = [line for line in control if instance(line)[0] == name]
        if len(lines) != 1:
            raise TimingError(f"bocrin_control: expected one instance {name}, found "
                              f"{len(lines)}")
        copied.append(lines[0])
        _, pins, cell = instance(lines[0])
        nets.update(pins)
        if name in STROBE_PATH:
            if cell not in cells:
                raise TimingError(f"bocrin_control: instance {name} of unknown cell {cell}")
            devices.extend(devices_of(cells, cell, f"{name}."))
    inner = (nets - PATH_ENDS) | {"strobe"}
    for line in control:
        name, pins, _ = instance(line)
        if name not in STROBE_PATH + STROBE_LOAD and inner & set(pins):
            raise TimingError(f"bocrin_control: {name} also loads "
                              f"{', '.join(sorted(inner & set(pins)))} of the strobe path")
    return copied, devices


def rph_source(time, rph, supply):
    """PWL source lines that replay a recorded RPH, moved earlier so that it leaves the ground
    RPH_LEAD after the start, since every time step before that costs as much as one on the
    edge."""
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, rph = time[keep], rph[keep]
    moving = np.flatnonzero(rph > RPH_QUIET * supply)
    if len(moving) == 0 or moving[0] == 0:
        raise TimingError("the recorded RPH does not start at ground and rise")
    start = moving[0] - 1
    pairs = [(0.0, rph[start])] + list(zip(time[start:] - time[start] + RPH_LEAD, rph[start:]))
    return ["VRPH RPH 0 pwl("] + [f"+ {float(t)!r} {float(v)!r}" for t, v in pairs] + ["+ )"]


def device_name(path):
    """A device path as the schematic names it, e.g. control.xt1.xmn1."""
    return "control." + path


def characterise(folder, header, netlist, vdd, supplies):
    """Delays of the read path at each supply, and the timer's sensitivities at vdd."""
    folder = Path(folder)
    supplies = [float(level) for level in supplies]
    if not supplies or any(not level > 0 for level in supplies):
        raise TimingError(f"bad supplies {supplies}")
    runs = list(supplies)
    if not any(abs(level - vdd) < 1e-9 for level in runs):
        runs.append(vdd)
    nominal_run = next(k for k, level in enumerate(runs) if abs(level - vdd) < 1e-9)

    # the blocks at each supply
    text = hold.deck_text(TIMING_DECK, header, netlist, {"vdd": vdd})
    text = set_list(text, "supplies", [repr(level) for level in runs])
    log = hold.run_deck(folder, "model_timing", text)
    hold.check_log(log, "model_timing")
    logged_supplies(log, runs)
    delays = [read_timing(folder / f"timing_{k}.txt", level) for k, level in enumerate(runs)]

    # the strobe path alone on the recorded RPH, nominal and for each device
    lines, devices = strobe_path(Path(netlist).read_text())
    data = wrdata.read(folder / f"timing_{nominal_run}.txt")
    (folder / "model_timer_path.inc").write_text("\n".join(
        ["* strobe path of bocrin_control, copied from the sign-off netlist by bocrin.timing"]
        + lines + ["* RPH of benches/model_timing.sp at the corner supply"]
        + rph_source(data[:, 0], data[:, 3], vdd)) + "\n")
    names = [f"{path}.m{model}" for path, model in devices]
    text = hold.deck_text(TIMER_DECK, header, netlist, {"vdd": vdd})
    text = set_list(text, "timer_devices", names)
    log = hold.run_deck(folder, "model_timer", text)
    hold.check_log(log, "model_timer")
    sizes = logged_devices(log, names)
    nominal = read_timer(folder / "timer_nominal.txt", vdd)
    timer = []
    for k, ((path, model), (width, length)) in enumerate(zip(devices, sizes)):
        shifted = read_timer(folder / f"timer_{k}.txt", vdd)
        timer.append(Sensitivity(device=device_name(path), model=model, w=1e6 * width,
                                 l=1e6 * length, slope={"t_timer": (shifted - nominal) / SHIFT}))

    count = len(supplies)
    wrl_time, wrl_level = word_line_waves(
        [folder / f"timing_{k}.txt" for k in range(count)], supplies)
    return Delays(supplies=np.array(supplies),
                  **{name: np.array([delay[name] for delay in delays[:count]])
                     for name in delays[0]},
                  timer=timer, wrl_time=wrl_time, wrl_level=wrl_level)


def local_edge(time, value, vdd, vss, start, end, name):
    """First rising crossing of the middle of the local supplies between start and end."""
    found = [t for t, went in crossings(time, value - (vdd + vss) / 2, 0.0, start, end)
             if went > 0]
    if not found:
        raise TimingError(f"{name} does not rise between {start:g} and {end:g} s")
    return found[0]


def read_access(path, vdd):
    """Access figures of benches/model_access.sp: CLK and Q at half of vdd against ground, the
    other nodes at the middle of the local supplies, BRL above the local VSS."""
    time, waves = wrdata.read_waves(path, len(ACCESS_VECTORS))
    wave = dict(zip(ACCESS_VECTORS, waves))
    local = wave["vdd"][0] - wave["vss"][0]
    for node, high in (("far_q", True), ("far_qb", False), ("other_q", True),
                       ("other_qb", False), ("slave", False)):
        check_level(wave[node][0] - wave["vss"][0], local, high, f"{path}: {node}")

    edges = [t for t, went in crossings(time, wave["clk"], vdd / 2) if went > 0]
    if len(edges) != 3:
        raise TimingError(f"{path}: {len(edges)} rising CLK edges, three expected")
    figures = {}
    for name, index, value in ACCESS_READS:
        start = edges[index]
        end = edges[index + 1] if index + 1 < len(edges) else time[-1]
        before = float(np.interp(start, time, wave["q"]))
        after = float(np.interp(end, time, wave["q"]))
        check_level(before, vdd, value == "0", f"{path}: Q", f"{name}'s CLK edge")
        check_level(after, vdd, value == "1", f"{path}: Q", f"end of {name}")
        found = crossings(time, wave["q"], vdd / 2, start, end)
        if len(found) != 1:
            raise TimingError(f"{path}: Q crosses {vdd / 2:g} V {len(found)} times in {name}, "
                              "once expected")
        rph, wrl, strobe = (local_edge(time, wave[node], wave["vdd"], wave["vss"], start, end,
                                       f"{path}: {node.upper()} in {name}")
                            for node in ("rph", "wrl15", "strobe"))
        q = found[0][0]
        if not start < rph < min(wrl, strobe) <= max(wrl, strobe) < q:
            raise TimingError(f"{path}: {name} edges out of order: CLK {start:g}, RPH {rph:g}, "
                              f"WRL15 {wrl:g}, STROBE {strobe:g}, Q {q:g} s")
        brl = float(np.interp(strobe, time, wave["brl"] - wave["vss"]))
        figures.update({f"access_{name}_s": q - start,
                        f"{name}_clk_to_rph_s": rph - start,
                        f"{name}_clk_to_wrl_s": wrl - start,
                        f"{name}_clk_to_strobe_s": strobe - start,
                        f"{name}_brl_at_strobe_v": brl})
    return figures


def reference(folder, header, netlist, vdd):
    """Transistor access of row 15 of the drawn column at the corner, with the points on the
    way, in s and V."""
    folder = Path(folder)
    text = hold.deck_text(ACCESS_DECK, header, netlist, {"vdd": vdd})
    log = hold.run_deck(folder, "model_access", text)
    hold.check_log(log, "model_access")
    return read_access(folder / "access.txt", vdd)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(delays, access, vdd):
    """Printed figures: the delays at vdd and 0.3 V below it, the model's sum at vdd against
    the slower transistor read, and the reference, in ns, V and percent."""
    found = {}
    for drop in (0.0, 0.3):
        matches = np.flatnonzero(np.abs(delays.supplies - (vdd - drop)) < 1e-9)
        if len(matches) != 1:
            raise TimingError(f"no supply {vdd - drop:g} V among {list(delays.supplies)}")
        k = matches[0]
        suffix = "" if drop == 0 else f"_minus{round(1e3 * drop)}mv"
        for name in ("t_phase", "t_wrl", "t_timer", "t_q_rise", "t_q_fall"):
            found[f"{name}{suffix}_ns"] = 1e9 * getattr(delays, name)[k]
    total = (found["t_phase_ns"] + found["t_timer_ns"]
             + max(found["t_q_rise_ns"], found["t_q_fall_ns"]))
    slowest = 1e9 * max(access["access_read1_s"], access["access_read0_s"])
    found["model_sum_ns"] = total
    found["model_sum_error_pct"] = 100 * (total - slowest) / slowest
    for name, value in access.items():
        found[name[:-2] + "_ns" if name.endswith("_s") else name] = (
            1e9 * value if name.endswith("_s") else value)
    for sensitivity in delays.timer:
        name = sensitivity.device.replace(".", "_")
        found[f"{name}_ps_per_10mv"] = 1e12 * SHIFT * sensitivity.slope["t_timer"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.timing",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--steps", type=int, default=5,
                        help="supplies from the corner supply down in 0.1 V steps")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd = hold.command_environment()
    except (KeyError, ValueError) as error:
        print(f"timing: sign-off environment incomplete: {error}", file=sys.stderr)
        return 2

    supplies = [round(vdd - 0.1 * k, 6) for k in range(args.steps)]
    try:
        start = children_cpu()
        delays = characterise(folder, header, netlist, vdd, supplies)
        middle = children_cpu()
        access = reference(folder, header, netlist, vdd)
        end = children_cpu()
        results = figures(delays, access, vdd)
    except (TimingError, hold.HoldError, wrdata.WrdataError, OSError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1

    for k, level in enumerate(delays.supplies):
        print(f"timing: S = {level:.2f} V: " + ", ".join(
            f"{name} {1e9 * getattr(delays, name)[k]:.4f} ns"
            for name in ("t_phase", "t_wrl", "t_timer", "t_q_rise", "t_q_fall")),
            file=sys.stderr)
    for sensitivity in delays.timer:
        print(f"timing: {sensitivity.device} {sensitivity.model} W={sensitivity.w:g} "
              f"L={sensitivity.l:g} um: {1e12 * SHIFT * sensitivity.slope['t_timer']:.3f} ps "
              f"per {1e3 * SHIFT:g} mV", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"characterise_cpu_s = {middle - start:.1f}")
    print(f"reference_cpu_s = {end - middle:.1f}")
    hold.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
