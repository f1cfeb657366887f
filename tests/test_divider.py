import re

import numpy as np
import pytest

from armswing import measure
from armswing.benches import divider

FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY


def sine_clock(cycles, phase=0.3):
    time = np.linspace(0, cycles * PERIOD, cycles * 64 + 1)
    tank = 0.4 * np.sin(2 * np.pi * FREQUENCY * time - phase)
    return time, tank, measure.crossings(time, tank, 0.0)


def divided(time, clock, ratios, delay, level=0.9):
    """A 0 to 1.8 V wave whose rising edges come delay after every ratios[k]-th clock crossing."""
    ends = np.cumsum(ratios)
    rises = clock[ends] + delay
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + 2 * PERIOD)] = 2 * level
    return rises, wave


def test_divide_by_32_counts_exactly_32():
    time, _, clock = sine_clock(300)
    rises, wave = divided(time, clock, [10] + [32] * 8, 0.25e-9)
    edges = measure.crossings(time, wave, 0.9)
    assert np.allclose(edges, rises, atol=PERIOD / 64)
    assert list(measure.cycle_counts(clock, edges)) == [32] * 8


def test_counts_keep_their_order():
    time, _, clock = sine_clock(300)
    for ratios in ([31, 32, 31, 32], [32, 31, 32, 31]):
        rises, _ = divided(time, clock, [5] + ratios, 0.1e-9)
        assert list(measure.cycle_counts(clock, rises)) == ratios


def test_edge_on_a_crossing_belongs_to_the_count_it_ends():
    clock = np.arange(1, 100) * PERIOD
    edges = clock[[9, 41, 72]]
    assert list(measure.cycle_counts(clock, edges)) == [32, 31]


def test_falling_crossings_are_not_counted():
    time, tank, _ = sine_clock(200)
    both = measure.crossings(time, tank, 0.0, "both")
    rising = measure.crossings(time, tank, 0.0)
    edges = rising[[3, 35, 67]] + 0.05e-9
    assert list(measure.cycle_counts(rising, edges)) == [32, 32]
    assert list(measure.cycle_counts(both, edges)) == [64, 64]


def drifting(ratios, first, last):
    """Edges after every ratios[k]-th crossing of a 5 GHz clock, their delay moving from first to last."""
    clock = np.arange(1, sum(ratios) + 40) * PERIOD
    delays = np.linspace(first, last, len(ratios))
    return clock, clock[np.cumsum(ratios)] + delays


@pytest.mark.parametrize("first, last", [(0.90 * PERIOD, 1.02 * PERIOD), (1.02 * PERIOD, 0.90 * PERIOD),
                                         (0.95 * PERIOD, 1.10 * PERIOD)])
def test_delay_drifting_across_a_crossing_keeps_the_count(first, last):
    ratios = [9] + [32] * 6 + [31] * 8
    clock, edges = drifting(ratios, first, last)
    assert list(measure.cycle_counts(clock, edges)) == ratios[1:]


def test_dropped_cycle_still_shows_under_a_drifting_delay():
    for ratios in ([9, 31, 31, 30, 31, 31, 31], [9, 31, 31, 31, 32, 31, 31]):
        clock, edges = drifting(ratios, 0.92 * PERIOD, 1.04 * PERIOD)
        assert list(measure.cycle_counts(clock, edges)) == ratios[1:]


def test_count_follows_a_clock_whose_period_changes():
    periods = np.r_[np.full(60, 1.1 * PERIOD), np.full(200, PERIOD)]
    clock = np.cumsum(periods)
    edges = clock[[40, 72, 104, 136, 167]] + 0.97 * PERIOD
    assert list(measure.cycle_counts(clock, edges)) == [32, 32, 32, 31]


def test_first_edge_too_close_to_the_first_crossing_fails():
    clock = np.arange(1, 100) * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(clock, clock[[0, 32, 64]] + 0.05 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(clock[:1], np.array([1.5 * PERIOD, 1.6 * PERIOD]))


@pytest.mark.parametrize("clock, edges", [
    (np.array([1.0, np.nan, 3.0]), np.array([1.5, 2.5])),
    (np.array([1.0, 2.0, 3.0]), np.array([2.5, 1.5])),
    (np.array([1.0, 2.0, 3.0]), np.array([1.5])),
    (np.array([1.0, 2.0, 3.0]), np.array([0.5, 2.5])),
    (np.array([1.0, 2.0, 3.0]), np.array([1.5, 3.5])),
    (np.array([]), np.array([1.5, 2.5])),
    (np.ones((2, 2)), np.array([1.5, 2.5])),
])
def test_garbled_times_fail(clock, edges):
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(clock, edges)


def test_delay_longer_than_a_period_picks_the_clocking_crossing():
    clock = np.arange(1, 200) * PERIOD
    state = clock[[20, 52, 84]] + 30e-12
    edges = clock[[20, 52, 84]] + 260e-12
    assert np.allclose(divider.trigger_delays(clock, state, edges), 260e-12)


def test_delay_without_a_state_change_fails():
    clock = np.arange(1, 50) * PERIOD
    with pytest.raises(measure.MeasureError):
        divider.trigger_delays(clock, clock[[30]] + 1e-12, clock[[10, 40]] + 1e-12)
    with pytest.raises(measure.MeasureError):
        divider.trigger_delays(clock, np.array([0.5 * PERIOD]), np.array([PERIOD]))


def test_leading_errors():
    assert divider.leading_errors([30, 33, 32, 32], 32) == 2
    assert divider.leading_errors([32, 31, 32], 32) == 2
    assert divider.leading_errors([32, 32], 32) == 0
    assert divider.leading_errors([31, 31, 32], 31) == 3


def test_split_counts_drop_start_and_switch():
    clock = np.arange(1, 2000) * PERIOD
    ratios = [7] + [32] * 9 + [31] * 9
    edges = clock[np.cumsum(ratios)] + 10e-12
    switch = edges[9] + PERIOD
    before, after = divider.split_counts(clock, edges, switch)
    assert list(before) == [32] * (9 - divider.SKIP)
    assert list(after) == [31] * (8 - divider.SKIP)


def test_judged_needs_enough_exact_counts():
    assert divider.judged([32] * divider.JUDGED, 32)
    assert not divider.judged([32] * (divider.JUDGED - 1), 32)
    assert not divider.judged([32] * divider.JUDGED + [16], 32)
    assert not divider.judged([31] * divider.JUDGED, 32)


def bisection(threshold, fed=True):
    tried = []

    def divides(ratio):
        tried.append(ratio)
        return ratio <= threshold

    best, open_top = divider.search(divides, fed)
    return best, open_top, tried


def test_search_starts_at_the_limit_and_is_bounded():
    best, open_top, tried = bisection(1.5)
    assert tried[0] == divider.FIRST
    assert len(tried) == 1 + divider.BISECTIONS
    assert divider.FIRST <= best <= 1.5
    assert 1.5 - best <= (divider.HIGHEST - divider.FIRST) / 2 ** divider.BISECTIONS
    assert not open_top


def test_search_below_the_limit_reports_the_best_lower_step():
    best, open_top, tried = bisection(0.95)
    assert tried[:2] == [divider.FIRST, divider.LOWEST]
    assert divider.LOWEST <= best <= 0.95 < divider.FIRST
    assert not open_top


def test_search_without_the_oscillator_stays_below_the_top():
    best, _, tried = bisection(5.0, fed=False)
    assert divider.FIRST not in tried
    assert best < 1.0


def test_search_that_never_fails_is_a_lower_bound():
    best, open_top, _ = bisection(10.0)
    assert open_top
    assert best < divider.HIGHEST


def test_search_finds_nothing_when_the_lowest_step_fails():
    assert bisection(0.5)[:2] == (None, False)


def test_settle_time_is_read_at_90_and_10_percent():
    time = np.linspace(0, 8e-9, 8001)
    clock = np.array([1e-9, 3e-9, 5e-9])
    # a 100 ps rise from 1.15 ns and a 100 ps fall from 3.1 ns
    wave = np.interp(time, [0, 1.15e-9, 1.25e-9, 3.1e-9, 3.2e-9, 8e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert divider.settle_times(time, wave, clock, 1.8) == pytest.approx(240e-12, abs=2e-12)
    assert divider.settle_times(time, 1.8 - wave, clock, 1.8) == pytest.approx(240e-12, abs=2e-12)


def test_settle_time_picks_the_worst_in_either_order():
    time = np.linspace(0, 8e-9, 8001)
    clock = np.array([1e-9, 5e-9])
    for first, second in ((100e-12, 400e-12), (400e-12, 100e-12)):
        wave = np.where((time >= 1e-9 + first) & (time < 5e-9 + second), 1.8, 0.0)
        assert divider.settle_times(time, wave, clock, 1.8) == pytest.approx(400e-12, abs=2e-12)


@pytest.mark.parametrize("high", [0.0, -1.8, np.nan])
def test_settle_time_needs_a_high_level(high):
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(measure.MeasureError):
        divider.settle_times(time, np.where(time > 2e-9, 1.8, 0.0), np.array([1e-9]), high)


def test_settle_time_without_a_change_fails():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(measure.MeasureError):
        divider.settle_times(time, np.zeros_like(time), np.array([1e-9]), 1.8)
    with pytest.raises(measure.MeasureError):
        divider.settle_times(time, np.where(time > 2e-9, 1.8, 0.0), np.array([]), 1.8)
    with pytest.raises(measure.MeasureError):
        divider.settle_times(time, np.where(time > 2e-9, np.nan, 0.0), np.array([1e-9]), 1.8)


def test_hold_glitch_is_the_largest_excursion_in_a_held_cycle():
    time = np.linspace(0, 10e-9, 10001)
    clock = np.array([1e-9, 3e-9, 5e-9, 7e-9, 9e-9])
    # low through the first cycle with a 0.3 V bump, high from 3.1 ns with a dip to 1.4 V, low again from 7.1 ns
    wave = np.interp(time, [0, 1.1e-9, 1.15e-9, 1.2e-9, 3.1e-9, 3.15e-9, 5.1e-9, 5.15e-9, 5.2e-9, 7.1e-9, 7.15e-9, 10e-9],
                     [0, 0, 0.3, 0, 0, 1.8, 1.8, 1.4, 1.8, 1.8, 0, 0])
    assert divider.hold_glitch(time, wave, clock, 1.8) == pytest.approx(0.4, abs=0.01)
    bumped = np.where((time > 2.0e-9) & (time < 2.1e-9), 0.7, wave)
    assert divider.hold_glitch(time, bumped, clock, 1.8) == pytest.approx(0.7, abs=0.01)


def test_hold_glitch_needs_a_held_cycle():
    time = np.linspace(0, 4e-9, 4001)
    toggling = np.where((time > 1.5e-9) & (time < 2.5e-9), 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        divider.hold_glitch(time, toggling, np.array([1e-9, 2e-9, 3e-9]), 1.8)
    with pytest.raises(measure.MeasureError):
        divider.hold_glitch(time, toggling, np.array([1e-9]), 1.8)
    with pytest.raises(measure.MeasureError):
        divider.hold_glitch(time, np.where(time > 2e-9, np.nan, 0.0), np.array([1e-9, 3e-9]), 1.8)
    with pytest.raises(measure.MeasureError):
        divider.hold_glitch(time, toggling, np.array([1e-9, 3e-9]), 0.0)


def test_start_line_forces_every_flop(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    line = divider.start_line("10000001")
    assert line.startswith(".ic v(pout)=0 ")
    assert "v(xcount.qb_q0)=0 " in line and "v(xcount.qb_q1)=1.8 " in line and line.endswith("v(xcount.qb_mc)=0")
    assert divider.start_line(None) == ".ic v(pout)=0"
    for state in ("1000000", "100000012", "1000000x"):
        with pytest.raises(ValueError):
            divider.start_line(state)


class Captured(Exception):
    pass


@pytest.fixture
def decks(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    found = {}

    def run(title, body, name, minutes=30):
        found[name] = body
        raise Captured(name)

    monkeypatch.setattr(divider.spice, "run", run)
    return found


def control(deck):
    return deck[deck.index(".control"):deck.index(".endc")]


def test_oscillator_deck_alters_the_mode_in_place(decks):
    with pytest.raises(Captured):
        divider.oscillator_runs()
    deck = decks["divider_vco"]
    assert not re.search(r"(?m)^\s*(reset|alterparam)\b", control(deck))
    assert "foreach mode 1 0" in deck and "let level = $mode * 1.8" in deck
    switch = divider.VCO_START + divider.VCO_SETTLE * 32 / divider.VCO_GUESS
    assert f"pwl(0 {{vdd}} {switch:.4e} {{vdd}} {{{switch:.4e}+100p}} 0)" in deck
    assert re.search(r"(?m)^\.options method=trap klu$", deck)


@pytest.mark.parametrize("before, after", [(1, 0), (0, 1)])
def test_sine_deck_alters_the_sources_in_place(decks, before, after):
    with pytest.raises(Captured):
        divider.sine_runs([5e9, 6e9], 0.8, before, after, prefix="sine")
    deck = decks["sine"]
    assert not re.search(r"(?m)^\s*(reset|alterparam)\b", control(deck))
    assert f"let first = {before} * 1.8" in deck and f"let second = {after} * 1.8" in deck
    assert "foreach frequency 5.00000e+09 6.00000e+09" in deck
    assert control(deck).count("alter @vsp[sin] = [ 0.9 $half $frequency 0 0 0 ]") == 2
    assert control(deck).count("alter @vsn[sin] = [ 0.9 -$half $frequency 0 0 0 ]") == 2
    assert "alter @vnsel[pwl] = [ 0 $first $switch $first $turn $second ]" in deck
    assert re.search(r"(?m)^\.options method=trap klu$", deck)


def test_delay_run_is_shorter_than_a_divide_run(decks):
    for call in (lambda: divider.sine_runs([5e9], 0.8, prefix="sine"), lambda: divider.delay(5e9)):
        with pytest.raises(Captured):
            call()
    assert f"let stop = 2 * {divider.SETTLE} * 32 / $frequency" in decks["sine"]
    assert f"let stop = 2 * {divider.DELAY_SETTLE} * 32 / $frequency" in decks["divider_delay1"]
    assert divider.DELAY_SETTLE < divider.SETTLE


def test_delay_run_keeps_its_own_step(decks):
    for call in (lambda: divider.sine_runs([5e9], 0.8, prefix="sine"), lambda: divider.delay(5e9)):
        with pytest.raises(Captured):
            call()
    assert f"let step = 1 / ({divider.POINTS} * $frequency)" in decks["sine"]
    # the model bench takes its divider delay from this run
    assert "let step = 1 / (40 * $frequency)" in decks["divider_delay1"]
