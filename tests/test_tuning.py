import numpy as np
import pytest

from armswing import measure, tuning
from armswing.benches import vco


def test_overlap_known_answer():
    # 4.55 to 4.70 and 4.62 to 4.80 share 80 MHz of a 150 MHz narrower band
    ranges = [(4.55e9, 4.70e9), (4.62e9, 4.80e9)]
    assert tuning.least_overlap(ranges) == pytest.approx(80 / 150)


def test_overlap_picks_the_worst_pair_in_either_order():
    good, poor = [(1.0, 2.0), (1.2, 2.2)], [(1.0, 2.0), (1.9, 2.9)]
    first = [(1.0, 2.0), (1.2, 2.2), (2.1, 3.2)]
    last = [(1.0, 2.0), (1.9, 2.9), (2.1, 3.1)]
    assert tuning.least_overlap(good) == pytest.approx(0.8)
    assert tuning.least_overlap(poor) == pytest.approx(0.1)
    assert tuning.least_overlap(first) == pytest.approx(0.1)
    assert tuning.least_overlap(last) == pytest.approx(0.1)


def test_gap_is_negative():
    assert tuning.least_overlap([(1.0, 2.0), (2.5, 3.5)]) == pytest.approx(-0.5)


def test_overlap_rejects_garbled_ranges():
    with pytest.raises(tuning.TuningError):
        tuning.least_overlap([(1.0, 2.0)])
    with pytest.raises(tuning.TuningError):
        tuning.least_overlap([(1.0, 2.0), (2.0, 1.5)])
    with pytest.raises(tuning.TuningError):
        tuning.least_overlap([(2.0, 3.0), (1.0, 2.5)])
    with pytest.raises(tuning.TuningError):
        tuning.least_overlap([(1.0, np.nan), (1.5, 2.5)])
    with pytest.raises(tuning.TuningError):
        tuning.least_overlap([1.0, 2.0, 3.0])


def test_coverage_and_range():
    vctrl = [0.35, 0.9, 1.45]
    assert tuning.band_range(vctrl, [4.60e9, 4.66e9, 4.71e9]) == (4.60e9, 4.71e9)
    assert tuning.coverage([(4.60e9, 4.71e9), (4.66e9, 4.80e9)]) == (4.60e9, 4.80e9)
    with pytest.raises(tuning.TuningError):
        tuning.band_range([0.35, 0.35, 1.45], [4.60e9, 4.66e9, 4.71e9])


def test_slope_known_answer():
    vctrl = np.array([0.35, 0.625, 0.9, 1.175, 1.45])
    frequency = 4.9e9 + 180e6 * (vctrl - 0.9) - 40e6 * (vctrl - 0.9) ** 2
    assert tuning.slope(vctrl, frequency, 0.9) == pytest.approx(180e6, rel=1e-6)
    assert tuning.slope(vctrl, frequency, 1.175) == pytest.approx(180e6 - 2 * 40e6 * 0.275, rel=1e-6)
    assert tuning.slope(vctrl, -frequency + 10e9, 0.9) == pytest.approx(-180e6, rel=1e-6)


def test_slope_rejects_bad_input():
    with pytest.raises(tuning.TuningError):
        tuning.slope([0.35, 1.45], [4.6e9, 4.7e9], 0.9)
    with pytest.raises(tuning.TuningError):
        tuning.slope([0.35, 0.9, 1.45], [4.6e9, 4.65e9, 4.7e9], 1.6)
    with pytest.raises(tuning.TuningError):
        tuning.slope([0.35, 0.9, 1.45], [4.6e9, np.inf, 4.7e9], 0.9)


def test_crossing_point():
    vctrl = [0.35, 0.9, 1.45]
    assert tuning.crossing_point(vctrl, [4.9e9, 5.0e9, 5.1e9], 5.05e9) == pytest.approx(1.175)
    with pytest.raises(tuning.TuningError):
        tuning.crossing_point(vctrl, [4.9e9, 5.0e9, 5.1e9], 5.2e9)
    with pytest.raises(tuning.TuningError):
        tuning.crossing_point(vctrl, [5.1e9, 5.0e9, 4.9e9], 5.0e9)


def test_nearest_band():
    centres = [4.6e9, 4.7e9, 4.8e9, 4.9e9]
    assert tuning.nearest_band(centres, 4.86e9) == 3
    assert tuning.nearest_band(centres[::-1], 4.86e9) == 0
    with pytest.raises(tuning.TuningError):
        tuning.nearest_band([], 4.86e9)


def test_triode_margin_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    drain = 0.95 - 0.35 * np.sin(2 * np.pi * 5e9 * t)
    gate = 0.70 + 0.30 * np.sin(2 * np.pi * 5e9 * t)
    # largest gate-to-drain voltage is -0.25 + 0.65 = 0.40 V
    assert tuning.triode_margin(0.7, gate, drain) == pytest.approx(0.30, abs=1e-4)
    assert tuning.triode_margin(0.7, drain, gate) == pytest.approx(0.7 - 0.90, abs=1e-4)
    with pytest.raises(tuning.TuningError):
        tuning.triode_margin(0.7, gate, drain[:-1])
    with pytest.raises(tuning.TuningError):
        tuning.triode_margin(np.nan, gate, drain)


def test_ratio():
    assert tuning.ratio(0.6, 0.4) == pytest.approx(1.5)
    with pytest.raises(tuning.TuningError):
        tuning.ratio(0.6, 0.0)
    with pytest.raises(tuning.TuningError):
        tuning.ratio(np.nan, 0.4)


def test_first_crossing_skips_a_fold():
    vctrl = [0.35, 0.9, 1.2, 1.45]
    frequency = [4.90e9, 5.00e9, 5.04e9, 5.02e9]
    assert tuning.first_crossing(vctrl, frequency, 4.95e9) == pytest.approx(0.625)
    assert tuning.first_crossing(vctrl, frequency, 5.03e9) == pytest.approx(1.125)
    with pytest.raises(tuning.TuningError):
        tuning.first_crossing(vctrl, frequency, 5.05e9)
    with pytest.raises(tuning.TuningError):
        tuning.first_crossing(vctrl, [5.1e9, 5.0e9, 4.9e9, 4.8e9], 4.95e9)


def test_least_segment_slope():
    vctrl = [0.35, 0.9, 1.2, 1.45]
    assert tuning.least_segment_slope(vctrl, [4.90e9, 5.00e9, 5.04e9, 5.02e9]) == pytest.approx(-80e6)
    assert tuning.least_segment_slope(vctrl, [4.90e9, 4.92e9, 5.04e9, 5.08e9]) == pytest.approx(20e6 / 0.55)
    with pytest.raises(tuning.TuningError):
        tuning.least_segment_slope([0.35], [4.9e9])


VCTRL = [0.35, 0.625, 0.9, 1.175, 1.45]


def test_least_segment_slope_in_either_order():
    rising = [4.80e9, 4.81e9, 4.86e9, 4.92e9, 4.98e9]
    falling_gain = [4.80e9, 4.86e9, 4.92e9, 4.97e9, 4.98e9]
    assert tuning.least_segment_slope(VCTRL, rising) == pytest.approx(0.01e9 / 0.275)
    assert tuning.least_segment_slope(VCTRL, falling_gain) == pytest.approx(0.01e9 / 0.275)


def test_schedule_gives_each_kind_of_step_its_hold():
    points = [(0, 0.35, 1), (0, 0.6, 1), (1, 0.6, 1), (1, 0.6, 0), (1, 0.35, 0), (0, 0.35, 0), (4, 0.35, 0)]
    spans = vco.schedule(points, first=50, change=25, hold=20, bank_on=40)
    assert spans == [(0, 50), (50, 70), (70, 95), (95, 120), (120, 140), (140, 180), (180, 205)]


def test_schedule_holds_the_switch_to_coupled_mode_and_direct_steps_apart():
    points = [(0, 0.35, 0), (1, 0.35, 0), (0, 0.35, 0), (0, 0.35, 1), (0, 0.9, 1), (1, 0.9, 1), (1, 0.9, 0)]
    spans = vco.schedule(points, first=30, change=25, hold=20, bank_on=40, switch=100, direct=12)
    assert [stop - start for start, stop in spans] == [30, 12, 12, 100, 20, 25, 25]
    # without them both steps fall back to the band and mode holds
    spans = vco.schedule(points, first=30, change=25, hold=20, bank_on=40)
    assert [stop - start for start, stop in spans] == [30, 25, 40, 25, 20, 25, 25]


def test_schedule_holds_a_switch_back_to_direct_mode_apart():
    points = [(1, 0.35, 0), (1, 0.35, 1), (1, 0.9, 1), (1, 0.9, 0), (0, 0.9, 0), (1, 0.9, 0), (1, 0.9, 1), (0, 0.9, 0)]
    holds = {"first": 100, "switch": 150, "switch_back": 120, "change": 25, "hold": 20, "bank_on": 40}
    assert [stop - start for start, stop in vco.schedule(points, **holds)] == [100, 150, 20, 120, 40, 25, 150, 120]
    # without it the switch back takes the band and mode holds
    assert [stop - start for start, stop in vco.schedule(points, first=100, change=25, hold=20, bank_on=40)] == \
        [100, 25, 20, 25, 40, 25, 25, 40]


def test_schedule_holds_a_band_change_by_its_highest_bit():
    points = [(4, 0.35, 1), (5, 0.35, 1), (7, 0.35, 1), (6, 0.35, 1), (2, 0.35, 1), (6, 0.35, 1), (6, 1.45, 1)]
    holds = {"first": 100, "change": 25, "hold": 20, "bank_on": 40, "bits": (30, 45, 90)}
    assert [stop - start for start, stop in vco.schedule(points, **holds)] == [100, 30, 45, 30, 90, 90, 20]


def test_pwl_steps_at_the_span_starts():
    text = vco._pwl([0.0, 1.8, 1.8, 0.0], [(0, 5e-8), (5e-8, 7e-8), (7e-8, 9e-8), (9e-8, 1e-7)], 1e-10)
    values = [float(x) for x in text.strip("[] ").split()]
    assert values == pytest.approx([0, 0, 5e-8, 0, 5.01e-8, 1.8, 7e-8, 1.8, 7.01e-8, 1.8, 9e-8, 1.8, 9.01e-8, 0])


def test_sweep_starts_in_direct_mode_and_keeps_vctrl_across_band_changes():
    points = vco.sweep_points(VCTRL)
    coupled = [p for p in points if p[2] == 1]
    direct = [p for p in points if p[2] == 0]
    assert points[:len(direct)] == direct
    assert sorted(p[0] for p in direct) == list(range(vco.BANDS))
    assert all(p[1] == VCTRL[0] for p in direct)
    assert coupled[0] == (direct[-1][0], direct[-1][1], 1)
    for before, after in zip(points, points[1:]):
        if before[0] != after[0]:
            assert before[1] == after[1]
            assert bin(before[0] ^ after[0]).count("1") == 1
    for band in range(vco.BANDS):
        values = sorted(p[1] for p in coupled if p[0] == band)
        assert values == (VCTRL if band in (0, vco.BANDS - 1) else [VCTRL[0], VCTRL[-1]])
    assert len(coupled) == 2 * len(VCTRL) + 2 * (vco.BANDS - 2)


def test_sweep_never_lets_bit_2_fall_in_direct_mode():
    direct = [p[0] for p in vco.sweep_points(VCTRL) if p[2] == 0]
    assert all(not (before & 4 and not after & 4) for before, after in zip(direct, direct[1:]))


def test_sweep_switches_bit_2_once_in_coupled_mode():
    coupled = [p for p in vco.sweep_points(VCTRL) if p[2] == 1]
    assert sum((before[0] ^ after[0]) & 4 != 0 for before, after in zip(coupled, coupled[1:])) == 1


def test_sweep_holds_every_band_end_to_settle():
    points = vco.sweep_points(VCTRL)
    spans = vco.schedule(points, **vco.SWEEP_HOLDS)
    ends = [(point, stop - start) for point, (start, stop) in zip(points, spans)
            if point[2] == 1 and point[1] in (VCTRL[0], VCTRL[-1])]
    assert len({point[:2] for point, _ in ends}) == 2 * vco.BANDS
    assert all(hold > 0.99 * min(vco.SWEEP_BITS) for _, hold in ends)
    # the top of band 7 and the bottom of band 0 follow a vctrl step
    assert [hold for point, hold in ends if point in ((7, VCTRL[-1], 1), (0, VCTRL[0], 1))] == \
        pytest.approx([vco.SWEEP_SETTLE] * 2)


def test_schedule_holds_a_step_onto_a_range_end_to_settle():
    points = [(0, 0.35, 1), (0, 0.9, 1), (0, 1.45, 1), (1, 1.45, 1), (1, 0.9, 1), (1, 0.35, 1)]
    holds = {"first": 100, "change": 25, "hold": 20, "bank_on": 40, "settle": 120}
    assert [stop - start for start, stop in vco.schedule(points, **holds)] == [100, 20, 120, 25, 20, 120]
    del holds["settle"]
    assert [stop - start for start, stop in vco.schedule(points, **holds)] == [100, 20, 20, 25, 20, 20]


def test_sweep_reads_the_inner_bands_after_band_changes_alone():
    points = vco.sweep_points(VCTRL)
    for before, after in zip(points, points[1:]):
        if after[2] == 1 and after[0] not in (0, vco.BANDS - 1):
            assert before[1] == after[1] and (before[0] != after[0] or before[2] == 0)
    swept = [p for p in points if p[2] == 1 and p[0] in (0, vco.BANDS - 1)]
    assert [p[1] for p in swept if p[0] == vco.BANDS - 1] == VCTRL
    assert [p[1] for p in swept if p[0] == 0] == VCTRL[::-1]


def edges(enable_at, assert_at, stop=2e-7):
    time = np.linspace(0, stop, 2001)
    enable = np.clip((time - enable_at) / 1e-10, 0, 1) * 1.8
    asserted = np.clip((time - assert_at) / 2e-10, 0, 1) * 1.8
    return time, enable, asserted


def test_start_time_of_known_edges():
    time, enable, asserted = edges(5e-9, 6e-8)
    assert vco.enable_to_assert(time, enable, asserted, 0.9) == pytest.approx(55e-9, abs=0.3e-9)


def test_start_time_counts_from_the_clear_release():
    time, enable, asserted = edges(5e-9, 2e-8, stop=4e-7)
    assert vco.enable_to_assert(time, enable, asserted, 0.9, after=2.05e-7) == pytest.approx(200e-9, abs=0.2e-9)
    time, enable, asserted = edges(5e-9, 2.5e-7, stop=4e-7)
    assert vco.enable_to_assert(time, enable, asserted, 0.9, after=2.05e-7) == pytest.approx(245e-9, abs=0.3e-9)
    with pytest.raises(measure.MeasureError):
        vco.enable_to_assert(time, enable, asserted, 0.9, after=5e-7)


def test_start_time_ignores_an_assert_before_enable():
    time, enable, asserted = edges(5e-8, 1.2e-7)
    asserted = asserted + 1.8 * ((time > 1e-8) & (time < 2e-8))
    assert vco.enable_to_assert(time, enable, asserted, 0.9) == pytest.approx(70e-9, abs=0.3e-9)


def test_start_time_fails_without_an_assert_or_on_bad_input():
    time, enable, _ = edges(5e-9, 1.0)
    with pytest.raises(measure.MeasureError):
        vco.enable_to_assert(time, enable, np.zeros_like(time), 0.9)
    with pytest.raises(measure.MeasureError):
        vco.enable_to_assert(time, np.zeros_like(time), enable, 0.9)
    time, enable, asserted = edges(5e-9, 6e-8)
    asserted[100] = np.nan
    with pytest.raises(measure.MeasureError):
        vco.enable_to_assert(time, enable, asserted, 0.9)


def test_read_of_a_known_tone():
    time = np.arange(0, 60e-9, 2e-12)
    plus = 0.9 + 0.2 * np.sin(2 * np.pi * 5e9 * time)
    minus = 0.9 - 0.2 * np.sin(2 * np.pi * 5e9 * time)
    data = {"time": time, "v(tank_p)": plus, "v(tank_n)": minus, "v(lo_p)": plus, "v(lo_n)": minus,
            "v(xvco.xcore.gate_p)": minus - 0.2, "v(xvco.xcore.gate_n)": plus - 0.2}
    read = vco._read(data, (0, 50e-9), (0, 0.9, 1))
    assert read["frequency"] == pytest.approx(5e9, rel=1e-5)
    assert read["amplitude"] == pytest.approx(0.4, rel=1e-3)
    assert abs(read["drift"]) < 1e5
