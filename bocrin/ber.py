"""Bit-error rate of the farthest column's read against supply bounce, from the read model at
every corner, with the transistor column bench beside it at two amplitudes."""

import argparse
import csv
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from bocrin import brl, hold, margin, mismatch, model, modelbench, spicepipe, timing, wrdata
from bocrin.access import AccessError, parse_read

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot", "sf_hot")

# The column bench's first bounced read becomes a write at ss_cold (signoff/pending), so the
# transistor comparison runs at these two corners only.
COLUMN_CORNERS = ("tt", "fs_hot")

# bounce of the rows on each rail, the sweep's step and the log10 rate that ends it
RATED = modelbench.BOUNCE
AMPLITUDE_STEP = 0.01
RATE_LIMIT = -3.0

# Lowest supply of the wide characterisation (V), in 0.1 V steps from the corner's. One step
# lower the timing deck fails: row 15 or the output register no longer starts in its state from
# the nodesets, which are set at the corner supply, or the run's bound ends it before Q rises.
# Every run repeats that step alone and reports what it gave.
SUPPLY_STEP = 0.1
LOWEST = {"tt": 0.6, "ss_cold": 0.92, "ff_hot": 0.78, "fs_hot": 0.62, "sf_hot": 0.52}

# Where the bounce edges end: at the unbounced sense instant, as the model bench and the
# transistor bounce benches place them
EDGES = {"sense": "edges ending at the unbounced sense instant, as in the model bench and the "
                  "transistor benches"}

MODEL_FIGURES = ("brl_margin_mv", "margin_sigma_mv", "ber_log10", "timer_ratio", "sense_ns",
                 "access_ns")

# column bench: figures of its post scripts and of the deck, and its four bounced reads in the
# order of the margin post's windows and of model.bounce_reads
COLUMN_CONFIG = Path("signoff/column.toml")
COLUMN_BENCH = "column_bounce"
POST_FIGURES = ("brl_margin_mv", "margin_count", "timer_ratio")
DECK_FIGURES = ("sense_delay_ns", "reads_correct")
COLUMN_READS = 5
BOUNCED_READS = ("1 falling", "1 rising", "0 falling", "0 rising")

SWEEP_FIELDS = ("corner", "edges", "amplitude_mv", "margin_mv", "sigma_mv", "error_log10", "timer_ratio",
                "margin_read", "error_read")

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
HEADER_VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
MARGIN_READ = re.compile(r"--read\s+(\S+)")

BLOCK_ERRORS = (brl.BrlError, timing.TimingError, hold.HoldError, spicepipe.SpiceError,
                wrdata.WrdataError, mismatch.MismatchError, model.ModelError,
                modelbench.ModelBenchError, OSError)


class BerError(ValueError):
    pass


# printed figures

def printed(text):
    """{name: [value text, ...]} of every 'name = value' line."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def figure(values, name, source):
    """One printed figure, which must appear once and be a finite number."""
    if name not in values:
        raise BerError(f"{source}: no figure {name}")
    if len(values[name]) != 1:
        raise BerError(f"{source}: {name} printed {len(values[name])} times")
    text = values[name][0]
    try:
        value = float(text)
    except ValueError:
        raise BerError(f"{source}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BerError(f"{source}: {name} = {text}")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BerError(f"{path}: no such file")
    return path.read_text(errors="replace")


def model_figures(run, corner):
    """The model bench's figures from its command log in a sign-off run folder."""
    path = Path(run) / "spec" / "model" / corner / "command.log"
    values = printed(read_text(path))
    return {name: figure(values, name, path) for name in MODEL_FIGURES}


def header_vdd(path):
    """The corner supply that the kit header of a sign-off run sets."""
    found = [HEADER_VDD.match(line) for line in read_text(path).splitlines()]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise BerError(f"{path}: {len(found)} '.param vdd' lines, one expected")
    try:
        vdd = float(found[0])
    except ValueError:
        raise BerError(f"{path}: .param vdd={found[0]} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise BerError(f"{path}: .param vdd={found[0]}")
    return vdd


def margin_windows(config=COLUMN_CONFIG):
    """The read windows that the column bench's margin post measures, checked against the four
    bounced reads."""
    try:
        text = tomllib.loads(read_text(config))
    except tomllib.TOMLDecodeError as error:
        raise BerError(f"{config}: {error}") from None
    posts = [bench.get("post", "") for bench in text.get("bench", [])
             if bench.get("name") == COLUMN_BENCH]
    if len(posts) != 1:
        raise BerError(f"{config}: {len(posts)} benches named {COLUMN_BENCH}, one expected")
    commands = [command for command in posts[0].split("&&") if "bocrin.margin" in command]
    if len(commands) != 1:
        raise BerError(f"{config}: {COLUMN_BENCH} runs bocrin.margin {len(commands)} times")
    try:
        reads = [parse_read(text) for text in MARGIN_READ.findall(commands[0])]
    except AccessError as error:
        raise BerError(f"{config}: {error}") from None
    if [read.values for read in reads] != [name.split()[0] for name in BOUNCED_READS]:
        raise BerError(f"{config}: margin reads of {[read.values for read in reads]}, "
                       f"expected {[name.split()[0] for name in BOUNCED_READS]}")
    return reads


def amplitude_folder(bench_folder, corner, amplitude):
    """The run folder of one swept amplitude, named CORNER_bounce_VALUE."""
    bench_folder = Path(bench_folder)
    found = []
    prefix = f"{corner}_bounce_"
    if bench_folder.is_dir():
        for folder in bench_folder.iterdir():
            if not folder.name.startswith(prefix):
                continue
            try:
                value = float(folder.name[len(prefix):])
            except ValueError:
                continue
            if abs(value - amplitude) < 1e-9:
                found.append(folder)
    if len(found) != 1:
        raise BerError(f"{bench_folder}: {len(found)} run folders for {corner} at a bounce of "
                       f"{amplitude:g} V, one expected")
    return found[0]


def column_figures(run, corner, amplitude, windows):
    """The column bench's figures at one amplitude, its margin in each bounced read taken from
    its own waveform, and the problems found in reading them."""
    folder = amplitude_folder(Path(run) / "spec" / COLUMN_BENCH, corner, amplitude)
    found, problems = {}, []
    for name_of_file, names in (("post.log", POST_FIGURES), ("run.log", DECK_FIGURES)):
        try:
            values = printed(read_text(folder / name_of_file))
        except BerError as error:
            problems.append(str(error))
            continue
        for name in names:
            try:
                found[name] = figure(values, name, folder / name_of_file)
            except BerError as error:
                problems.append(str(error))
    if "margin_count" in found and found["margin_count"] != len(windows):
        problems.append(f"{folder}: {found['margin_count']:g} margins, {len(windows)} expected")
    if "reads_correct" in found:
        count = found["reads_correct"]
        if count != round(count) or not 0 <= count <= COLUMN_READS:
            problems.append(f"{folder}: reads_correct = {count:g}, out of 0 to {COLUMN_READS}")

    # A read whose STROBE never rises stops the margin post at that read, so each read is
    # measured on its own here to keep the others.
    reads = {}
    try:
        trip = margin.TripTable(folder / "trip.txt")
    except (margin.MarginError, wrdata.WrdataError) as error:
        problems.append(str(error))
        trip = None
    for name, window in zip(BOUNCED_READS, windows):
        if trip is None:
            reads[name] = None
            continue
        try:
            reads[name], = margin.measure(trip, folder / "brl.txt", [window])
        except (margin.MarginError, AccessError, wrdata.WrdataError) as error:
            reads[name] = None
            problems.append(f"read of {name}: {error}")
    found["reads"] = reads
    return found, problems


# sweep

@dataclass
class Point:
    amplitude: float
    margin: float
    sigma: float
    error_log10: float
    timer_ratio: float
    margin_read: str
    error_read: str


@dataclass
class Sweep:
    points: list = field(default_factory=list)
    end: str = ""         # rate, supplies or model; empty while it runs
    detail: str = ""

    def add(self, amplitude, outcome, limit=RATE_LIMIT):
        """Take the outcome at the next amplitude, a Point or the ModelError that stopped the
        model there; return True once the sweep has ended."""
        if isinstance(outcome, model.ModelError):
            self.end, self.detail = "model", f"at {1e3 * amplitude:.0f} mV: {outcome}"
            return True
        self.points.append(outcome)
        if outcome.error_log10 > limit:
            self.end = "rate"
            self.detail = (f"log10 of the rate is {outcome.error_log10:.2f} at "
                           f"{1e3 * amplitude:.0f} mV")
            return True
        return False

    def run_out(self, path, amplitude):
        self.end = "supplies"
        self.detail = (f"a bounce of {1e3 * amplitude:.0f} mV would take the supply to "
                       f"{path.vdd - 2 * amplitude:.3f} V, below the lowest characterised "
                       f"{path.supplies[0]:.2f} V, and the rate had not exceeded "
                       f"1e{RATE_LIMIT:.0f}")

    def first_over(self, limit=RATE_LIMIT):
        return next((point for point in self.points if point.error_log10 > limit), None)


def amplitudes(path, step=AMPLITUDE_STEP):
    """Amplitudes from 0 in steps while S = VDD - 2 x amplitude stays characterised, and the
    first one past that."""
    if not step > 0:
        raise BerError(f"amplitude step {step!r}")
    found = []
    k = 0
    while True:
        amplitude = round(k * step, 9)
        if path.vdd - 2 * amplitude < path.supplies[0] - 1e-9:
            return found, amplitude
        found.append(amplitude)
        k += 1


def evaluate(path, shift_list, amplitude, edges="sense"):
    """The model's figures at one amplitude, and the CPU seconds they took. A read that never
    senses, its strobe later than the clock's high phase, is an error for certain."""
    start = time.process_time()
    if edges not in EDGES:
        raise BerError(f"edges {edges!r}")
    try:
        values = modelbench.read_figures(path, shift_list, amplitude)
    except model.NoSense:
        point = Point(amplitude=amplitude, margin=math.nan, sigma=math.nan, error_log10=0.0,
                      timer_ratio=0.0, margin_read="no strobe", error_read="no strobe")
        return point, time.process_time() - start
    point = Point(amplitude=amplitude, margin=float(values["margin"]),
                  sigma=float(values["error_sigma"]), error_log10=float(values["error_log10"]),
                  timer_ratio=float(values["ratio"]), margin_read=values["margin_read"],
                  error_read=values["error_read"])
    return point, time.process_time() - start


def sweep(path, shift_list, step=AMPLITUDE_STEP, limit=RATE_LIMIT, edges="sense"):
    """Margin, its sigma and the log10 bit-error rate from an amplitude of 0 up in steps, until
    the rate exceeds 10^limit, the supply leaves the characterised range or the model fails."""
    result = Sweep()
    listed, beyond = amplitudes(path, step)
    for amplitude in listed:
        try:
            outcome, _ = evaluate(path, shift_list, amplitude, edges)
        except model.ModelError as error:
            outcome = error
        if result.add(amplitude, outcome, limit):
            return result
    result.run_out(path, beyond)
    return result


def read_margins(path, amplitude):
    """The model's margin of each of the four bounced reads (model.bounce_reads order), None for
    a read that never senses."""
    try:
        instant = model.read(path, 1).sense
    except model.NoSense:
        return [None] * 4
    margins = []
    for value in (1, 0):
        for shape in ("falling", "rising"):
            try:
                bounce = model.Bounce(amplitude, shape, end=instant)
                margins.append(float(model.read(path, value, bounce).margin))
            except model.NoSense:
                margins.append(None)
    return margins


def write_sweep(path, sweeps):
    """sweeps: {(corner, edges): Sweep}, one row a point."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_FIELDS)
        for (corner, edges), result in sweeps.items():
            for point in result.points:
                writer.writerow([corner, edges, f"{1e3 * point.amplitude:.1f}",
                                 f"{1e3 * point.margin:.3f}", f"{1e3 * point.sigma:.3f}",
                                 f"{point.error_log10:.4f}", f"{point.timer_ratio:.4f}",
                                 point.margin_read, point.error_read])


def read_sweep(path):
    """{(corner, edges): (amplitudes in mV, log10 rates)} from a sweep file, checked."""
    path = Path(path)
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or tuple(rows[0]) != SWEEP_FIELDS:
        raise BerError(f"{path}: header must be {','.join(SWEEP_FIELDS)}")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(SWEEP_FIELDS):
            raise BerError(f"{path}:{number}: {len(row)} fields, {len(SWEEP_FIELDS)} expected")
        if row[0] not in CORNERS or row[1] not in EDGES:
            raise BerError(f"{path}:{number}: unknown corner {row[0]!r} or edges {row[1]!r}")
        try:
            amplitude, rate = float(row[2]), float(row[5])
        except ValueError:
            raise BerError(f"{path}:{number}: amplitude or rate is not a number") from None
        if not (math.isfinite(amplitude) and math.isfinite(rate)):
            raise BerError(f"{path}:{number}: amplitude or rate is not finite")
        found.setdefault((row[0], row[1]), []).append((amplitude, rate))
    if not found:
        raise BerError(f"{path}: no points")
    curves = {}
    for key, points in found.items():
        amplitude, rate = (np.array(values) for values in zip(*points))
        if np.any(np.diff(amplitude) <= 0):
            raise BerError(f"{path}: amplitudes of {' with '.join(key)} edges must rise")
        curves[key] = (amplitude, rate)
    return curves


def run_named(path):
    """The command and commit that a run folder's results.json names."""
    try:
        found = json.loads(read_text(path))
        return str(found["command"]), str(found["commit"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BerError(f"{path}: no command and commit ({error})") from None


def plot(folder, png):
    """log10 of the bit-error rate against the amplitude, one line a corner, from the sweep file
    of a run folder, with the run named below it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = read_sweep(Path(folder) / "sweep.csv")
    command, commit = run_named(Path(folder) / "results.json")
    figure_, panels = plt.subplots(1, len(EDGES), figsize=(6, 4), dpi=90, sharey=True,
                                   squeeze=False)
    panels = panels[0]
    titles = {"sense": "bounce edges end at the sense instant"}
    for axes, edges in zip(panels, EDGES):
        for number_, corner in enumerate(CORNERS):
            if (corner, edges) in curves:
                amplitude, rate = curves[(corner, edges)]
                axes.plot(amplitude, rate, marker=".", markersize=3, label=corner,
                          color=f"C{number_}")
        axes.axvline(1e3 * RATED, color="black", linestyle="--", linewidth=0.8)
        axes.annotate(f"{1e3 * RATED:.0f} mV", (1e3 * RATED, 0.02), xytext=(4, 0),
                      xycoords=axes.get_xaxis_transform(), textcoords="offset points",
                      fontsize=8)
        axes.axhline(RATE_LIMIT, color="grey", linestyle=":", linewidth=0.8)
        axes.set_ylim(-150, 2)
        axes.set_xlim(left=0)
        axes.set_title(titles[edges], fontsize=9)
        axes.set_xlabel("bounce on each rail (mV)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8, loc="upper left")
    panels[0].set_ylabel("log10 bit-error rate")
    figure_.text(0.01, 0.01, f"{command.replace('`', '')} at commit {commit[:10]}, plotted by "
                 "bocrin.ber.plot", fontsize=6, color="grey")
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(png)
    plt.close(figure_)


# runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def signoff(args, log):
    """Run signoff with its output in log; return its exit status and CPU and wall seconds."""
    before, start = cpu_seconds(), time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["signoff", *args], stdout=handle, stderr=subprocess.STDOUT,
                                check=False)
    return result.returncode, cpu_seconds() - before, time.time() - start


def signoff_problem(log, status):
    """What a failed sign-off run said, for the report."""
    lines = [line.strip() for line in read_text(log).splitlines()
             if "exited with" in line or "error" in line.lower()]
    said = f": {lines[0]}" if lines else ""
    return f"signoff exited with {status} (log {log}){said}"


def wide_supplies(vdd, lowest, step=SUPPLY_STEP):
    """From the corner supply down in steps to lowest, rising."""
    if not (0 < lowest <= vdd + 1e-9 and step > 0):
        raise BerError(f"lowest supply {lowest!r} V, step {step!r} V for a corner at {vdd} V")
    count = int(math.floor((vdd - lowest) / step + 1e-6)) + 1
    return np.round(vdd - step * np.arange(count), 9)[::-1]


def timing_alone(folder, header, netlist, vdd, supply):
    """Delays of the timing deck at one supply alone, set up for the corner supply vdd as
    bocrin.timing sets it up."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(hold.SPICEINIT.format(root=Path.cwd()))
    text = hold.deck_text(timing.TIMING_DECK, header, netlist, {"vdd": vdd})
    text = timing.set_list(text, "supplies", [repr(float(supply))])
    log = hold.run_deck(folder, "model_timing", text)
    hold.check_log(log, "model_timing")
    return timing.read_timing(folder / "timing_0.txt", supply)


def characterise(run, wide, vdd, lowest):
    """The column and timing decks on the wide supply grid, and the timing deck alone one step
    below it."""
    header, netlist = run / "header.spice", run / "cells.spice"
    for path in (header, netlist):
        read_text(path)
    wide.mkdir(parents=True)
    (wide / ".spiceinit").write_text(hold.SPICEINIT.format(root=Path.cwd()))
    grid = wide_supplies(vdd, lowest)
    record = {"supplies": [float(supply) for supply in grid]}

    before, start = cpu_seconds(), time.time()
    column = brl.characterise(wide, header, netlist, vdd, grid)
    record["column_cpu_s"] = cpu_seconds() - before
    middle = cpu_seconds()
    delays = timing.characterise(wide, header, netlist, vdd, grid)
    record["timing_cpu_s"] = cpu_seconds() - middle
    record["wall_s"] = time.time() - start
    record["lowest"] = {name: float(getattr(delays, name)[0])
                        for name in ("t_phase", "t_wrl", "t_timer", "t_q_rise", "t_q_fall")}
    record["lowest"]["trip"] = float(column.trip[0])
    record["lowest"]["i_one_at_trip"] = float(np.interp(column.trip[0], column.brl,
                                                        column.i_one[0]))

    below = round(float(grid[0]) - SUPPLY_STEP, 9)
    probe = {"supply": below}
    before = cpu_seconds()
    try:
        found = timing_alone(wide / "below", header, netlist, vdd, below)
        probe["works"] = True
        probe["detail"] = f"CLK to RPH {1e9 * found['t_phase']:.1f} ns"
    except BLOCK_ERRORS as error:
        probe["works"] = False
        probe["detail"] = str(error).splitlines()[0]
    probe["cpu_s"] = cpu_seconds() - before
    record["below"] = probe
    return column, delays, record


def prepare(corner, out):
    """The model bench and the wide characterisation of one corner: its record, and the read
    path and shifts for the sweep (None where a step failed)."""
    out = Path(out)
    record = {"corner": corner, "failures": []}
    failures = record["failures"]
    run_out = out / f"model_{corner}"
    log = out / f"model_{corner}.log"
    status, cpu, wall = signoff(["sim", "signoff/bocrin.toml", "model", "--corner", corner,
                                 "-j", "1", "--out", str(run_out)], log)
    record["model"] = {"status": status, "cpu_s": cpu, "wall_s": wall}
    if status != 0:
        failures.append(f"model bench: {signoff_problem(log, status)}")
    run = run_out / "spec" / "model" / corner
    try:
        record["model"]["figures"] = model_figures(run_out, corner)
    except BerError as error:
        failures.append(f"model bench: {error}")

    try:
        vdd = header_vdd(run / "header.spice")
        record["vdd"] = vdd
        column, delays, record["wide"] = characterise(run, out / f"wide_{corner}", vdd,
                                                      LOWEST[corner])
        path = modelbench.read_path(vdd, column, delays)
        shift_list = modelbench.shifts(path, column, delays)
    except (BerError, *BLOCK_ERRORS) as error:
        failures.append(f"wide characterisation: {error}")
        return record, None, None
    return record, path, shift_list


def column_run(corner, amplitudes_run, out):
    """The transistor column bench, nominal, at the given amplitudes, on one core."""
    out = Path(out)
    record = {"corner": corner, "failures": [], "amplitudes": {}}
    log = out / f"column_{corner}.log"
    listed = ",".join(f"{amplitude:g}" for amplitude in amplitudes_run)
    status, cpu, wall = signoff(["sim", str(COLUMN_CONFIG), COLUMN_BENCH, "--corner", corner,
                                 "--samples", "0", "--at", f"bounce={listed}", "-j", "1",
                                 "--out", str(out / f"column_{corner}")], log)
    record.update(status=status, cpu_s=cpu, wall_s=wall)
    if status != 0:
        record["failures"].append(f"column bench: {signoff_problem(log, status)}")
    try:
        windows = margin_windows()
    except BerError as error:
        record["failures"].append(f"column bench: {error}")
        return record
    for amplitude in amplitudes_run:
        try:
            found, problems = column_figures(out / f"column_{corner}", corner, amplitude, windows)
        except BerError as error:
            found, problems = {}, [str(error)]
        record["amplitudes"][f"{amplitude:.3f}"] = found
        record["failures"] += [f"column bench at {1e3 * amplitude:.0f} mV: {problem}"
                               for problem in problems]
    return record


class Runner:
    """Every corner's steps on one pool of worker processes, each worker one core: the model
    bench and the wide grid, then the amplitudes of both sweeps a few ahead, then the column
    bench. A sweep takes its outcomes in order of amplitude and drops those queued past its
    end."""

    def __init__(self, out, jobs):
        self.out = out
        self.jobs = jobs
        self.records = {corner: {"corner": corner, "failures": []} for corner in CORNERS}
        self.columns = {}
        self.sweeps = {}
        self.running = {}
        self.state = {}

    def submit(self, kind, key, function, *args, index=None):
        future = self.pool.submit(function, *args)
        self.running[future] = (kind, key, index)

    def feed(self, key):
        """Keep up to jobs amplitudes of one sweep queued."""
        state = self.state[key]
        while (state["next"] < len(state["amplitudes"])
               and state["next"] - state["settled"] < self.jobs):
            k = state["next"]
            self.submit("point", key, evaluate, state["path"], state["shifts"],
                        state["amplitudes"][k], key[1], index=k)
            state["next"] += 1

    def prepared(self, corner, future):
        try:
            record, path, shift_list = future.result()
        except Exception as error:  # a worker that died still leaves the others' results
            self.records[corner]["failures"].append(f"{type(error).__name__}: {error}")
            return
        self.records[corner] = record
        if path is None:
            return
        record["sweeps"] = {}
        listed, beyond = amplitudes(path)
        for edges in EDGES:
            key = (corner, edges)
            self.sweeps[key] = Sweep()
            self.state[key] = {"path": path, "shifts": shift_list, "amplitudes": listed,
                               "beyond": beyond, "next": 0, "settled": 0, "outcomes": {},
                               "cpu": 0.0}
            if listed:
                self.feed(key)
            else:
                self.sweeps[key].run_out(path, beyond)
                self.finish(key)

    def point(self, key, index, future):
        state, result = self.state[key], self.sweeps[key]
        if result.end:
            return
        try:
            outcome, cpu = future.result()
            state["cpu"] += cpu
        except model.ModelError as error:
            outcome = error
        except Exception as error:
            outcome = model.ModelError(f"{type(error).__name__}: {error}")
        state["outcomes"][index] = outcome
        while state["settled"] in state["outcomes"]:
            k = state["settled"]
            state["settled"] += 1
            if result.add(state["amplitudes"][k], state["outcomes"].pop(k)):
                break
        if not result.end and state["settled"] == len(state["amplitudes"]):
            result.run_out(state["path"], state["beyond"])
        if result.end:
            self.finish(key)
        else:
            self.feed(key)

    def finish(self, key):
        """A sweep has ended: drop its queued amplitudes and record it. Once both sweeps of a
        corner have ended, start its column bench."""
        for future, (kind, owner, _) in list(self.running.items()):
            if kind == "point" and owner == key and future.cancel():
                del self.running[future]
        corner, edges = key
        result, state, record = self.sweeps[key], self.state[key], self.records[corner]
        record["sweeps"][edges] = {"end": result.end, "detail": result.detail,
                                   "cpu_s": state["cpu"],
                                   "points": [asdict(point) for point in result.points]}
        if result.end != "rate":
            record["failures"].append(f"sweep with {EDGES[edges]}: ended before the rate "
                                      f"exceeded 1e{RATE_LIMIT:.0f}: {result.detail}")
        if corner not in COLUMN_CORNERS or len(record["sweeps"]) < len(EDGES):
            return

        run_at = [RATED]
        for edges in EDGES:
            over = self.sweeps[(corner, edges)].first_over()
            if over is None:
                record["failures"].append(f"column bench: the sweep with {EDGES[edges]} gave "
                                          f"no amplitude over 1e{RATE_LIMIT:.0f} to run it at")
            elif all(abs(over.amplitude - amplitude) > 1e-9 for amplitude in run_at):
                run_at.append(over.amplitude)
        record["model_reads"] = {}
        for amplitude in sorted(run_at):
            try:
                record["model_reads"][f"{amplitude:.3f}"] = {
                    "sense": read_margins(state["path"], amplitude)}
            except model.ModelError as error:
                record["failures"].append(f"model reads at {1e3 * amplitude:.0f} mV: {error}")
        self.submit("column", corner, column_run, corner, sorted(run_at), self.out)

    def run(self):
        with ProcessPoolExecutor(max_workers=self.jobs) as self.pool:
            for corner in CORNERS:
                self.submit("prepare", corner, prepare, corner, self.out)
            while self.running:
                done, _ = wait(list(self.running), return_when=FIRST_COMPLETED)
                for future in done:
                    if future not in self.running:
                        continue
                    kind, key, index = self.running.pop(future)
                    if kind == "prepare":
                        self.prepared(key, future)
                        print(f"ber: {key} characterised", file=sys.stderr)
                    elif kind == "point":
                        self.point(key, index, future)
                    else:
                        try:
                            self.columns[key] = future.result()
                        except Exception as error:
                            self.columns[key] = {"failures": [
                                f"column bench: {type(error).__name__}: {error}"]}
                        print(f"ber: {key} column bench done", file=sys.stderr)

    def failures(self):
        found = [f"{corner}: {failure}" for corner in CORNERS
                 for failure in self.records[corner]["failures"]]
        for corner in COLUMN_CORNERS:
            found += [f"{corner}: {failure}"
                      for failure in self.columns.get(corner, {}).get("failures", [])]
        return found


# report

def number(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


def git_state():
    def git(*args):
        result = subprocess.run(["git", *args], capture_output=True, text=True, check=False)
        return result.stdout.strip() if result.returncode == 0 else None
    commit = git("rev-parse", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return commit, dirty is None or bool(dirty)


def point_at(record, edges, amplitude):
    points = record.get("sweeps", {}).get(edges, {}).get("points", [])
    return next((point for point in points if abs(point["amplitude"] - amplitude) < 1e-9), None)


def first_over(record, edges):
    points = record.get("sweeps", {}).get(edges, {}).get("points", [])
    return next((point for point in points if point["error_log10"] > RATE_LIMIT), None)


def millivolts(point, name):
    if not point or point[name] is None or not math.isfinite(point[name]):
        return "n/a"
    return number(1e3 * point[name])


def modelled_read(reads, k):
    if not reads or reads["sense"][k] is None:
        return "no strobe" if reads else "n/a"
    return number(1e3 * reads["sense"][k])


def report(records, columns, failures, command, commit, dirty, wall):
    """ber.md as text."""
    state = " with uncommitted changes to tracked files" if dirty else ""
    lines = [
        "# Bit-error rate against supply bounce", "",
        f"Made by {command} at commit {commit}{state}, in {wall / 60:.1f} min of wall time.",
        "",
        "The read model of the farthest column takes its blocks' currents, trip point and delays "
        "from the model bench's decks, run again here on a supply grid that reaches further down "
        "than the bench's (from the corner supply in 0.1 V steps). A bounce moves each rail in by "
        "the amplitude, so the macro sees S = VDD - 2 x amplitude across edges 1 ns long. At each "
        "amplitude the rate is the likeliest error of the four bounced reads, the normal tail of "
        "the margin over its spread from each device's delvto (bocrin.modelbench.read_figures). "
        f"The sweep steps the amplitude by {1e3 * AMPLITUDE_STEP:.0f} mV from 0 until the rate "
        f"exceeds 1e{RATE_LIMIT:.0f}. A sweep that runs out of characterised supply first is "
        "not a pass.",
        "",
        "The bounce edges end at the model's own unbounced sense instant, as the model bench "
        "and the transistor bounce benches place them. A read whose strobe would rise after the "
        "clock falls never senses, and counts as an error for certain (log10 rate 0).",
        "",
        "## Corners",
        "",
        "At 150 mV on each rail:",
        "",
        "| Corner | VDD (V) | Supplies (V) | Model bench margin (mV) | Model bench log10 rate "
        "| Margin (mV) | Sigma (mV) | log10 rate |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        record = records.get(corner, {})
        figures = record.get("model", {}).get("figures", {})
        supplies = record.get("wide", {}).get("supplies")
        span = f"{supplies[0]:.2f} to {supplies[-1]:.2f}" if supplies else "n/a"
        row = (f"| {corner} | {number(record.get('vdd'), 2)} | {span} "
               f"| {number(figures.get('brl_margin_mv'))} | {number(figures.get('ber_log10'))} ")
        for edges in EDGES:
            rated = point_at(record, edges, RATED)
            row += (f"| {millivolts(rated, 'margin')} | {millivolts(rated, 'sigma')} "
                    f"| {number(rated['error_log10'] if rated else None)} ")
        lines.append(row + "|")

    ends = {"rate": "rate over 1e-3", "supplies": "supplies ran out, not a pass",
            "model": "model error, not a pass"}
    lines += ["", "Where the sweeps ended:", "",
              "| Corner | First amplitude over 1e-3 (mV) | End |", "|---|---|---|"]
    for corner in CORNERS:
        record = records.get(corner, {})
        row = f"| {corner} "
        for edges in EDGES:
            over = first_over(record, edges)
            end = record.get("sweeps", {}).get(edges, {}).get("end")
            row += (f"| {number(1e3 * over['amplitude'] if over else None, 0)} "
                    f"| {ends.get(end, 'not swept')} ")
        lines.append(row + "|")

    lines += [
        "", "## Supply grid", "",
        "The timing deck ends each run at a bound that grows as the supply falls, and it starts "
        "every run from nodesets at the corner supply. The grid stops where either gives out, "
        "and the step below it is run again alone at every corner. The CPU columns are for the "
        "whole grid.", "",
        "| Corner | Lowest (V) | CLK to RPH there (ns) | RPH to STROBE there (ns) "
        "| Read current at the trip point there (uA) | Column deck CPU (s) | Timing decks CPU (s) "
        "| One step lower |",
        "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        wide = records.get(corner, {}).get("wide")
        if not wide:
            lines.append(f"| {corner} | not characterised | | | | | | |")
            continue
        lowest, below = wide["lowest"], wide["below"]
        outcome = "works" if below["works"] else "fails"
        lines.append(
            f"| {corner} | {wide['supplies'][0]:.2f} | {1e9 * lowest['t_phase']:.1f} "
            f"| {1e9 * lowest['t_timer']:.1f} | {1e6 * lowest['i_one_at_trip']:.3f} "
            f"| {wide['column_cpu_s']:.0f} | {wide['timing_cpu_s']:.0f} "
            f"| {below['supply']:.2f} V {outcome} ({below['cpu_s']:.0f} s): {below['detail']} |")

    lines += [
        "", "## Transistor column bench", "",
        "The column bench (column_bounce of signoff/column.toml, extracted, nominal) runs at "
        "150 mV and at the first amplitude over 1e-3 of each sweep. Reads correct counts the "
        "five reads of row 15 (three of 1, two of 0) whose Q is right before the next clock "
        "edge. A read whose STROBE never rises keeps the Q of the read before it, so it shows "
        "in the margins, not in that count.", "",
        "| Corner | Amplitude (mV) | Bench margin (mV) | Reads correct | Bench timer ratio "
        "| Model margin (mV) |",
        "|---|---|---|---|---|---|"]
    per_read = ["| Corner | Amplitude (mV) | Read | Bench (mV) | Model (mV) |",
                "|---|---|---|---|---|"]
    for corner in COLUMN_CORNERS:
        bench = columns.get(corner, {}).get("amplitudes", {})
        modelled = records.get(corner, {}).get("model_reads", {})
        keys = sorted(set(bench) | set(modelled), key=float)
        if not keys:
            lines.append(f"| {corner} | not run | | | | |")
        for key in keys:
            amplitude = float(key)
            found = bench.get(key, {})
            reads = modelled.get(key)
            correct = found.get("reads_correct")
            least = {edges: (1e3 * min(m for m in reads[edges] if m is not None)
                             if reads and any(m is not None for m in reads[edges]) else None)
                     for edges in EDGES}
            lines.append(
                f"| {corner} | {1e3 * amplitude:.0f} | {number(found.get('brl_margin_mv'))} "
                f"| {'n/a' if correct is None else f'{correct:.0f} of {COLUMN_READS}'} "
                f"| {number(found.get('timer_ratio'), 2)} | {number(least['sense'])} |")
            for k, name in enumerate(BOUNCED_READS):
                measured = found.get("reads", {}).get(name)
                per_read.append(
                    f"| {corner} | {1e3 * amplitude:.0f} | {name} "
                    f"| {number(1e3 * measured if measured is not None else None)} "
                    f"| {modelled_read(reads, k)} |")
    lines += ["", "Each bounced read on its own, the bench's margin taken from its waveform and "
              "the trip table of its run (bocrin.margin on that read's window):", ""] + per_read

    lines += ["", "## Cost", "",
              "| Corner | Model bench CPU (s) | Wide grid CPU (s) | Sweep CPU (s) "
              "| Column bench CPU (s) |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        record = records.get(corner, {})
        wide = record.get("wide")
        wide_cpu = (wide["column_cpu_s"] + wide["timing_cpu_s"] + wide["below"]["cpu_s"]
                    if wide else None)
        sweeps = record.get("sweeps", {})
        lines.append(f"| {corner} | {number(record.get('model', {}).get('cpu_s'), 0)} "
                     f"| {number(wide_cpu, 0)} "
                     f"| {number(sweeps.get('sense', {}).get('cpu_s'), 0)} "
                     f"| {number(columns.get(corner, {}).get('cpu_s'), 0)} |")

    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]

    for corner in CORNERS:
        sweeps = records.get(corner, {}).get("sweeps")
        lines += ["", f"## Sweeps at {corner}", ""]
        if not sweeps:
            lines.append("Not swept (see the failures).")
            continue
        for edges in EDGES:
            lines.append(f"With {EDGES[edges]}, the sweep ended because "
                         f"{sweeps.get(edges, {}).get('detail', 'it did not run')}.")
        lines += ["", "| Amplitude (mV) | Margin (mV) | Sigma (mV) | log10 rate "
                  "| Likeliest error |", "|---|---|---|---|---|"]
        listed = sorted({round(point["amplitude"], 9) for edges in EDGES
                         for point in sweeps.get(edges, {}).get("points", [])})
        for amplitude in listed:
            row = f"| {1e3 * amplitude:.0f} "
            for edges in EDGES:
                point = point_at(records[corner], edges, amplitude)
                row += (f"| {millivolts(point, 'margin')} | {millivolts(point, 'sigma')} "
                        f"| {number(point['error_log10'] if point else None, 2)} "
                        f"| {point['error_read'] if point else ''} ")
            lines.append(row + "|")
    return "\n".join(lines) + "\n"


def clear(out):
    """Remove what an earlier run left, so that none of it stands in for this run's output."""
    for corner in CORNERS:
        for name in (f"model_{corner}", f"wide_{corner}", f"column_{corner}"):
            shutil.rmtree(out / name, ignore_errors=True)
            (out / f"{name}.log").unlink(missing_ok=True)
    for name in ("ber.md", "sweep.csv", "results.json"):
        (out / name).unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bocrin.ber",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/ber", help="run folder")
    parser.add_argument("--plot", default="doc/plots/ber.png", help="PNG of the sweep")
    parser.add_argument("--jobs", type=int, default=5, help="worker processes, one core each")
    parser.add_argument("--replot", action="store_true",
                        help="only remake the PNG from the run folder's sweep.csv")
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    if args.replot:
        try:
            plot(out, args.plot)
        except BerError as error:
            print(f"ber: {error}", file=sys.stderr)
            return 1
        return 0
    if args.jobs < 1:
        print("ber: --jobs must be 1 or more", file=sys.stderr)
        return 2

    start = time.time()
    out.mkdir(parents=True, exist_ok=True)
    clear(out)
    listed = " ".join(argv if argv is not None else sys.argv[1:])
    command = f"`python -m bocrin.ber {listed}`".replace(" `", "`")
    if os.environ.get("MAKELEVEL"):
        command = f"`make ber` ({command})"
    commit, dirty = git_state()

    runner = Runner(out, args.jobs)
    runner.run()
    failures = runner.failures()

    write_sweep(out / "sweep.csv", {key: runner.sweeps[key] for key in
                                    ((corner, edges) for corner in CORNERS for edges in EDGES)
                                    if key in runner.sweeps})
    (out / "results.json").write_text(json.dumps(
        {"command": command, "commit": commit, "records": runner.records,
         "columns": runner.columns}, indent=1) + "\n")
    try:
        plot(out, args.plot)
    except BerError as error:
        failures.append(f"plot: {error}")
    (out / "ber.md").write_text(report(runner.records, runner.columns, failures, command, commit,
                                       dirty, time.time() - start))
    for failure in failures:
        print(f"ber: {failure}", file=sys.stderr)
    print(f"ber: wrote {out / 'ber.md'} with {len(failures)} failures", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
