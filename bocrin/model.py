"""Read model of the farthest column: BRL discharge, access time, sense margin under bounce, and
the spread of the sense and hold margins from device mismatch."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

# BRL counts as sensed this far below the trip point at the local supplies (V), as in the
# column bench's timer ratio
SENSE_DROP = 0.15

# bounce edges of the bounce benches: 1 ns long, ending at the sense instant of an unbounced
# read (3 ns after the rising CLK edge where no read has set it)
BOUNCE_EDGE = 1e-9
BOUNCE_END = 3e-9

# integration step and the longest read that is followed (s)
STEP = 2e-12
LONGEST = 30e-9

# cells of the macro, for its retention failure probability
CELLS = 256

# STROBE falls with RPH when CLK falls, so a read must sense while CLK is high: half of the
# 20 ns cycle at 50 MHz (s)
HIGH_TIME = 10e-9


class ModelError(ValueError):
    pass


class NoSense(ModelError):
    """A read whose strobe does not rise while CLK is high, so it never senses."""


def _check_axis(name, values, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise ModelError(f"{name}: {least} or more values expected")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{name}: values must rise")
    return values


def _check_table(name, values, shape):
    values = np.asarray(values, dtype=float)
    if values.shape != shape:
        raise ModelError(f"{name}: shape {values.shape}, expected {shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: holds a value that is not finite")
    return values


@dataclass
class ReadPath:
    """What a read of the farthest column needs at one corner, against the supply S across the
    macro (local VDD less local VSS). Voltages are above local VSS, currents in A, times in s."""

    vdd: float
    supplies: np.ndarray      # S, rising
    brl: np.ndarray           # BRL grid, rising and evenly spaced
    i_one: np.ndarray         # current out of BRL, row 15 selected holding 1, (S, BRL)
    i_zero: np.ndarray        # the same holding 0
    trip: np.ndarray          # sense trip point against S
    c_brl: float
    t_phase: np.ndarray       # CLK to RPH against S
    t_wrl: np.ndarray         # RPH to WRL15
    t_timer: np.ndarray       # RPH to STROBE
    t_q_rise: np.ndarray      # STROBE to Q
    t_q_fall: np.ndarray
    wrl_time: np.ndarray = None     # time after RPH (a step at t_wrl where not given)
    wrl_level: np.ndarray = None    # WRL15 over the supply at those times, (S, time)
    wrl: np.ndarray = None          # WRL15 as a fraction of the supply, rising from 0 to 1
    wrl_gain: np.ndarray = None     # read stack current there over its value at the supply

    def __post_init__(self):
        if not (math.isfinite(self.vdd) and self.vdd > 0):
            raise ModelError(f"supply {self.vdd!r} V")
        self.supplies = _check_axis("supplies", self.supplies)
        self.brl = _check_axis("brl", self.brl)
        steps = np.diff(self.brl)
        if np.ptp(steps) > 1e-6 * steps.mean():
            raise ModelError("brl: grid must be evenly spaced")
        shape = (len(self.supplies), len(self.brl))
        self.i_one = _check_table("i_one", self.i_one, shape)
        self.i_zero = _check_table("i_zero", self.i_zero, shape)
        for name in ("trip", "t_phase", "t_wrl", "t_timer", "t_q_rise", "t_q_fall"):
            setattr(self, name, _check_table(name, getattr(self, name), shape[:1]))
        for name in ("t_phase", "t_wrl", "t_timer", "t_q_rise", "t_q_fall"):
            if np.any(getattr(self, name) <= 0):
                raise ModelError(f"{name}: delays must be positive")
        if np.any(self.trip <= 0) or np.any(self.trip >= self.supplies):
            raise ModelError("trip: must lie between VSS and the supply")
        if self.wrl_time is not None:
            self.wrl_time = _check_axis("wrl_time", self.wrl_time)
            self.wrl_level = _check_table("wrl_level", self.wrl_level,
                                          (len(self.supplies), len(self.wrl_time)))
            if np.any(self.wrl_level < 0) or np.any(self.wrl_level > 1):
                raise ModelError("wrl_level: must lie between 0 and 1")
            self.wrl = _check_axis("wrl", self.wrl)
            self.wrl_gain = _check_table("wrl_gain", self.wrl_gain, self.wrl.shape)
            if abs(self.wrl[0]) > 1e-6 or abs(self.wrl[-1] - 1) > 1e-6:
                raise ModelError("wrl: must run from 0 to 1")
            if abs(self.wrl_gain[-1] - 1) > 1e-6 or np.any(self.wrl_gain < -1e-3):
                raise ModelError("wrl_gain: must end at 1 and never fall below 0")
        if not (math.isfinite(self.c_brl) and self.c_brl > 0):
            raise ModelError(f"c_brl: {self.c_brl!r} F")
        if not self.supplies[0] <= self.vdd <= self.supplies[-1]:
            raise ModelError(f"supply {self.vdd} V outside the characterised range")
        if self.brl[0] > 0 or self.brl[-1] < self.supplies[-1]:
            raise ModelError("brl: grid must run from VSS to the highest supply")

    def _position(self, supply):
        """Index and weight of supply between two characterised supplies."""
        if not self.supplies[0] - 1e-9 <= supply <= self.supplies[-1] + 1e-9:
            raise ModelError(f"supply {supply:.4f} V outside the characterised "
                             f"{self.supplies[0]:g} to {self.supplies[-1]:g} V")
        k = int(np.searchsorted(self.supplies, supply, side="right")) - 1
        k = min(max(k, 0), len(self.supplies) - 2)
        weight = (supply - self.supplies[k]) / (self.supplies[k + 1] - self.supplies[k])
        return k, min(max(weight, 0.0), 1.0)

    def at(self, name, supply):
        """A quantity that depends on the supply alone, interpolated."""
        k, w = self._position(supply)
        values = getattr(self, name)
        return (1 - w) * values[k] + w * values[k + 1]

    def word_line(self, time, rph, wrl, supply):
        """Read stack current as a share of its value with WRL15 at the supply, time after the
        clock edge, WRL15 following its recorded waveform after RPH at that supply, or a step
        at wrl where there is none."""
        if self.wrl_time is None:
            return 1.0 if time >= wrl else 0.0
        k, w = self._position(supply)
        after = time - rph
        level = ((1 - w) * np.interp(after, self.wrl_time, self.wrl_level[k])
                 + w * np.interp(after, self.wrl_time, self.wrl_level[k + 1]))
        return float(np.interp(level, self.wrl, self.wrl_gain))

    def current(self, table, brl, supply):
        """Current out of BRL from i_one or i_zero, bilinear in (S, BRL)."""
        values = getattr(self, table)
        k, w = self._position(supply)
        step = self.brl[1] - self.brl[0]
        x = (brl - self.brl[0]) / step
        # half a step past either end is taken along the end segment
        if x < -0.5 or x > len(self.brl) - 0.5:
            raise ModelError(f"BRL {brl:.4f} V outside the characterised grid")
        j = min(max(int(x), 0), len(self.brl) - 2)
        u = x - j
        low = (1 - u) * values[k, j] + u * values[k, j + 1]
        high = (1 - u) * values[k + 1, j] + u * values[k + 1, j + 1]
        return (1 - w) * low + w * high


@dataclass
class Bounce:
    """A square bounce of both rails by amplitude each, with one linear edge ending at 'end'
    after the rising CLK edge: 'falling' moves the rails in during the read, 'rising' moves
    them back out after a read that started bounced, 'none' holds them still."""

    amplitude: float = 0.0
    shape: str = "none"
    end: float = BOUNCE_END
    edge: float = BOUNCE_EDGE

    def __post_init__(self):
        if self.shape not in ("none", "falling", "rising"):
            raise ModelError(f"bounce shape {self.shape!r}")
        if self.amplitude < 0 or self.edge <= 0 or self.end < self.edge:
            raise ModelError("bounce: amplitude, edge or end out of range")

    def supply(self, vdd, time):
        """S at time after the CLK edge."""
        if self.shape == "none":
            return vdd
        low = vdd - 2 * self.amplitude
        into_edge = min(max((time - (self.end - self.edge)) / self.edge, 0.0), 1.0)
        if self.shape == "falling":
            return vdd + (low - vdd) * into_edge
        return low + (vdd - low) * into_edge


@dataclass
class Read:
    value: int
    bounce: Bounce
    rph: float            # RPH rise after CLK
    wrl: float            # WRL15 rise after CLK
    sense: float          # STROBE rise after CLK
    brl: float            # BRL at the sense instant
    trip: float           # trip point at the supply of the sense instant
    level_time: float     # BRL SENSE_DROP below the trip, reads of 1 (nan if never)

    @property
    def margin(self):
        """Distance of BRL from the trip point at the sense instant, on the correct side (V)."""
        above = self.brl - self.trip
        return above if self.value == 0 else -above

    @property
    def timer_ratio(self):
        """WRL rise to the sense instant over WRL rise to BRL at the sense level; 0 where BRL
        never gets there."""
        if self.value != 1:
            raise ModelError("the timer ratio belongs to a read of 1")
        if not math.isfinite(self.level_time) or self.sense <= self.wrl:
            return 0.0
        return (self.sense - self.wrl) / (self.level_time - self.wrl)


def _delay_end(path, name, bounce, start):
    """When a delay that runs at the rate 1/t(S) and starts at 'start' ends."""
    time, progress = start, 0.0
    while progress < 1.0:
        middle = bounce.supply(path.vdd, time + STEP / 2)
        rate = 1.0 / path.at(name, middle)
        if progress + rate * STEP >= 1.0:
            return time + (1.0 - progress) / rate
        progress += rate * STEP
        time += STEP
        if time > LONGEST:
            raise NoSense(f"{name} does not end within {LONGEST * 1e9:g} ns")
    return time


def discharge(current, c, v0, start, stop, supply, step=STEP, watch=None, until_marked=False,
              timed=False):
    """BRL from v0 at start to stop under C dV/dt = -current(V, S(t)), fourth-order Runge-Kutta.

    watch(time, brl), where given, is a distance that turns positive at a level of interest.
    Returns BRL at stop and the first time the distance is positive, placed linearly within
    its step (nan if it stays negative). With until_marked, it stops at that time. With timed,
    current also takes the time, current(V, S, t).
    """
    if timed:
        flow = current
    else:
        flow = lambda v, s, time: current(v, s)
    time, brl, marked = start, v0, math.nan
    if watch is not None and watch(time, brl) > 0:
        marked = time
    while time < stop - 1e-18:
        h = min(step, stop - time)
        k1 = -flow(brl, supply(time), time) / c
        k2 = -flow(brl + h * k1 / 2, supply(time + h / 2), time + h / 2) / c
        k3 = -flow(brl + h * k2 / 2, supply(time + h / 2), time + h / 2) / c
        k4 = -flow(brl + h * k3, supply(time + h), time + h) / c
        following = brl + h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        if watch is not None and math.isnan(marked):
            before, after = watch(time, brl), watch(time + h, following)
            if after > 0:
                marked = time + h * (-before) / (after - before)
                if until_marked:
                    return following, marked
        time, brl = time + h, following
    return brl, marked


def read(path, value, bounce=None, drop=SENSE_DROP):
    """One read of row 15 of the farthest column, holding value, from the rising CLK edge."""
    bounce = bounce or Bounce()
    if value not in (0, 1):
        raise ModelError(f"read value {value!r}")
    supply = lambda time: bounce.supply(path.vdd, time)
    rph = _delay_end(path, "t_phase", bounce, 0.0)
    wrl = _delay_end(path, "t_wrl", bounce, rph)
    sense = _delay_end(path, "t_timer", bounce, rph)
    if sense > HIGH_TIME:
        raise NoSense(f"STROBE would rise {1e9 * sense:.2f} ns after CLK, after CLK falls at "
                      f"{1e9 * HIGH_TIME:g} ns")

    # BRL leaves the precharge level at RPH. A read of 0 keeps the selected stack off.
    off = lambda v, s: path.current("i_zero", v, s)
    if value == 0:
        at_sense, _ = discharge(off, path.c_brl, supply(rph), rph, sense, supply)
        return Read(0, bounce, rph, wrl, sense, at_sense, path.at("trip", supply(sense)),
                    math.nan)

    # In a read of 1 the stack's share of the current follows WRL15 as it rises, at the supply
    # of its crossing. The read is followed past the sense instant until BRL reaches the sense
    # level.
    rising = supply(wrl)

    def on(v, s, time):
        zero = path.current("i_zero", v, s)
        return zero + path.word_line(time, rph, wrl, rising) * (path.current("i_one", v, s) - zero)

    # Without a waveform WRL15 is a step, which the integration must not straddle. A WRL15
    # that rises after the strobe leaves BRL at the precharge level at the sense instant.
    start = rph if path.wrl_time is not None else wrl
    brl, _ = discharge(off, path.c_brl, supply(rph), rph, min(start, sense), supply)
    below = lambda time, v: (path.at("trip", supply(time)) - drop) - v
    level = math.nan
    if start < sense:
        at_sense, level = discharge(on, path.c_brl, brl, start, sense, supply, watch=below,
                                    timed=True)
    else:
        at_sense = brl
        brl, _ = discharge(off, path.c_brl, at_sense, sense, start, supply)
    if math.isnan(level):
        stop = min(LONGEST, max(sense, start) + 4 * (sense - rph))
        _, level = discharge(on, path.c_brl, at_sense if start < sense else brl,
                             max(sense, start), stop, supply, watch=below, until_marked=True,
                             timed=True)
    return Read(1, bounce, rph, wrl, sense, at_sense, path.at("trip", supply(sense)), level)


def access_time(path):
    """CLK to Q at the corner supply, no bounce: the gated phase, the strobe timer, then the
    register and Q. BRL discharges alongside the timer, so it does not add."""
    q = max(path.at("t_q_rise", path.vdd), path.at("t_q_fall", path.vdd))
    return path.at("t_phase", path.vdd) + path.at("t_timer", path.vdd) + q


def bounce_reads(path, amplitude):
    """Reads of 1 and of 0 under both bounce shapes of the benches, whose edges end at the sense
    instant of an unbounced read, as the benches place them."""
    instant = read(path, 1).sense
    return [read(path, value, Bounce(amplitude, shape, end=instant))
            for value in (1, 0) for shape in ("falling", "rising")]


def worst(reads, key):
    """The read with the smallest key."""
    if not reads:
        raise ModelError("no reads")
    return min(reads, key=key)


# mismatch

@dataclass
class Shift:
    """A one-sigma shift of one device's threshold and what it does to the read path."""

    device: str
    sigma: float                                   # V of delvto
    stack: float = 0.0                             # relative change of the read stack current
    keeper_one: float = 0.0                        # added to i_one (A)
    keeper_zero: float = 0.0                       # added to i_zero (A)
    trip: float = 0.0                              # added to the trip point (V)
    timer: float = 0.0                             # relative change of the timer delay


def shifted(path, shift, sign=1.0):
    """The read path with one shift applied, sign times. The read stack's current is the
    difference between the selected cell holding 1 and holding 0."""
    stack = path.i_one - path.i_zero
    return replace(
        path,
        i_one=path.i_one + sign * (shift.keeper_one + shift.stack * stack),
        i_zero=path.i_zero + sign * shift.keeper_zero,
        trip=path.trip + sign * shift.trip,
        t_timer=path.t_timer * (1 + sign * shift.timer),
    )


def margin_sigma(path, shifts, value, bounce):
    """Sigma of one read's margin: the margin's change for each device's one-sigma shift,
    taken both ways, with the variances summed."""
    terms = {}
    for shift in shifts:
        up = read(shifted(path, shift, +1), value, bounce).margin
        down = read(shifted(path, shift, -1), value, bounce).margin
        terms[shift.device] = (up - down) / 2
    return math.sqrt(sum(t * t for t in terms.values())), terms


def tail(z):
    """log10 of the upper normal tail beyond z sigma, also where it underflows a float."""
    if z < 30:
        return math.log10(max(0.5 * math.erfc(z / math.sqrt(2)), 1e-320))
    # asymptotic series of the Mills ratio
    ratio = (1 - 1 / z**2 + 3 / z**4 - 15 / z**6) / (z * math.sqrt(2 * math.pi))
    return (-z * z / 2) / math.log(10) + math.log10(ratio)


def error_log10(mean, sigma):
    """log10 of the probability that a normal figure of this mean and sigma falls below zero."""
    if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma <= 0:
        raise ModelError(f"mean {mean!r}, sigma {sigma!r}")
    return tail(mean / sigma)


# retention

@dataclass
class Retention:
    """The hold margins of one cell at the settled clamp level, and their sensitivities. A cell
    keeps two margins, one for each stored value (the Q and QB sweeps of the N-curve); each
    latch device moves one of them, so the spread is taken for each on its own."""

    level: float
    level_slopes: dict                    # device -> (d level / d delvto, sigma)
    margins: dict                         # sweep -> (margin, {device: (slope, sigma)})
    d_margin_d_level: float

    def level_sigma(self):
        return math.sqrt(sum((slope * sigma) ** 2 for slope, sigma in self.level_slopes.values()))

    def margin_sigma(self, sweep):
        _, slopes = self.margins[sweep]
        own = sum((slope * sigma) ** 2 for slope, sigma in slopes.values())
        return math.sqrt(own + (self.d_margin_d_level * self.level_sigma()) ** 2)

    @property
    def svnm(self):
        return min(margin for margin, _ in self.margins.values())

    def failure_log10(self, cells=1):
        """log10 of the probability that one of cells cells loses either stored value."""
        if not self.margins:
            raise ModelError("no hold margins")
        terms = [error_log10(margin, self.margin_sigma(sweep))
                 for sweep, (margin, _) in self.margins.items()]
        top = max(terms)
        per_cell = top + math.log10(sum(10.0 ** (term - top) for term in terms))
        if cells == 1:
            return per_cell
        # 1 - (1 - p)^cells, without losing a tiny p
        p = 10.0 ** per_cell
        if p == 0.0:
            return per_cell + math.log10(cells)
        return math.log10(-math.expm1(cells * math.log1p(-p)))
