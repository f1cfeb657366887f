import math

import numpy as np
import pytest

from armswing import loop_model

PLAN_FILTER = {"r1": 10e3, "c1": 80e-12, "c2": 0.8e-12, "r3": 4e3, "c3": 0.3e-12}
TINY = {"c2": 1e-21, "r3": 1e-3, "c3": 1e-21}


def second_order(zeta, wn=2 * math.pi * 1e6, r1=10e3, n=32, icp=100e-6):
    """A type-2 loop of R1 and C1 alone with no delay, and its closed-form figures (Hz, deg)."""
    tau = 2 * zeta / wn
    c1 = tau / r1
    kvco = wn ** 2 * n * c1 / icp
    loop = loop_model.LinearLoop(icp, kvco, n, {"r1": r1, "c1": c1, **TINY}, 0.0, fref=1e15)
    k = wn ** 2
    crossover = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    bandwidth = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    margin = math.degrees(math.atan(crossover * tau))
    return loop, crossover / (2 * math.pi), bandwidth / (2 * math.pi), margin


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.5])
def test_second_order_type_2_closed_form(zeta):
    loop, crossover, bandwidth, margin = second_order(zeta)
    assert loop.crossover() == pytest.approx(crossover, rel=1e-3)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=1e-3)
    assert loop.phase_margin() == pytest.approx(margin, abs=0.05)


def test_bandwidth_is_not_the_crossover():
    # at zeta 0.707 the -3 dB bandwidth is 2.058 wn and the crossover 1.554 wn
    loop, _, _, _ = second_order(0.707)
    assert loop.bandwidth() / 1e6 == pytest.approx(2.058, rel=2e-3)
    assert loop.crossover() / 1e6 == pytest.approx(1.554, rel=2e-3)
    assert loop.bandwidth() / loop.crossover() == pytest.approx(1.324, rel=2e-3)


def test_gain_scales_the_bandwidth_the_right_way():
    slow, _, _, _ = second_order(0.707, wn=2 * math.pi * 0.5e6)
    fast, _, _, _ = second_order(0.707, wn=2 * math.pi * 1e6)
    assert fast.bandwidth() == pytest.approx(2 * slow.bandwidth(), rel=1e-3)


def test_plan_filter_gives_the_plan_figures():
    # the revised filter with Icp 140 uA, Kvco 200 MHz/V and the 0.4 pF gate load: 1.9 MHz and 72 deg
    loop = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    assert loop.bandwidth() / 1e6 == pytest.approx(1.89, abs=0.03)
    assert loop.crossover() / 1e6 == pytest.approx(1.37, abs=0.03)
    assert loop.phase_margin() == pytest.approx(71.6, abs=0.5)


def test_first_plan_filter_gives_43_degrees():
    # the first plan placed the C2 pole 3 times and the R3 C3 pole 7 times above its 1.4 MHz crossover,
    # with R1 10 kohm, C1 80 pF and R3 4 kohm
    crossover = 1.4e6
    c2 = 1 / (2 * math.pi * 10e3 * 3 * crossover)
    c3 = 1 / (2 * math.pi * 4e3 * 7 * crossover) - 0.4e-12
    first = {"r1": 10e3, "c1": 80e-12, "c2": c2, "r3": 4e3, "c3": c3}
    loop = loop_model.LinearLoop(140e-6, 200e6, 32, first, 0.4e-12)
    assert loop.phase_margin() == pytest.approx(43, abs=4)
    assert loop.phase_margin() < 55


def test_half_period_delay_costs_margin():
    early = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12, fref=1e15)
    late = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    lost = early.phase_margin() - late.phase_margin()
    assert lost == pytest.approx(360 * late.crossover() * 0.5 / 156.25e6, rel=0.05)


@pytest.mark.parametrize("change", [{"icp": math.nan}, {"kvco": -1.0}, {"n": 31.5}, {"gate_load": math.inf}])
def test_bad_loop_values_fail(change):
    values = {"icp": 140e-6, "kvco": 200e6, "n": 32, "filter": PLAN_FILTER, "gate_load": 0.4e-12, **change}
    with pytest.raises(loop_model.ModelError):
        loop_model.LinearLoop(**values)


def test_missing_filter_value_fails():
    with pytest.raises(loop_model.ModelError):
        loop_model.LinearLoop(140e-6, 200e6, 32, {key: PLAN_FILTER[key] for key in ("r1", "c1", "c2", "r3")}, 0.4e-12)


def test_local_kvco_is_the_slope_at_the_point():
    vctrl = np.linspace(0.35, 1.45, 7)
    frequency = 4.8e9 + 200e6 * vctrl - 50e6 * vctrl ** 2
    assert loop_model.local_kvco(vctrl, frequency, 0.5) == pytest.approx(150e6, rel=1e-6)
    assert loop_model.local_kvco(vctrl, frequency, 1.4) == pytest.approx(60e6, rel=1e-6)


@pytest.mark.parametrize("vctrl, frequency", [
    ([], []),
    ([0.4, 0.9, 1.4], [4.8e9, math.nan, 4.9e9]),
    ([0.4, 0.9, 1.4], [4.8e9, 4.9e9, 4.85e9]),
    ([0.4, 0.9, 1.4], [4.8e9, 4.8e9, 4.9e9]),
    ([0.9, 0.4, 1.4], [4.8e9, 4.85e9, 4.9e9]),
])
def test_bad_tuning_curves_fail(vctrl, frequency):
    with pytest.raises(loop_model.ModelError):
        loop_model.local_kvco(vctrl, frequency, 0.9)


def test_kvco_outside_the_curve_fails():
    with pytest.raises(loop_model.ModelError):
        loop_model.local_kvco([0.4, 0.9, 1.4], [4.8e9, 4.85e9, 4.9e9], 1.6)


def test_selection_range_of_an_interior_band():
    # steps of 60 MHz below band 1 and 100 MHz above it; one count of 4.76 GHz is 9.297 MHz
    centres = [4.7e9, 4.76e9, 4.86e9, 4.95e9]
    low, high = loop_model.selection_range(centres, 1)
    assert low == pytest.approx(4.73e9 - 4.76e9 / 512, abs=1e3)
    assert high == pytest.approx(4.81e9 + 4.76e9 / 512, abs=1e3)
    assert (4.76e9 - low) / 1e6 == pytest.approx(39.30, abs=0.01)
    assert (high - 4.76e9) / 1e6 == pytest.approx(59.30, abs=0.01)


def test_unequal_steps_either_side_in_both_orders():
    # the wider step sits above band 1 in one list and below it in the other
    for centres, below, above in (([4.70e9, 4.76e9, 4.86e9], 30e6, 50e6), ([4.66e9, 4.76e9, 4.82e9], 50e6, 30e6)):
        low, high = loop_model.selection_range(centres, 1)
        count = 4.76e9 / 512
        assert 4.76e9 - low == pytest.approx(below + count, abs=1e3)
        assert high - 4.76e9 == pytest.approx(above + count, abs=1e3)


def test_selection_range_of_the_end_bands():
    centres = [4.7e9, 4.76e9, 4.86e9, 4.95e9]
    low, high = loop_model.selection_range(centres, 0)
    assert low == pytest.approx(4.7e9 * (1 - 5 / 512), abs=1e3)
    assert high == pytest.approx(4.73e9 + 4.7e9 / 512, abs=1e3)
    low, high = loop_model.selection_range(centres, 3)
    assert low == pytest.approx(4.905e9 - 4.95e9 / 512, abs=1e3)
    assert high == pytest.approx(4.95e9 * (1 + 5 / 512), abs=1e3)
    # a wider margin widens the outer edge only, by one count a step
    low_8, high_8 = loop_model.selection_range(centres, 3, margin=8)
    assert low_8 == pytest.approx(low)
    assert high_8 - high == pytest.approx(4 * 4.95e9 / 512, rel=1e-9)


@pytest.mark.parametrize("centres", [[4.76e9, 4.7e9, 4.86e9], [4.7e9, 4.86e9, 4.76e9, 4.95e9],
                                     [4.7e9, 4.7e9, 4.86e9], [4.7e9, math.nan, 4.86e9], [4.7e9]])
def test_selection_range_refuses_swapped_or_unordered_bands(centres):
    with pytest.raises(loop_model.ModelError):
        loop_model.selection_range(centres, 0)
    with pytest.raises(loop_model.ModelError):
        loop_model.chosen_bands(centres, 4.75e9)


def test_chosen_bands_follow_the_windows():
    centres = [4.7e9, 4.76e9, 4.86e9, 4.95e9]
    assert loop_model.chosen_bands(centres, 4.70e9) == [0]
    assert loop_model.chosen_bands(centres, 4.73e9) == [0, 1]
    assert loop_model.chosen_bands(centres, 4.745e9) == [1]
    assert loop_model.chosen_bands(centres, 4.81e9) == [1, 2]
    # just inside and just outside the outer edges; past them the controller raises cal_fail
    assert loop_model.chosen_bands(centres, 4.7e9 * (1 - 5 / 512) + 1e5) == [0]
    assert loop_model.chosen_bands(centres, 4.7e9 * (1 - 5 / 512) - 1e5) == []
    assert loop_model.chosen_bands(centres, 4.95e9 * (1 + 5 / 512) + 1e5) == []


def test_lock_points_place_each_target():
    vctrl = np.linspace(0.35, 1.45, 12)
    frequency = 4.8e9 + 200e6 * (vctrl - 0.9)
    points = loop_model.lock_points(vctrl, frequency, 4.75e9, 4.85e9, (0.35, 1.45), 5)
    assert [point["held"] for point in points] == [True] * 5
    assert [point["vctrl"] for point in points] == pytest.approx([0.65, 0.775, 0.9, 1.025, 1.15])
    assert [point["target"] for point in points] == pytest.approx([4.75e9, 4.775e9, 4.8e9, 4.825e9, 4.85e9])


def test_lock_points_past_the_range_are_kept_at_its_ends():
    vctrl = np.linspace(0.2, 1.6, 8)
    frequency = 4.8e9 + 200e6 * (vctrl - 0.9)
    # the range runs from 4.69 to 4.91 GHz; 4.6 and 4.65 GHz lie below it and 4.95 GHz above it
    points = loop_model.lock_points(vctrl, frequency, 4.6e9, 4.95e9, (0.35, 1.45), 8)
    assert points[0] == {"target": pytest.approx(4.6e9), "vctrl": 0.35, "held": False}
    assert points[-1] == {"target": pytest.approx(4.95e9), "vctrl": 1.45, "held": False}
    assert all(point["held"] for point in points[1:-1])
    assert [point["target"] for point in points[1:-1]] == pytest.approx([4.7e9, 4.75e9, 4.8e9, 4.85e9, 4.9e9])
    # a window wholly outside the range still gives its failing point
    points = loop_model.lock_points(vctrl, frequency, 5.2e9, 5.3e9, (0.35, 1.45), 3)
    assert points == [{"target": pytest.approx(5.3e9), "vctrl": 1.45, "held": False}]


def test_lock_points_need_the_whole_working_range():
    vctrl = np.linspace(0.5, 1.45, 6)
    with pytest.raises(loop_model.ModelError):
        loop_model.lock_points(vctrl, 4.8e9 + 200e6 * (vctrl - 0.9), 4.75e9, 4.85e9, (0.35, 1.45))
    with pytest.raises(loop_model.ModelError):
        loop_model.lock_points(vctrl, 4.8e9 + 200e6 * (vctrl - 0.9), 4.85e9, 4.75e9, (0.5, 1.45))


def test_band_windows_read_the_centres_at_vmid():
    # straight curves 100 MHz apart at 0.9 V with 200 MHz/V; read at a vmid of 0.85 V every centre is 10 MHz lower
    vctrl = list(np.linspace(0.35, 1.45, 7))
    tuning = {band: [vctrl, [4.7e9 + 100e6 * band + 200e6 * (v - 0.9) for v in vctrl]] for band in range(3)}
    found = loop_model.band_windows(tuning, 0.85, (0.35, 1.45), count=5)
    assert [found[band]["centre"] for band in range(3)] == pytest.approx([4.69e9, 4.79e9, 4.89e9])
    low, high = found[1]["window"]
    assert low == pytest.approx(4.74e9 - 4.79e9 / 512)
    assert high == pytest.approx(4.84e9 + 4.79e9 / 512)
    points = found[1]["points"]
    assert points[0]["vctrl"] == pytest.approx(0.85 - (50e6 + 4.79e9 / 512) / 200e6)
    assert points[2]["vctrl"] == pytest.approx(0.85)
    assert all(point["held"] for band in range(3) for point in found[band]["points"])
    with pytest.raises(loop_model.ModelError):
        loop_model.band_windows({0: tuning[0], 2: tuning[2]}, 0.85, (0.35, 1.45))


def test_jitter_of_a_flat_floor():
    f = loop_model.offsets()
    jitter = loop_model.rms_jitter(f, np.full(f.size, -120.0), 5e9)
    assert jitter == pytest.approx(math.sqrt(2e-12 * (40e6 - 10e3)) / (2 * math.pi * 5e9), rel=1e-6)
    with pytest.raises(loop_model.ModelError):
        loop_model.rms_jitter(f, np.where(f > 1e6, np.nan, -120.0), 5e9)


def test_noise_transfer_at_the_ends():
    loop = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    f = np.array([1e3, 100e6])
    # a pump density whose input-referred phase noise equals a -150 dBc/Hz reference
    pump = 2 * 1e-15 * (140e-6 / (2 * math.pi)) ** 2
    noise = loop.phase_noise(f, -150.0, -200.0, pump, lambda x: -100 - 20 * np.log10(np.asarray(x) / 1e6), 27.0)
    assert noise["reference"][0] == pytest.approx(-150 + 20 * math.log10(32), abs=0.01)
    assert noise["pump"] == pytest.approx(noise["reference"])
    assert noise["vco"][1] == pytest.approx(-140, abs=0.5)
    assert noise["vco"][0] < -40 - 100
    assert noise["r1"][1] < noise["vco"][1]


def test_spur_is_the_worst_harmonic_in_either_order():
    # 1 mV at the reference with 200 MHz/V: beta 1.28e-3, sidebands at -63.88 dBc
    assert loop_model.spur_dbc([1e-3], 156.25e6, 200e6) == pytest.approx(-63.88, abs=0.01)
    assert loop_model.spur_dbc([1e-3, 4e-3], 156.25e6, 200e6) == pytest.approx(-63.88 + 20 * math.log10(2), abs=0.01)
    assert loop_model.spur_dbc([4e-3, 1e-3], 156.25e6, 200e6) == pytest.approx(-63.88 + 20 * math.log10(4), abs=0.01)
    for bad in ([], [math.nan], [-1e-3], [0.0]):
        with pytest.raises(loop_model.ModelError):
            loop_model.spur_dbc(bad, 156.25e6, 200e6)


def test_noise_table_round_trip_and_plot(tmp_path):
    f = loop_model.offsets(per_decade=5)
    by_source = {"reference": np.full(f.size, -130.0), "vco": np.full(f.size, -130.0)}
    loop_model.write_noise(tmp_path / "noise.csv", f, by_source)
    table = loop_model.read_noise(tmp_path / "noise.csv")
    assert table["total"] == pytest.approx(np.full(f.size, -130 + 10 * math.log10(2)), abs=1e-3)
    loop_model.plot_noise(tmp_path / "noise.csv", tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000
    (tmp_path / "bad.csv").write_text("offset_hz,vco,total\n1e4,-100\n")
    with pytest.raises(loop_model.ModelError):
        loop_model.read_noise(tmp_path / "bad.csv")
    with pytest.raises(loop_model.ModelError):
        loop_model.write_noise(tmp_path / "nan.csv", f, {"vco": np.full(f.size, np.nan)})


def decade_slope(f, values, low, high):
    return (np.interp(np.log10(high), np.log10(f), values) - np.interp(np.log10(low), np.log10(f), values)) \
        / math.log10(high / low)


def test_slope_noise_holds_its_1mhz_value_and_slopes():
    f = np.logspace(2, 8, 601)
    noise = loop_model.slope_noise(-100.0, corner=1e4)(f)
    assert np.interp(6, np.log10(f), noise) == pytest.approx(-100.0, abs=1e-9)
    assert decade_slope(f, noise, 1e6, 1e7) == pytest.approx(-20.0, abs=0.1)
    assert decade_slope(f, noise, 1e2, 1e3) == pytest.approx(-30.0, abs=0.5)
    for bad in ((math.nan, 0.0), (-100.0, -1.0), (-100.0, math.inf)):
        with pytest.raises(loop_model.ModelError):
            loop_model.slope_noise(*bad)


@pytest.mark.parametrize("corner", [300e3, 3e6])
def test_flicker_oscillator_is_shaped_down_toward_low_offsets(corner):
    # below the filter zero the type-II loop leaves |1 / (1 + G)|^2 rising 40 dB a decade, so a 1/f^3 oscillator
    # comes out 10 dB a decade lower for every decade down, and a white-frequency (1/f^2) one 20 dB
    loop = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    f = np.logspace(3, 5, 41)
    flicker = loop.phase_noise(f, -150.0, -200.0, 1e-30, loop_model.slope_noise(-100.0, corner), 27.0)["vco"]
    white = loop.phase_noise(f, -150.0, -200.0, 1e-30, loop_model.slope_noise(-100.0), 27.0)["vco"]
    assert np.all(np.diff(flicker) > 0)
    assert decade_slope(f, flicker, 1e3, 1e4) == pytest.approx(10.0, abs=0.5)
    assert decade_slope(f, white, 1e3, 1e4) == pytest.approx(20.0, abs=0.5)


def test_steeper_than_flicker_rises_toward_low_offsets():
    # a flicker source behind a low pole falls 50 dB a decade above the pole, faster than the loop suppresses it
    loop = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    f = np.logspace(3, 4, 11)
    steep = loop.phase_noise(f, -150.0, -200.0, 1e-30, lambda x: -100 + 50 * np.log10(1e6 / np.asarray(x)), 27.0)
    assert decade_slope(f, steep["vco"], 1e3, 1e4) == pytest.approx(-10.0, abs=0.5)


def test_oscillator_noise_interpolates_and_refuses_outside_its_span(tmp_path, monkeypatch):
    from armswing.benches import model

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    reference = loop_model.slope_noise(-100.0, corner=200e3)

    def estimate(band, vctrl, mode, offsets):
        assert mode == 1
        return {"offset_hz": offsets, "l_dbc_hz": reference(offsets), "by_source": {}}

    monkeypatch.setattr(model.isf, "phase_noise", estimate)
    noise = model.oscillator_noise(4, 0.9)
    f = loop_model.offsets(per_decade=10)
    assert noise(f) == pytest.approx(reference(f), abs=0.05)
    table = loop_model.read_noise(tmp_path / "oscillator_noise.csv")
    assert table["free_running"] == pytest.approx(reference(table["offset_hz"]), abs=1e-3)
    for outside in ([500.0], [2e8], [math.nan]):
        with pytest.raises(loop_model.ModelError):
            noise(np.array(outside))

    def garbled(band, vctrl, mode, offsets):
        values = reference(offsets)
        values[7] = math.nan
        return {"offset_hz": offsets, "l_dbc_hz": values, "by_source": {}}

    monkeypatch.setattr(model.isf, "phase_noise", garbled)
    with pytest.raises(loop_model.ModelError):
        model.oscillator_noise(4, 0.9)
    monkeypatch.setattr(model.isf, "phase_noise", lambda *arguments, **keywords: {"offset_hz": np.array([1e3]),
                                                                                   "l_dbc_hz": np.array([-20.0])})
    with pytest.raises(loop_model.ModelError):
        model.oscillator_noise(4, 0.9)


def test_phase_noise_plot_shows_the_free_running_curve(tmp_path):
    from armswing import plots

    f = loop_model.offsets(per_decade=5)
    loop_model.write_noise(tmp_path / "model_noise.csv", f, {"vco": np.full(f.size, -100.0)})
    with pytest.raises(OSError):
        plots.phase_noise(tmp_path, tmp_path / "noise.png", "a test run")
    free = np.logspace(3, 8, 11)
    loop_model.write_noise(tmp_path / "oscillator_noise.csv", free, {"free_running": -30 * np.log10(free / 1e3)})
    plots.phase_noise(tmp_path, tmp_path / "noise.png", "a test run")
    assert (tmp_path / "noise.png").stat().st_size > 1000
    (tmp_path / "oscillator_noise.csv").write_text("offset_hz,free_running,total\n1e3,-20\n")
    with pytest.raises(loop_model.ModelError):
        plots.phase_noise(tmp_path, tmp_path / "noise.png", "a test run")


def second_order_step(zeta, cycles, substeps=8):
    """Phase-step errors of a type-2 loop of R1 and C1 alone (wn 1 MHz) and the closed form at the same edges.

    C2, R3 and C3 are small rather than tiny, because the exact update of a 1e-21 F node overflows.
    """
    wn, r1, n, icp = 2 * math.pi * 1e6, 10e3, 32, 100e-6
    tau = 2 * zeta / wn
    c1 = tau / r1
    small = {"c2": 1e-15, "r3": 1.0, "c3": 1e-15}
    loop = loop_model.LinearLoop(icp, wn ** 2 * n * c1 / icp, n, {"r1": r1, "c1": c1, **small}, 0.0, fref=1e10)
    errors = loop.phase_step(1e-9, cycles, substeps)
    t = np.arange(cycles) / loop.fref
    damped = wn * math.sqrt(1 - zeta ** 2)
    closed = 1e-9 * np.exp(-zeta * wn * t) * (np.cos(damped * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    return errors, closed


@pytest.mark.parametrize("zeta", [0.5, 0.707])
def test_phase_step_of_a_second_order_loop_follows_the_closed_form(zeta):
    errors, closed = second_order_step(zeta, 20000)
    assert np.max(np.abs(errors - closed)) < 2e-12
    # the error crosses zero and overshoots, by more at the lower damping
    assert errors.min() < -0.05e-9


def test_phase_step_scales_with_the_step_and_keeps_its_sign():
    loop = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    late, early = loop.phase_step(250e-12, 11), loop.phase_step(-125e-12, 11)
    assert late[0] == 250e-12
    assert np.allclose(early, -late / 2, rtol=0, atol=1e-18)
    assert np.all(np.diff(late) <= 0) and late[-1] < 200e-12


def test_phase_step_slows_with_less_gain_and_more_delay():
    fast = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    slow = loop_model.LinearLoop(140e-6, 100e6, 32, PLAN_FILTER, 0.4e-12)
    late = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12, tdiv=2e-9)
    removed = 250e-12 - fast.phase_step(250e-12, 11)[-1]
    assert 250e-12 - slow.phase_step(250e-12, 11)[-1] == pytest.approx(removed / 2, rel=0.15)
    assert late.phase_step(250e-12, 11)[-1] > fast.phase_step(250e-12, 11)[-1]


@pytest.mark.parametrize("step, cycles, substeps", [(math.nan, 11, 200), (250e-12, 0, 200), (250e-12, 2.5, 200),
                                                    (250e-12, 11, 4)])
def test_phase_step_refuses_bad_input(step, cycles, substeps):
    loop = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    with pytest.raises(loop_model.ModelError):
        loop.phase_step(step, cycles, substeps)


@pytest.mark.parametrize("zeta", [0.5, 0.707])
def test_sampled_phase_step_of_a_second_order_loop_follows_the_closed_form(zeta):
    # with the reference far above the loop, sampling and averaging give the same loop
    errors, closed = second_order_step(zeta, 20000)
    wn, r1, n, icp = 2 * math.pi * 1e6, 10e3, 32, 100e-6
    c1 = 2 * zeta / wn / r1
    loop = loop_model.LinearLoop(icp, wn ** 2 * n * c1 / icp, n, {"r1": r1, "c1": c1, "c2": 1e-15, "r3": 1.0,
                                                                  "c3": 1e-15}, 0.0, fref=1e10)
    sampled = loop.sampled_phase_step(1e-9, 20000, 8)
    assert np.max(np.abs(sampled - closed)) < 2e-12


def test_sampled_phase_step_leads_the_averaged_one_by_about_a_cycle():
    loop = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12, tdiv=0.8e-9)
    sampled, averaged = loop.sampled_phase_step(250e-12, 12), loop.phase_step(250e-12, 12)
    assert sampled[0] == averaged[0] == 250e-12
    assert np.all(sampled[1:] < averaged[1:])
    assert np.all(np.abs(sampled[1:11] - averaged[2:12]) < 0.05 * (250e-12 - sampled[-1]))


def test_sampled_phase_step_waits_for_the_divider_delay():
    early = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    late = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12, tdiv=2e-9)
    assert np.all(late.sampled_phase_step(250e-12, 11)[1:] > early.sampled_phase_step(250e-12, 11)[1:])
    assert np.allclose(early.sampled_phase_step(-125e-12, 11), -early.sampled_phase_step(250e-12, 11) / 2, atol=1e-18)


@pytest.mark.parametrize("step, cycles, substeps", [(math.inf, 11, 200), (250e-12, 0, 200), (250e-12, 11, 7.5)])
def test_sampled_phase_step_refuses_bad_input(step, cycles, substeps):
    loop = loop_model.LinearLoop(140e-6, 200e6, 32, PLAN_FILTER, 0.4e-12)
    with pytest.raises(loop_model.ModelError):
        loop.sampled_phase_step(step, cycles, substeps)
