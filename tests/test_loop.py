import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from armswing import loop_model, measure, spice, stepped, trim
from armswing.benches import loop

CASES = Path(__file__).parent / "cases"


def edges(start, count, period=loop.PERIOD):
    return start + np.arange(count) * period


def whole_loop(preset, drift_per_cycle=0.0, enable=230e-9, gap=0.0):
    """Reference and fb edges of a whole-loop run whose reference was moved to lead fb by preset."""
    on = enable + loop.PERIOD / 2
    reference = on - (loop.ON_CYCLES - loop.OFF_CYCLES) * loop.PERIOD + loop.PERIOD * np.arange(-3, 26)
    errors = preset + drift_per_cycle * np.arange(reference.size)
    errors[reference >= on] -= gap
    return {"reference": reference, "feedback": reference + errors, "enable": enable, "period": loop.PERIOD}


def test_split_takes_the_off_cycles_before_the_enable_and_the_on_cycles_after():
    run = whole_loop(250e-12, drift_per_cycle=0.5e-12, gap=40e-12)
    (off_reference, off), (on_reference, on) = loop.split(run)
    assert off.size == on.size == loop.JUDGED + 1
    assert off[0] == pytest.approx(250e-12 + 3 * 0.5e-12)
    assert off[-1] - off[0] == pytest.approx(10 * 0.5e-12)
    assert off_reference[-1] < run["enable"] < on_reference[0]
    assert on_reference[0] == pytest.approx(run["enable"] + loop.PERIOD / 2)
    assert on[0] == pytest.approx(250e-12 + (3 + loop.ON_CYCLES - loop.OFF_CYCLES) * 0.5e-12 - 40e-12)


def test_split_refuses_a_run_that_ends_early():
    run = whole_loop(250e-12)
    run["reference"] = run["reference"][:-8]
    with pytest.raises(measure.MeasureError):
        loop.split(run)


@pytest.mark.parametrize("preset", [250e-12, 0.0, -100e-12])
def test_placed_accepts_the_preset_and_refuses_a_miss_either_side(preset):
    loop.placed(np.array([preset + 3e-12, preset]), preset)
    for miss in (30e-12, -30e-12):
        with pytest.raises(measure.MeasureError):
            loop.placed(np.array([preset + miss, preset]), preset)
    with pytest.raises(measure.MeasureError):
        loop.placed(np.array([np.nan, preset]), preset)


def test_judged_edges_counts_eleven_and_keeps_sign():
    reference = edges(100e-9, 20)
    feedback = reference + np.linspace(250e-12, 50e-12, 20)
    kept, errors = loop.judged_edges({"reference": reference, "feedback": feedback, "period": loop.PERIOD}, reference[3])
    assert kept.size == loop.JUDGED + 1
    assert kept[0] == pytest.approx(reference[3])
    assert errors[0] > errors[-1] > 0


def test_judged_edges_refuse_a_missing_feedback_edge():
    reference = edges(100e-9, 20)
    feedback = np.delete(reference + 100e-12, 6)
    with pytest.raises(measure.MeasureError):
        loop.judged_edges({"reference": reference, "feedback": feedback, "period": loop.PERIOD}, reference[2])


def test_lock_point_interpolates_and_ignores_a_flat_top():
    vctrl = [0.35, 0.65, 0.95, 1.25, 1.45]
    frequencies = [4.90e9, 4.95e9, 5.01e9, 5.02e9, 5.019e9]
    assert loop.lock_point(vctrl, frequencies, 5.0e9) == pytest.approx(0.9)
    assert loop.lock_point(vctrl, frequencies, 4.90e9) == pytest.approx(0.35)


def test_lock_point_refuses_a_target_out_of_the_band():
    vctrl = [0.35, 0.9, 1.45]
    with pytest.raises(measure.MeasureError):
        loop.lock_point(vctrl, [4.8e9, 4.9e9, 4.99e9], 5.0e9)
    with pytest.raises(measure.MeasureError):
        loop.lock_point(vctrl, [5.01e9, 5.05e9, 5.1e9], 5.0e9)


def test_window_drops_reference_edges_outside_the_feedback_span():
    reference = edges(0.0, 30)
    feedback = edges(40e-9 + 0.3e-9, 10)
    chosen = loop.window(reference, feedback)
    assert chosen.size == 10
    assert np.allclose(measure.phase_errors(chosen, feedback), 0.3e-9)
    with pytest.raises(measure.MeasureError):
        loop.window(reference, feedback[:1])


@pytest.mark.parametrize("slope, sign", [(10e-12, -1), (-10e-12, 1)])
def test_frequency_offset_from_drifting_errors(slope, sign):
    errors = 250e-12 + slope * np.arange(11)
    offset = loop.frequency_offset(errors)
    assert offset == pytest.approx(32 / (loop.PERIOD + slope) - 32 / loop.PERIOD, rel=1e-9)
    assert np.sign(offset) == sign
    assert abs(offset) == pytest.approx(7.8e6, rel=0.01)


def test_frequency_offset_refuses_bad_errors():
    with pytest.raises(measure.MeasureError):
        loop.frequency_offset([1e-12, 2e-12])
    with pytest.raises(measure.MeasureError):
        loop.frequency_offset([1e-12, np.nan, 2e-12, 3e-12])


def test_recalibrated_moves_against_the_offset():
    assert loop.recalibrated(0.9, 10e6, 200e6, (0.35, 1.45)) == pytest.approx(0.85)
    assert loop.recalibrated(0.9, -10e6, 200e6, (0.35, 1.45)) == pytest.approx(0.95)
    for offset, kvco in ((200e6, 200e6), (10e6, 0.0), (np.nan, 200e6), (10e6, -150e6)):
        with pytest.raises(measure.MeasureError):
            loop.recalibrated(0.9, offset, kvco, (0.35, 1.45))


def test_step_error_known_answer_against_the_correction():
    transistor = np.array([250, 230, 215, 200]) * 1e-12
    # 50 ps removed by the last cycle, plus 3 ps of pump-off drift that the loop also took out
    above = np.array([250, 235, 225, 195]) * 1e-12
    below = np.array([250, 225, 205, 190]) * 1e-12
    assert loop.step_error(above, transistor, 3e-12) == pytest.approx(10 / 53)
    assert loop.step_error(below, transistor, 3e-12) == pytest.approx(10 / 53)
    assert loop.step_error(transistor, transistor, 3e-12) == 0.0
    assert loop.step_error(below, transistor, -3e-12) == pytest.approx(10 / 47)
    assert loop.step_error(-below, -transistor, -3e-12) == pytest.approx(10 / 53)


def test_step_error_takes_the_worst_cycle_in_both_orders():
    transistor = np.array([250, 230, 215, 200]) * 1e-12
    early = np.array([250, 250, 214, 201]) * 1e-12
    late = np.array([250, 231, 214, 180]) * 1e-12
    assert loop.step_error(early, transistor, 0.0) == pytest.approx(20 / 50)
    assert loop.step_error(late, transistor, 0.0) == pytest.approx(20 / 50)


def linear_blocks(gain):
    vctrl = np.linspace(0.35, 1.45, 7)
    grid = np.linspace(0.35, 1.45, 12)
    curve = [list(vctrl), list(32 * loop.REFERENCE + gain * 200e6 * (vctrl - 0.9))]
    return SimpleNamespace(corner="tt", vdd=1.8, fref=loop.REFERENCE, vmid=0.9, tdiv=0.8e-9, gate_load=0.4e-12,
                           tuning={"coupled": {4: curve}, "direct": {}},
                           filter={"r1": 10e3, "c1": 80e-12, "c2": 0.8e-12, "r3": 4e3, "c3": 0.3e-12},
                           pump={"vctrl": list(grid), "up": {13: [140e-6] * 12}, "dn": {13: [140e-6] * 12}},
                           mode_step={})


def transistor_stand_in(cycles=loop.JUDGED + 1, drift_per_cycle=0.3e-12):
    drift = drift_per_cycle * np.arange(cycles)
    return stepped.phase_step(linear_blocks(1.0), 4, 13, 32, 250e-12, cycles) + drift, drift[-1]


def linear_model(gain):
    return loop_model.LinearLoop(140e-6, gain * 200e6, 32, linear_blocks(1.0).filter, 0.4e-12, loop.REFERENCE, 0.8e-9)


# a model with no gain stands as one with a millionth of it, since a tuning curve must rise
@pytest.mark.parametrize("gain", [0.4, 1.7, 1e-6])
def test_step_error_fails_a_stepped_model_with_the_wrong_gain(gain):
    transistor, drift = transistor_stand_in()
    model = stepped.phase_step(linear_blocks(gain), 4, 13, 32, 250e-12, loop.JUDGED + 1)
    assert loop.step_error(transistor, transistor, drift) == 0.0
    assert loop.step_error(model, transistor, drift) > 0.5
    if gain > 0.1:
        # as a share of the whole step these would pass, since ten cycles remove only about 39% of it
        assert np.max(np.abs(model - transistor)) / 250e-12 < 0.23


def test_step_error_passes_a_stepped_model_with_the_right_gain():
    transistor, drift = transistor_stand_in()
    model = stepped.phase_step(linear_blocks(1.0), 4, 13, 32, 250e-12, loop.JUDGED + 1)
    assert loop.step_error(model, transistor, drift) < 0.05


@pytest.mark.parametrize("gain", [0.4, 1.7, 1e-6])
def test_step_error_fails_a_linear_model_with_the_wrong_gain(gain):
    transistor, drift = transistor_stand_in()
    assert loop.step_error(linear_model(gain).sampled_phase_step(250e-12, loop.JUDGED + 1), transistor, drift) > 0.5


def test_step_error_of_the_linear_model_with_the_right_gain():
    transistor, drift = transistor_stand_in()
    model = linear_model(1.0)
    assert loop.step_error(model.sampled_phase_step(250e-12, loop.JUDGED + 1), transistor, drift) < 0.05
    # the averaged PFD lags the sampled loop by about a cycle, which costs about 10% here
    assert 0.07 < loop.step_error(model.phase_step(250e-12, loop.JUDGED + 1), transistor, drift) < 0.13


def test_sampled_linear_model_follows_the_time_stepped_model_of_the_same_values():
    # equal pump currents against vcp and a straight tuning curve leave the time-stepped model linear
    model = stepped.phase_step(linear_blocks(1.0), 4, 13, 32, 250e-12, loop.JUDGED + 1)
    linear = linear_model(1.0).sampled_phase_step(250e-12, loop.JUDGED + 1)
    assert np.max(np.abs(linear - model)) < 0.005 * (model[0] - model[-1])


def test_step_error_refuses_a_loop_that_corrects_nothing():
    transistor = np.array([250, 240, 230]) * 1e-12
    model = np.array([250, 200, 150]) * 1e-12
    with pytest.raises(measure.MeasureError):
        loop.step_error(model, transistor, -20e-12)
    with pytest.raises(measure.MeasureError):
        loop.step_error(model, np.array([250, 260, 270]) * 1e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.step_error(np.zeros(3), np.zeros(3), 0.0)


def test_step_error_refuses_bad_input():
    good = np.array([250, 200, 150]) * 1e-12
    for model, transistor, drift in ((good, good[:-1], 0.0), (good[:-1], good, 0.0),
                                     (good, np.array([250e-12, np.nan, 1e-12]), 0.0),
                                     (np.array([250e-12, np.inf, 1e-12]), good, 0.0), (good, good, np.nan),
                                     (good[:1], good[:1], 0.0), (good.reshape(1, 3), good.reshape(1, 3), 0.0)):
        with pytest.raises(measure.MeasureError):
            loop.step_error(model, transistor, drift)


def test_plot_names_the_run(tmp_path):
    (tmp_path / loop.SUMMARY).write_text((CASES / "loop_run.json").read_text())
    target = tmp_path / "lock.png"
    loop.plot(tmp_path, target)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_draws_the_second_lock_point(tmp_path):
    summary = json.loads((CASES / "loop_run.json").read_text())
    summary["low_gain"] = {"fref_mhz": 152.8, "vctrl": 0.46, "pump_on_ps": summary["pump_on_ps"],
                           "pump_off_ps": summary["pump_off_ps"], "model_ps": summary["pump_on_ps"],
                           "linear_ps": summary["pump_on_ps"]}
    (tmp_path / loop.SUMMARY).write_text(json.dumps(summary))
    target = tmp_path / "lock.png"
    loop.plot(tmp_path, target)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    del summary["low_gain"]["vctrl"]
    (tmp_path / loop.SUMMARY).write_text(json.dumps(summary))
    with pytest.raises(KeyError):
        loop.plot(tmp_path, target)


def test_plot_fails_without_its_summary(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.plot(tmp_path, tmp_path / "lock.png")
    (tmp_path / loop.SUMMARY).write_text((CASES / "loop_run_garbled.json").read_text())
    with pytest.raises((json.JSONDecodeError, KeyError)):
        loop.plot(tmp_path, tmp_path / "lock.png")


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_pump_grid_spans_the_working_range_on_exact_steps(vdd):
    grid = loop.pump_grid(vdd)
    assert grid[0] == pytest.approx(0.35)
    assert vdd - 0.35 - loop.PUMP_STEP < grid[-1] <= vdd - 0.35 + 1e-9
    assert np.allclose(np.diff(grid), 0.025)
    assert np.allclose(np.round(grid, 6), grid, rtol=0, atol=1e-12)


class Oscillator:
    """Bands 70 MHz apart, 200 MHz/V in each, with every run and its points kept."""

    def __init__(self, lowest=4.75e9, step=70e6, order=None):
        self.middles = lowest + step * np.arange(loop.BANDS) if order is None else np.asarray(order, float)
        self.runs = []

    def __call__(self, points, name):
        self.runs.append(list(points))
        return [self.middles[band] + 200e6 * (vctrl - 0.9) for band, vctrl, _ in points]


VCTRL = np.linspace(0.35, 1.45, loop.TUNING_POINTS)


def test_band_search_takes_one_run_when_the_first_band_is_nearest():
    oscillator = Oscillator(lowest=5.0e9 - 4 * 70e6 + 10e6)
    band, curve = loop.search_band(oscillator, VCTRL, 5.0e9, first=4)
    assert band == 4
    assert len(oscillator.runs) == 1
    assert [point[0] for point in oscillator.runs[0]] == [3] + [4] * loop.TUNING_POINTS + [5]
    assert oscillator.runs[0][0][1] == oscillator.runs[0][-1][1] == pytest.approx(0.9)
    assert np.allclose(curve, oscillator.middles[4] + 200e6 * (VCTRL - 0.9))


@pytest.mark.parametrize("nearest", [0, 2, 3, 5, 7])
def test_band_search_finds_the_nearest_band_from_either_side(nearest):
    oscillator = Oscillator(lowest=5.0e9 - nearest * 70e6 + 20e6)
    band, curve = loop.search_band(oscillator, VCTRL, 5.0e9, first=4)
    assert band == nearest
    assert len(oscillator.runs) <= 2
    assert curve[loop.TUNING_POINTS // 2] == pytest.approx(oscillator.middles[nearest])


def test_band_search_picks_the_nearer_of_two_close_bands():
    # 5.0 GHz lies 30 MHz above band 5 and 40 MHz below band 6
    oscillator = Oscillator(lowest=5.0e9 - 5 * 70e6 - 30e6)
    assert loop.search_band(oscillator, VCTRL, 5.0e9, first=4)[0] == 5
    oscillator = Oscillator(lowest=5.0e9 - 6 * 70e6 + 30e6)
    assert loop.search_band(oscillator, VCTRL, 5.0e9, first=4)[0] == 6


@pytest.mark.parametrize("lead, band, runs", [(3e6, 4, 1), (20e6, 5, 2)])
def test_band_search_keeps_its_band_unless_a_neighbour_is_clearly_nearer(lead, band, runs):
    # 5.0 GHz lies near the midpoint of bands 4 and 5, with band 5 nearer by lead
    oscillator = Oscillator(lowest=5.0e9 - 4 * 70e6 - 35e6 - lead / 2)
    assert loop.search_band(oscillator, VCTRL, 5.0e9, first=4)[0] == band
    assert len(oscillator.runs) == runs


def test_band_search_leaves_a_tied_band_whose_curve_misses_the_target():
    class Flat(Oscillator):
        def __call__(self, points, name):
            self.runs.append(list(points))
            return [self.middles[band] + 5e6 * (vctrl - 0.9) for band, vctrl, _ in points]

    oscillator = Flat(lowest=5.0e9 - 4 * 70e6 - 36e6)
    assert loop.search_band(oscillator, VCTRL, 5.0e9, first=4)[0] == 5


def test_band_search_steps_the_band_code_up_only():
    for lowest in (5.2e9, 4.0e9, 5.0e9 - 5 * 70e6 - 30e6):
        oscillator = Oscillator(lowest=lowest)
        loop.search_band(oscillator, VCTRL, 5.0e9, first=4)
        for run in oscillator.runs:
            assert np.all(np.diff([point[0] for point in run]) >= 0)


def test_band_search_stops_at_the_end_bands():
    assert loop.search_band(Oscillator(lowest=5.2e9), VCTRL, 5.0e9, first=4)[0] == 0
    assert loop.search_band(Oscillator(lowest=4.0e9), VCTRL, 5.0e9, first=4)[0] == 7


def test_band_search_refuses_bands_that_do_not_rise():
    order = 5.0e9 + 70e6 * np.array([-4, -3, -2, 0, -1, 1, 2, 3])
    with pytest.raises(measure.MeasureError):
        loop.search_band(Oscillator(order=order), VCTRL, 5.0e9, first=4)


def test_band_search_refuses_a_short_read():
    with pytest.raises(measure.MeasureError):
        loop.search_band(lambda points, name: [5.0e9] * (len(points) - 1), VCTRL, 5.0e9, first=4)


def tank(amplitudes, times, frequency=5e9, step=4e-12, stop=None):
    """Differential tank record whose amplitude follows (time, amplitude) corners."""
    time = np.arange(0.0, stop or times[-1], step)
    return time, np.interp(time, times, amplitudes) * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("log", ["", "moved = 1.2e-08\n", "moved = 1.2e-08\nenable = 3.0e-07\n"])
def test_transistor_run_refuses_a_log_without_a_pump_enable_inside_the_run(tmp_path, monkeypatch, log):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(loop.spice, "run", lambda title, body, name, minutes=30: log)
    with pytest.raises(spice.SimulationError, match="enable"):
        loop.transistor_run({"band": 6, "code": 10}, 0.54, loop.PRESET, "whole_loop_0")


def band_set(gain_at):
    """Eight bands 70 MHz apart whose local Kvco is gain_at(vctrl), for the band prediction and the second point."""
    vctrl = np.linspace(0.35, 1.45, 7)
    fine = np.linspace(0.35, 1.45, 1101)
    shape = np.concatenate([[0.0], np.cumsum(gain_at(fine[1:]) * np.diff(fine))])
    rise = np.interp(vctrl, fine, shape) - np.interp(0.9, fine, shape)
    tuning = {band: [list(vctrl), list(4.76e9 + 70e6 * band + rise)] for band in range(loop.BANDS)}
    return SimpleNamespace(tuning={"coupled": tuning}, vmid=0.9)


def test_predicted_band_is_the_nearest_at_the_middle_point():
    blocks = band_set(lambda v: 200e6 + 0 * v)
    assert loop.predicted_band(blocks, VCTRL, 4.76e9 + 70e6 * 3 + 20e6) == 3
    assert loop.predicted_band(blocks, VCTRL, 4.76e9 + 70e6 * 4 - 20e6) == 4
    assert loop.predicted_band(blocks, VCTRL, 6e9) == 7


@pytest.mark.parametrize("falling", [False, True])
def test_least_gain_point_takes_the_flattest_held_point_of_the_window(falling):
    gain = (lambda v: 400e6 - 200e6 * v) if falling else (lambda v: 100e6 + 200e6 * v)
    blocks = band_set(gain)
    window = loop_model.band_windows(blocks.tuning["coupled"], 0.9, (0.35, 1.45))[4]
    held = [point["vctrl"] for point in window["points"] if point["held"]]
    chosen = loop.least_gain_point(blocks, 4, (0.35, 1.45))
    assert chosen == pytest.approx(max(held) if falling else min(held))
    assert 0.35 < chosen < 1.45 and abs(chosen - 0.9) > 0.1


def test_least_gain_point_refuses_a_window_that_no_point_holds():
    blocks = band_set(lambda v: 200e6 + 0 * v)
    with pytest.raises(measure.MeasureError):
        loop.least_gain_point(blocks, 4, (1.4, 1.45))


def test_trimmed_code_reads_the_shipped_table(tmp_path):
    rows = [{"band": band, "code": 13 - band, "icp_ua": 140.0, "bw_low_mhz": 1.3, "bw_high_mhz": 2.7, "pm_deg": 67.0}
            for band in range(loop.BANDS)]
    path = tmp_path / "trim_table.csv"
    trim.write_csv(rows, path)
    assert loop.trimmed_code(2, path) == 11
    assert loop.trimmed_code(7, path) == 6
    path.write_text(path.read_text().replace("\n5,8,", "\n5,x,"))
    with pytest.raises(measure.MeasureError):
        loop.trimmed_code(2, path)
    with pytest.raises(measure.MeasureError):
        loop.trimmed_code(2, tmp_path / "missing.csv")


@pytest.mark.parametrize("deck", ["loop", "loop_settle"])
def test_pump_bits_fill_the_deck_inputs_and_refuse_a_wider_code(deck):
    fields = loop.pump_bits(10, deck)
    assert {name: fields[name] for name in ("icp0", "icp1", "icp2", "icp3")} == {"icp0": 0, "icp1": 1, "icp2": 0,
                                                                                  "icp3": 1}
    width = len(fields)
    assert width >= 4 and sum(value << int(name[3:]) for name, value in loop.pump_bits(2 ** width - 1, deck).items()) \
        == 2 ** width - 1
    for code in (2 ** width, -1):
        with pytest.raises(measure.MeasureError):
            loop.pump_bits(code, deck)


@pytest.mark.parametrize("beyond", [1.5e6, -2.0e6])
def test_low_gain_reference_adds_what_the_typical_point_needed_to_the_settled_read(beyond):
    # the whole loop runs beyond the fitted curve by beyond, which the first typical run shows as its offset at 0.9 V
    fitted = {"vctrl": VCTRL, "frequencies": 5.0e9 + 200e6 * (VCTRL - 0.9), "low_gain_settled": 4.93e9}
    assert loop.low_gain_reference(fitted, 0.9, beyond) * 32 == pytest.approx(4.93e9 + beyond, abs=1.0)
    assert loop.low_gain_reference(fitted, 0.95, beyond) * 32 == pytest.approx(4.93e9 + beyond - 10e6, abs=1.0)


@pytest.mark.parametrize("offset", [3.2e6, -4.8e6])
def test_reference_for_moves_the_reference_with_the_offset(offset):
    assert loop.reference_for(150e6, offset) == pytest.approx(150e6 + offset / 32)
    assert loop.reference_for(150e6, offset, ratio=31) == pytest.approx(150e6 + offset / 31)


@pytest.mark.parametrize("fref, offset", [(150e6, np.nan), (np.nan, 1e6), (0.0, 1e6), (150e6, 0.4e9), (150e6, -0.4e9)])
def test_reference_for_refuses_bad_or_far_moves(fref, offset):
    with pytest.raises(measure.MeasureError):
        loop.reference_for(fref, offset)


@pytest.mark.parametrize("oscillator", [4.9312e9, 4.9231e9])
def test_reference_run_probes_then_moves_the_reference_onto_the_oscillator(monkeypatch, oscillator):
    calls = []

    def measured(fitted, vlock, preset, name, fref=loop.REFERENCE, probe=False, cut=None):
        calls.append((name, fref, probe))
        offset = oscillator - 32 * fref
        return {"run": {"cut": False}, "off": None, "offset": offset, "drift": offset / oscillator * 10 / fref}

    monkeypatch.setattr(loop, "measured", measured)
    monkeypatch.setattr(loop, "held", lambda last, fref, vlock, first_offset, calibrations:
                        {"fref": fref, "vlock": vlock, "offset": first_offset, "calibrations": calibrations,
                         "drift": last["drift"]})
    point = loop.reference_run({}, 0.66, loop.PRESET, "low_gain", 154e6)
    assert [(name, probe) for name, _, probe in calls] == [("low_gain_probe", True), ("low_gain_1", False)]
    assert point["fref"] == pytest.approx(oscillator / 32) and calls[1][1] == pytest.approx(oscillator / 32)
    assert point["offset"] == pytest.approx(oscillator - 32 * 154e6)
    assert point["vlock"] == 0.66 and point["calibrations"] == 1 and abs(point["drift"]) < 1e-15


@pytest.mark.parametrize("fallback", [True, False])
def test_reference_run_probes_again_at_the_fallback_reference(monkeypatch, fallback):
    calls = []

    def measured(fitted, vlock, preset, name, fref=loop.REFERENCE, probe=False, cut=None):
        calls.append((name, fref))
        if name == "low_gain_probe":
            raise measure.MeasureError("the first judged error is 290.0 ps against a preset of 250.0 ps")
        offset = 4.93e9 - 32 * fref
        return {"run": {"cut": False}, "off": None, "offset": offset, "drift": offset / 4.93e9 * 10 / fref}

    monkeypatch.setattr(loop, "measured", measured)
    monkeypatch.setattr(loop, "held", lambda last, fref, vlock, first_offset, calibrations: {"fref": fref})
    if not fallback:
        with pytest.raises(measure.MeasureError):
            loop.reference_run({}, 0.66, loop.PRESET, "low_gain", 150e6)
        return
    point = loop.reference_run({}, 0.66, loop.PRESET, "low_gain", 150e6, fallback=lambda: 154e6)
    assert [name for name, _ in calls] == ["low_gain_probe", "low_gain_probe_again", "low_gain_1"]
    assert calls[1][1] == 154e6 and point["fref"] == pytest.approx(4.93e9 / 32)


@pytest.mark.parametrize("first_drift", [40e-12, -40e-12])
def test_lock_run_makes_a_cut_run_again_and_never_cuts_the_last(monkeypatch, first_drift):
    calls = []

    def measured(fitted, vlock, preset, name, fref=loop.REFERENCE, probe=False, cut=None):
        calls.append((name, vlock, cut))
        drift = first_drift / (1, 5, 20)[len(calls) - 1]
        offset = drift / (10 * loop.PERIOD) * 5e9
        return {"run": {"cut": len(calls) == 1}, "off": None, "offset": offset, "drift": drift}

    monkeypatch.setattr(loop, "measured", measured)
    monkeypatch.setattr(loop, "held", lambda last, fref, vlock, first_offset, calibrations:
                        {"vlock": vlock, "calibrations": calibrations, "drift": last["drift"]})
    fitted = {"vctrl": VCTRL}
    point = loop.lock_run(fitted, 0.9, loop.PRESET, 200e6, "whole_loop")
    assert [(name, cut) for name, _, cut in calls] == [("whole_loop_0", loop.CUT), ("whole_loop_1", loop.CUT),
                                                      ("whole_loop_2", None)]
    # the first run's offset moves vctrl against its sign
    assert (calls[1][1] - 0.9) * first_drift < 0
    assert point["calibrations"] == 2


def test_lock_run_keeps_an_uncut_run_within_the_target(monkeypatch):
    calls = []

    def measured(fitted, vlock, preset, name, fref=loop.REFERENCE, probe=False, cut=None):
        calls.append(name)
        return {"run": {"cut": False}, "off": None, "offset": 1e5, "drift": 3e-12}

    monkeypatch.setattr(loop, "measured", measured)
    monkeypatch.setattr(loop, "held", lambda last, fref, vlock, first_offset, calibrations:
                        {"calibrations": calibrations})
    assert loop.lock_run({"vctrl": VCTRL}, 0.9, loop.PRESET, 200e6, "whole_loop")["calibrations"] == 0
    assert calls == ["whole_loop_0"]


def test_delay_edges_of_a_cut_run_are_the_pump_off_edges():
    period = loop.PERIOD
    reference = 20e-9 + period * np.arange(40)
    run = {"reference": reference, "feedback": reference + 250e-12, "period": period, "enable": reference[25] - period / 2,
           "cut": True}
    assert loop.delay_edges(run) == pytest.approx(loop.pump_off(run)[0])
    run["cut"] = False
    assert loop.delay_edges(run) == pytest.approx(loop.split(run)[1][0])
    assert loop.delay_edges(run)[0] > loop.pump_off(run)[0][-1]


@pytest.fixture
def whole_loop_decks(tmp_path, monkeypatch):
    """Stands in for ngspice on the whole-loop deck: the decks given, and the log that each run prints."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    decks, log = [], {"text": ""}

    def run(title, body, name, minutes=30):
        decks.append(body)
        return log["text"]

    monkeypatch.setattr(loop.spice, "run", run)
    return decks, log


def test_transistor_run_probe_stops_after_the_pump_off_cycles(whole_loop_decks):
    decks, log = whole_loop_decks
    log["text"] = "moved = 1.2e-08\nenable = 3.0e-07\n"
    for probe in (True, False):
        with pytest.raises((spice.SimulationError, OSError)) as failure:
            loop.transistor_run({"band": 6, "code": 10}, 0.54, loop.PRESET, "low_gain_probe", probe=probe)
        assert ("enable" in str(failure.value)) is not probe
    stops = [float(re.search(r"tstop=(\S+)", deck).group(1)) for deck in decks]
    capture = loop.START - loop.PERIOD
    assert stops[0] == pytest.approx(capture + 12.5 * loop.PERIOD, rel=1e-6)
    assert stops[1] == pytest.approx(capture + 23.25 * loop.PERIOD, rel=1e-6)


def test_transistor_run_gives_the_deck_its_cut_and_refuses_a_cut_it_did_not_ask_for(whole_loop_decks):
    decks, log = whole_loop_decks
    log["text"] = "moved = 1.2e-08\nenable = 1.8e-07\ncut = 1\n"
    for probe, cut in ((True, None), (False, None)):
        with pytest.raises(spice.SimulationError, match="cut a run"):
            loop.transistor_run({"band": 6, "code": 10}, 0.54, loop.PRESET, "whole_loop_0", probe=probe, cut=cut)
    with pytest.raises((spice.SimulationError, OSError)) as failure:
        loop.transistor_run({"band": 6, "code": 10}, 0.54, loop.PRESET, "whole_loop_0", cut=loop.CUT)
    assert "cut a run" not in str(failure.value)
    cuts = [float(re.search(r"if abs\(drifted\) > (\S+)", deck).group(1)) for deck in decks]
    assert cuts == pytest.approx([1.0, 1.0, loop.CUT])
    assert [re.search(r"(?m)^if (\d)\n  let judged = tfb \+ (\S+) \* period$", deck).groups() for deck in decks] == \
        [("0", "12.5"), ("0", "12.5"), ("1", "12.5")]


def test_linear_loop_takes_the_pump_mean_and_local_gain_at_the_lock_point():
    grid = np.linspace(0.35, 1.45, 12)
    fitted = {"pump": (grid, 100e-6 + 20e-6 * grid, 140e-6 + 0 * grid), "vctrl": VCTRL,
              "frequencies": 5.0e9 + 150e6 * (VCTRL - 0.9) + 50e6 * (VCTRL - 0.9) ** 2,
              "filter": linear_blocks(1.0).filter, "cgate": 0.4e-12}
    model = loop.linear_loop(fitted, 1.2, 0.4e-9, fref=152e6, gate_load=0.6e-12)
    assert model.icp == pytest.approx(132e-6)
    assert model.kvco == pytest.approx(180e6, rel=1e-6)
    assert model.fref == 152e6 and model.gate_load == 0.6e-12 and model.tdiv == 0.4e-9
    assert loop.linear_loop(fitted, 0.9, 0.4e-9).gate_load == 0.4e-12


def test_transistor_run_puts_the_reference_frequency_in_the_deck(whole_loop_decks):
    decks, _ = whole_loop_decks
    with pytest.raises(spice.SimulationError):
        loop.transistor_run({"band": 6, "code": 10}, 0.54, loop.PRESET, "low_gain_0", fref=152.8e6)
    deck = decks[0]
    assert ".param fref=1.528000000e+08 " in deck
    assert "let period = 1 / 1.528000000e+08" in deck
    assert "156.25" not in deck.split("xpll", 1)[1]


def divided_run(delay, jitter=0.0, cycles=24):
    """Tank crossings at 5 GHz, a prescaler state change 60 ps after every fourth ending a count, and fb delay after
    every 32nd."""
    tank = 1e-9 + 200e-12 * np.arange(32 * cycles)
    state = tank[3::4] + 60e-12
    ends = tank[31::32]
    feedback = ends + delay + jitter * (-1) ** np.arange(ends.size)
    reference = feedback - 30e-12
    return {"oscillator": tank, "state": state, "feedback": feedback, "period": 32 * 200e-12}, reference


@pytest.mark.parametrize("delay", [310e-12, 515e-12])
def test_divider_delay_from_the_whole_loop_run(delay):
    run, reference = divided_run(delay)
    # the crossing before the last state change ahead of fb, so 515 ps is not read as 315
    assert loop.divider_delay(run, reference[5:16]) == pytest.approx(delay)


def test_divider_delay_refuses_a_spread_or_missing_edges():
    run, reference = divided_run(400e-12, jitter=4e-12)
    with pytest.raises(measure.MeasureError):
        loop.divider_delay(run, reference[5:16])
    run, reference = divided_run(400e-12)
    with pytest.raises(measure.MeasureError):
        loop.divider_delay(run, reference[-1:] + 1e-6)


def test_agreement_takes_the_worst_model_at_either_point_in_both_orders():
    typical = {"stepped_error": 0.02, "linear_error": 0.09, "averaged_error": 0.5}
    low = {"stepped_error": 0.16, "linear_error": 0.08, "averaged_error": 0.3}
    assert loop.agreement([typical, low]) == 0.16
    assert loop.agreement([low, typical]) == 0.16
    assert loop.agreement([{**typical, "linear_error": 0.2}, low]) == 0.2
    with pytest.raises(measure.MeasureError):
        loop.agreement([])
    with pytest.raises(KeyError):
        loop.agreement([{"stepped_error": 0.1}])
