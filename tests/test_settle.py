import math

import pytest

from bocrin import settle


def leakage_corner(root, slope=0.06, junction=0.0, scale=1e-11):
    """evaluate() of a held array: cells leaking exp(-V/slope), a clamp exp(+V/slope) scaled so
    that the two meet at root, and an optional junction current out of VGND."""
    def evaluate(level):
        footer = scale * math.exp((level - root) / slope) + junction
        array = scale * math.exp((root - level) / slope) + junction
        return settle.Trial(level, array, footer)
    return evaluate


def junction_corner(root):
    """A hot corner: the array's own junctions take a steady 5 nA, so its net current falls
    nearly linearly through zero just above the root, and the footer's off current is flat."""
    def evaluate(level):
        array = 6e-9 * math.exp(-level / 0.05) + 2e-9 * math.exp((root - level) / 0.2) - 2e-9
        footer = 0.3e-9 * (1 - math.exp(-level / 0.026)) + 1e-12 * math.exp(level / 0.05)
        return settle.Trial(level, array, footer)
    return evaluate


def bisect(evaluate, low=0.001, high=0.72):
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if evaluate(middle).net > 0 else (low, middle)
    return low


@pytest.mark.parametrize("root", [0.02, 0.15, 0.33, 0.42, 0.55, 0.70])
def test_leakage_corner_known_root(root):
    evaluate = leakage_corner(root)
    level, (lower, upper), trials = settle.settle(evaluate)
    assert level == pytest.approx(root, abs=0.1e-3)
    assert lower.level < root < upper.level
    assert len(trials) <= 6


def test_junction_corner_known_root():
    evaluate = junction_corner(0.05)
    root = bisect(evaluate)
    level, _, trials = settle.settle(evaluate)
    assert level == pytest.approx(root, abs=0.2e-3)
    assert len(trials) <= settle.MAX_TRIALS


def test_factor_of_two_in_the_clamp_moves_the_root():
    # a clamp twice as strong sets the level lower by slope * ln(2) / 2
    base, _, _ = settle.settle(leakage_corner(0.33))

    def stronger(level):
        trial = leakage_corner(0.33)(level)
        return settle.Trial(level, trial.array, 2 * trial.footer)

    lower, _, _ = settle.settle(stronger)
    assert base - lower == pytest.approx(0.06 * math.log(2) / 2, abs=0.2e-3)


def test_dropped_trial_is_retried_nearby():
    evaluate = leakage_corner(0.33)
    calls = []

    def flaky(level):
        calls.append(level)
        trial = evaluate(level)
        if len(calls) == 2:
            return settle.Trial(level, trial.array, trial.footer, kept=False)
        return trial

    level, _, trials = settle.settle(flaky)
    assert level == pytest.approx(0.33, abs=0.1e-3)
    assert calls[2] == pytest.approx(calls[1] + settle.RETRY_STEP)
    assert sum(not trial.kept for trial in trials) == 1


def test_rising_net_current_fails():
    # the array's current rising with the level has no settled point
    def evaluate(level):
        return settle.Trial(level, 1e-11 * math.exp(level / 0.06), 1e-11 * math.exp(-level / 0.06))
    with pytest.raises(settle.SettleError):
        settle.settle(evaluate)


def test_no_root_in_range_fails():
    # the array outleaks the clamp everywhere below the top of the range
    with pytest.raises(settle.SettleError):
        settle.settle(leakage_corner(0.9))


def test_negative_footer_current_fails():
    def evaluate(level):
        return settle.Trial(level, 1e-11, -1e-12)
    with pytest.raises(settle.SettleError, match="not a positive current"):
        settle.settle(evaluate)


def test_every_trial_dropped_fails():
    def evaluate(level):
        trial = leakage_corner(0.33)(level)
        return settle.Trial(level, trial.array, trial.footer, kept=False)
    with pytest.raises(settle.SettleError, match="no root within"):
        settle.settle(evaluate)


@pytest.mark.parametrize("swap", [False, True])
def test_bracket_takes_the_nearest_trials_in_either_order(swap):
    trials = [settle.Trial(0.20, 2e-11, 1e-12), settle.Trial(0.30, 3e-12, 1e-12),
              settle.Trial(0.35, 1e-12, 3e-12), settle.Trial(0.45, 1e-12, 2e-11)]
    if swap:
        trials.reverse()
    lower, upper = settle.bracket(trials)
    assert (lower.level, upper.level) == (0.30, 0.35)


def test_crossing_of_a_straight_log_ratio():
    lower = settle.Trial(0.30, math.e, 1.0)
    upper = settle.Trial(0.34, 1.0, math.e)
    assert settle.crossing(lower, upper) == pytest.approx(0.32)


def test_two_sign_changes_fail():
    trials = [settle.Trial(0.20, 1e-12, 3e-12), settle.Trial(0.30, 3e-12, 1e-12)]
    with pytest.raises(settle.SettleError, match="more than once"):
        settle.bracket(trials)
