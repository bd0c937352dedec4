import math

import numpy as np
import pytest

from bocrin import model

SUPPLIES = np.array([1.4, 1.5, 1.6, 1.7, 1.8])
BRL = np.linspace(0.0, 1.8, 91)


def path(current=40e-6, **changes):
    """A read path with a read current that is constant above 0.1 V, no keeper and delays that
    do not move with the supply."""
    shape = (len(SUPPLIES), len(BRL))
    values = dict(
        vdd=1.8, supplies=SUPPLIES, brl=BRL,
        i_one=np.tile(current * np.minimum(BRL / 0.1, 1.0), (len(SUPPLIES), 1)),
        i_zero=np.zeros(shape),
        trip=0.5 * SUPPLIES, c_brl=40e-15,
        t_phase=np.full(5, 0.4e-9), t_wrl=np.full(5, 0.1e-9), t_timer=np.full(5, 1.0e-9),
        t_q_rise=np.full(5, 0.3e-9), t_q_fall=np.full(5, 0.2e-9),
    )
    values.update(changes)
    return model.ReadPath(**values)


# BRL discharge

def test_discharge_through_a_resistor_follows_the_exponential():
    resistance, c, v0, stop = 20e3, 40e-15, 1.8, 2e-9
    brl, _ = model.discharge(lambda v, s: v / resistance, c, v0, 0.0, stop, lambda t: 1.8)
    assert brl == pytest.approx(v0 * math.exp(-stop / (resistance * c)), rel=1e-6)


def test_discharge_marks_the_crossing_of_a_level():
    # constant 40 uA into 40 fF: 1 V/ns, so 1.8 V falls to 0.75 V in 1.05 ns
    _, marked = model.discharge(lambda v, s: 40e-6, 40e-15, 1.8, 0.0, 2e-9, lambda t: 1.8,
                                watch=lambda t, v: 0.75 - v)
    assert marked == pytest.approx(1.05e-9, rel=1e-6)


def test_read_of_one_with_a_constant_current():
    # RPH 0.4 ns, WRL 0.5 ns, sense 1.4 ns; BRL falls 1 V/ns from 1.8 V after WRL
    result = model.read(path(), 1)
    assert result.sense == pytest.approx(1.4e-9, rel=1e-6)
    assert result.brl == pytest.approx(0.9, abs=1e-6)
    assert result.margin == pytest.approx(0.9 - 0.9, abs=1e-6)
    # the sense level is 0.9 - 0.15 V, reached 1.05 ns after WRL
    assert result.timer_ratio == pytest.approx(0.9 / 1.05, rel=1e-6)


def test_read_of_zero_keeps_brl_at_the_precharge_level():
    result = model.read(path(), 0)
    assert result.brl == pytest.approx(1.8)
    assert result.margin == pytest.approx(0.9)
    with pytest.raises(model.ModelError):
        result.timer_ratio


def test_read_of_one_that_never_reaches_the_sense_level_has_no_ratio():
    assert model.read(path(current=1e-6), 1).timer_ratio == 0.0


def test_delays_follow_the_supply_under_bounce():
    # the timer is twice as slow at 1.5 V, and a falling bounce of 0.15 V ends at 3 ns
    slow = path(t_timer=np.interp(SUPPLIES, [1.5, 1.8], [2e-9, 1e-9]))
    still = model.read(slow, 0)
    bounced = model.read(slow, 0, model.Bounce(0.15, "falling", end=1.0e-9, edge=0.5e-9))
    assert still.sense == pytest.approx(1.4e-9, rel=1e-6)
    assert bounced.sense > still.sense


# access

def test_access_adds_phase_timer_and_the_slower_q_edge():
    assert model.access_time(path()) == pytest.approx(0.4e-9 + 1.0e-9 + 0.3e-9)
    swapped = path(t_q_rise=np.full(5, 0.2e-9), t_q_fall=np.full(5, 0.35e-9))
    assert model.access_time(swapped) == pytest.approx(0.4e-9 + 1.0e-9 + 0.35e-9)


def test_worst_picks_the_smallest_in_either_order():
    reads = [model.read(path(), 1), model.read(path(), 0)]
    assert model.worst(reads, lambda r: r.margin).value == 1
    assert model.worst(reads[::-1], lambda r: r.margin).value == 1
    with pytest.raises(model.ModelError):
        model.worst([], lambda r: r.margin)


# bounce

def test_bounce_waveforms():
    falling = model.Bounce(0.15, "falling")
    rising = model.Bounce(0.15, "rising")
    assert falling.supply(1.8, 1.0e-9) == pytest.approx(1.8)
    assert falling.supply(1.8, 2.5e-9) == pytest.approx(1.65)
    assert falling.supply(1.8, 5e-9) == pytest.approx(1.5)
    assert rising.supply(1.8, 1.0e-9) == pytest.approx(1.5)
    assert rising.supply(1.8, 5e-9) == pytest.approx(1.8)
    with pytest.raises(model.ModelError):
        model.Bounce(0.15, "sideways")


def test_supply_outside_the_characterised_range_fails():
    with pytest.raises(model.ModelError):
        model.read(path(), 1, model.Bounce(0.3, "falling", end=0.5e-9, edge=0.2e-9))


# mismatch

def test_a_trip_shift_moves_the_margin_by_itself():
    sigma, terms = model.margin_sigma(path(), [model.Shift("sense", 0.01, trip=0.02)], 1,
                                      model.Bounce())
    assert sigma == pytest.approx(0.02, rel=1e-6)
    assert terms["sense"] == pytest.approx(0.02, rel=1e-6)


def test_variances_of_independent_shifts_add():
    shifts = [model.Shift("a", 0.01, trip=0.03), model.Shift("b", 0.01, trip=0.04)]
    sigma, _ = model.margin_sigma(path(), shifts, 1, model.Bounce())
    assert sigma == pytest.approx(0.05, rel=1e-6)


def test_a_weaker_read_stack_lowers_a_read_of_one():
    weaker = model.shifted(path(), model.Shift("stack", 0.01, stack=-0.1))
    assert model.read(weaker, 1).margin < model.read(path(), 1).margin


def test_normal_tail_against_table_values():
    # upper tail of the standard normal: 1.3499e-3 at 3 sigma, 9.8659e-10 at 6 sigma
    assert model.tail(3.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert model.tail(6.0) == pytest.approx(math.log10(9.8659e-10), abs=1e-4)
    assert model.error_log10(0.3, 0.1) == pytest.approx(model.tail(3.0))
    assert model.tail(29.9999) == pytest.approx(model.tail(30.0001), abs=0.01)
    assert model.tail(40.0) < model.tail(30.0) < -190


def test_error_rate_needs_a_positive_sigma():
    for sigma in (0.0, -0.1, math.nan):
        with pytest.raises(model.ModelError):
            model.error_log10(0.3, sigma)


# retention

def test_retention_sigma_and_failure():
    hold = model.Retention(
        level=0.29, level_slopes={"clamp": (0.5, 0.04)},
        margins={"q": (0.3, {"pd1": (0.3, 0.1)}), "qb": (0.5, {"pd0": (0.3, 0.1)})},
        d_margin_d_level=-0.5)
    assert hold.level_sigma() == pytest.approx(0.02)
    assert hold.margin_sigma("q") == pytest.approx(math.hypot(0.03, 0.01))
    assert hold.svnm == pytest.approx(0.3)
    q = model.tail(0.3 / math.hypot(0.03, 0.01))
    qb = model.tail(0.5 / math.hypot(0.03, 0.01))
    per_cell = hold.failure_log10()
    assert per_cell == pytest.approx(math.log10(10 ** q + 10 ** qb))
    assert hold.failure_log10(cells=256) == pytest.approx(per_cell + math.log10(256), abs=1e-3)


def test_retention_takes_the_smaller_margin_in_either_order():
    one = {"q": (0.3, {}), "qb": (0.5, {})}
    other = {"q": (0.5, {}), "qb": (0.3, {})}
    for margins in (one, other):
        hold = model.Retention(0.29, {"clamp": (0.5, 0.04)}, margins, -0.5)
        assert hold.svnm == pytest.approx(0.3)
    with pytest.raises(model.ModelError):
        model.Retention(0.29, {}, {}, 0.0).failure_log10()


# garbled parameters

@pytest.mark.parametrize("changes", [
    {"i_one": np.full((5, 91), math.nan)},
    {"i_zero": np.zeros((4, 91))},
    {"supplies": SUPPLIES[::-1]},
    {"brl": np.r_[0.0, 0.01, np.linspace(0.03, 1.8, 89)]},
    {"brl": np.linspace(0.0, 1.7, 91)},
    {"trip": SUPPLIES + 0.1},
    {"c_brl": -40e-15},
    {"c_brl": math.nan},
    {"t_timer": np.full(5, -1e-9)},
    {"t_wrl": np.full(3, 1e-10)},
    {"vdd": 1.9},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(model.ModelError):
        path(**changes)


def test_word_line_after_the_strobe_leaves_brl_precharged():
    late = model.read(path(t_wrl=np.full(5, 2e-9)), 1)
    assert late.brl == pytest.approx(1.8)
    assert late.margin == pytest.approx(0.9 - 1.8)
    assert late.timer_ratio == 0.0


# word line rise

def ramp(rise, count=5):
    """WRL15 rising linearly over rise from 0.1 ns after RPH, at every supply, and a stack
    current that follows its level linearly."""
    time = np.linspace(0.0, 2e-9, 401)
    level = np.clip((time - 0.1e-9) / rise, 0.0, 1.0)
    return dict(wrl_time=time, wrl_level=np.tile(level, (count, 1)), wrl=np.array([0.0, 1.0]),
                wrl_gain=np.array([0.0, 1.0]))


def test_word_line_follows_its_waveform_after_rph():
    ramped = path(**ramp(0.2e-9))
    # RPH at 0.4 ns, WRL15 from 0.5 to 0.7 ns
    assert ramped.word_line(0.6e-9, 0.4e-9, 0.6e-9, 1.8) == pytest.approx(0.5)
    assert ramped.word_line(0.55e-9, 0.4e-9, 0.6e-9, 1.8) == pytest.approx(0.25)
    assert ramped.word_line(0.8e-9, 0.4e-9, 0.6e-9, 1.8) == pytest.approx(1.0)
    assert ramped.word_line(0.45e-9, 0.4e-9, 0.6e-9, 1.8) == pytest.approx(0.0)
    # without a waveform, a step at the WRL15 crossing
    assert path().word_line(0.49e-9, 0.4e-9, 0.5e-9, 1.8) == 0.0
    assert path().word_line(0.5e-9, 0.4e-9, 0.5e-9, 1.8) == 1.0


def test_a_slower_word_line_delays_the_sense_level():
    fast = model.read(path(**ramp(0.05e-9)), 1)
    slow = model.read(path(**ramp(0.5e-9)), 1)
    assert slow.level_time > fast.level_time
    assert slow.timer_ratio < fast.timer_ratio


def test_garbled_word_line_fails():
    bad_axis = dict(ramp(0.2e-9), wrl=np.array([0.0, 0.5]))
    bad_gain = dict(ramp(0.2e-9), wrl_gain=np.array([0.0, 0.7]))
    bad_level = ramp(0.2e-9)
    bad_level["wrl_level"] = bad_level["wrl_level"] * 1.5
    short = ramp(0.2e-9, count=3)
    for changes in (bad_axis, bad_gain, bad_level, short):
        with pytest.raises(model.ModelError):
            path(**changes)


def test_bounce_edges_end_at_the_unbounced_sense_instant():
    reads = model.bounce_reads(path(), 0.15)
    assert len(reads) == 4
    for result in reads:
        assert result.bounce.end == pytest.approx(1.4e-9, rel=1e-6)
        assert result.bounce.amplitude == 0.15
    assert {(r.value, r.bounce.shape) for r in reads} == {
        (1, "falling"), (1, "rising"), (0, "falling"), (0, "rising")}


def test_a_strobe_after_the_clock_falls_never_senses():
    slow = path(t_timer=np.full(5, 9.7e-9))
    with pytest.raises(model.NoSense):
        model.read(slow, 1)
    assert model.read(path(t_timer=np.full(5, 9.5e-9)), 0).sense == pytest.approx(9.9e-9)
