"""Settled level of the virtual ground in sleep, by a root search on held operating points.

VGND is held by a source at a trial level, and each trial gives the current that the array
pushes into VGND and the current that the footer and clamp take from it, both taken to zero
gmin. The array's current falls and the clamp's rises nearly exponentially with the level, so
the logarithm of their ratio is close to a straight line in the level, where the net current
swings over five decades. The search runs a secant on that logarithm, and a quadratic through
three trials once it has them, and stops once two trials on either side of the root lie close
together or an estimate from a bracket agrees with the one before it.
"""

import math
from dataclasses import dataclass

# first trial (V), and the slope of the log ratio taken for the step to the second (per volt),
# about what the typical corner shows; the step is at most MAX_STEP (V)
START = 0.30
SLOPE_GUESS = -35.0
MAX_STEP = 0.15

# the held level stays inside this range (V)
LOWEST = 0.005
HIGHEST = 0.72

# Each new trial is placed this far past the estimated root, on the side away from the nearest
# trial, so that the next trial brackets the root tightly (V).
OFFSET = 1e-3

# stop once two trials bracket the root this closely, or two successive estimates agree this
# closely with a bracket in hand (V)
BRACKET = 4e-3
AGREEMENT = 0.3e-3

# trials of one search, a point dropped for a cell off its state included
MAX_TRIALS = 10

# a dropped trial is retried this far above (V)
RETRY_STEP = 0.5e-3


class SettleError(RuntimeError):
    pass


@dataclass
class Trial:
    """One held level: currents in amperes at zero gmin, and whether every cell kept its state."""

    level: float
    array: float
    footer: float
    kept: bool = True

    @property
    def net(self):
        return self.array - self.footer

    @property
    def log_ratio(self):
        """ln(array / footer), or None where the array's current is not above zero (far above
        the root, since the footer's current is positive at any raised level)."""
        if self.array <= 0:
            return None
        if self.footer <= 0:
            raise SettleError(f"the footer and clamp take {self.footer:.3e} A at "
                              f"{self.level:.4f} V, not a positive current")
        return math.log(self.array / self.footer)


def crossing(lower, upper):
    """Root between a trial below it (net > 0) and one above (net < 0): linear in the log ratio
    where both have one, otherwise linear in the net current."""
    if lower.log_ratio is not None and upper.log_ratio is not None:
        low, high = lower.log_ratio, upper.log_ratio
    else:
        low, high = lower.net, upper.net
    return lower.level + (upper.level - lower.level) * low / (low - high)


def extrapolate(first, second):
    """Root of the line of the log ratio through two trials, or None where that line does not
    fall through zero."""
    if first.log_ratio is None or second.log_ratio is None:
        return None
    slope = (second.log_ratio - first.log_ratio) / (second.level - first.level)
    if slope >= 0:
        return None
    return second.level - second.log_ratio / slope


def inverse_quadratic(*trials):
    """Root of the level taken as a quadratic in the log ratio through three trials, which
    follows the bend of the log ratio where the array's current nears zero; None where two
    trials share a log ratio or the root leaves their span by more than their spread."""
    ratios = [trial.log_ratio for trial in trials]
    if len(set(ratios)) < len(ratios):
        return None
    root = 0.0
    for k, trial in enumerate(trials):
        weight = 1.0
        for j, other in enumerate(ratios):
            if j != k:
                weight *= (0.0 - other) / (ratios[k] - other)
        root += weight * trial.level
    levels = [trial.level for trial in trials]
    spread = max(levels) - min(levels)
    if not min(levels) - spread <= root <= max(levels) + spread:
        return None
    return root


def bracket(trials):
    """The highest kept trial below the root and the lowest kept trial above it, or None."""
    below = [trial for trial in trials if trial.kept and trial.net > 0]
    above = [trial for trial in trials if trial.kept and trial.net < 0]
    if not below or not above:
        return None
    lower = max(below, key=lambda trial: trial.level)
    upper = min(above, key=lambda trial: trial.level)
    if lower.level >= upper.level:
        raise SettleError(f"the net current changes sign more than once: above zero at "
                          f"{lower.level:.4f} V, below zero at {upper.level:.4f} V")
    return lower, upper


def next_level(trials):
    """Where to hold VGND next, and the estimate of the root that it rests on (None while the
    trials give no line to the root).

    The estimate is the secant of the log ratio through the two trials nearest the root, which
    converges much faster than one through the ends of a wide bracket, since the log ratio bends a
    little. The next trial goes OFFSET past the estimate, on the far side from the trial nearest
    it, so that the two can bracket the root tightly.
    """
    kept = [trial for trial in trials if trial.kept]
    pair = bracket(trials)
    logged = sorted((trial for trial in kept if trial.log_ratio is not None),
                    key=lambda trial: abs(trial.log_ratio))
    estimate = None
    if len(logged) >= 3:
        estimate = inverse_quadratic(*logged[:3])
    if estimate is None and len(logged) >= 2:
        estimate = extrapolate(*logged[:2])
    if pair:
        lower, upper = pair
        if estimate is None or not lower.level < estimate < upper.level:
            estimate = crossing(lower, upper)
    if estimate is None:
        last = kept[-1]
        if last.log_ratio is None:
            # far above the root: a quarter of the level
            level = last.level / 4
        else:
            direction = 1 if last.net > 0 else -1
            step = -last.log_ratio / SLOPE_GUESS + direction * OFFSET
            level = last.level + max(min(step, MAX_STEP), -MAX_STEP)
    else:
        nearest = min(kept, key=lambda trial: abs(trial.level - estimate))
        side = 1 if nearest.net > 0 else -1
        level = estimate + side * OFFSET
        if pair:
            level = min(max(level, lower.level + OFFSET / 4), upper.level - OFFSET / 4)
    level = min(max(level, LOWEST), HIGHEST)
    if any(abs(level - trial.level) < OFFSET / 8 for trial in trials):
        raise SettleError(f"the search returns to {level:.4f} V, already tried")
    return level, estimate


def settle(evaluate, start=START):
    """Search for the root of the net current; evaluate(level) returns a Trial.

    Returns the root, the bracketing trials and every trial made.
    """
    trials = []
    level = start
    estimate = None
    while True:
        if len(trials) >= MAX_TRIALS:
            raise SettleError(f"no root within {MAX_TRIALS} trials: "
                              + ", ".join(f"{t.level:.4f} V {t.net:+.3e} A" for t in trials))
        trial = evaluate(level)
        trials.append(trial)
        if not trial.kept:
            level = level + RETRY_STEP
            continue
        pair = bracket(trials)
        if pair:
            lower, upper = pair
            root = crossing(lower, upper)
            tight = upper.level - lower.level <= BRACKET
            agreed = estimate is not None and abs(root - estimate) <= AGREEMENT
            if tight or agreed:
                return root, pair, trials
        level, estimate = next_level(trials)
