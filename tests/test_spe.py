from pathlib import Path

import numpy as np
import pytest

from armswing import measure, spice
from armswing.benches import spe

CASES = Path(__file__).parent / "cases"
PERIOD = 6.4e-9


def pulses():
    data = spice.table(CASES / "spe_pulses.dat")
    return data["time"], data["i(vsense)"]


def test_charge_per_cycle_of_a_known_pulse_train():
    t, current = pulses()
    charges = spe.cycle_charges(t, current, 3e-9 - PERIOD / 4, PERIOD, 4)
    assert charges == pytest.approx(np.full(4, 1.4e-15), rel=1e-9)


def test_window_that_splits_a_pulse_takes_its_share():
    t, current = pulses()
    charge = spe.cycle_charges(t, current, 3e-9 + 205e-12, PERIOD / 2, 1)
    assert charge[0] == pytest.approx(0.7e-15, rel=1e-9)


def test_lock_error_in_time_and_its_sign():
    t, current = pulses()
    charge = spe.cycle_charges(t, current, 3e-9 - PERIOD / 4, PERIOD, 4).mean()
    error, pump = spe.lock_error(charge, 0.0, charge + 140e-6 * 400e-12, 400e-12)
    assert pump == pytest.approx(140e-6, rel=1e-9)
    assert error == pytest.approx(10e-12, rel=1e-9)
    error, _ = spe.lock_error(-charge, 0.0, -charge + 140e-6 * 400e-12, 400e-12)
    assert error == pytest.approx(-10e-12, rel=1e-9)


def test_lock_error_takes_out_the_measured_input_skew():
    # fb already 30 ps late gives 30 ps of up charge that is not an error
    charge = 140e-6 * (30e-12 + 10e-12)
    error, pump = spe.lock_error(charge, 30e-12, charge + 140e-6 * 400e-12, 430e-12)
    assert pump == pytest.approx(140e-6, rel=1e-9)
    assert error == pytest.approx(10e-12, rel=1e-6)
    error, _ = spe.lock_error(140e-6 * -50e-12, -40e-12, 140e-6 * 350e-12, 360e-12)
    assert error == pytest.approx(-10e-12, rel=1e-6)


def test_pump_current_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        spe.lock_error(1e-15, 0.0, -50e-15, 400e-12)
    with pytest.raises(measure.MeasureError):
        spe.lock_error(1e-15, 0.0, 50e-15, 0.0)
    with pytest.raises(measure.MeasureError):
        spe.lock_error(1e-15, 400e-12, 50e-15, 0.0)
    with pytest.raises(measure.MeasureError):
        spe.lock_error(float("nan"), 0.0, 50e-15, 400e-12)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert spe.worst([4e-12, -11e-12, 5e-12]) == -11e-12
    assert spe.worst([-11e-12, 4e-12, 12e-12]) == 12e-12
    assert spe.worst([12e-12, -11e-12]) == 12e-12
    with pytest.raises(measure.MeasureError):
        spe.worst([])
    with pytest.raises(measure.MeasureError):
        spe.worst([1e-12, float("nan")])


def test_window_beyond_the_waveform_fails():
    t, current = pulses()
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t, current, 3e-9, PERIOD, 5)
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t, current, -1e-9, PERIOD, 1)
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t, current, 3e-9, PERIOD, 1.5)


def test_garbled_or_missing_waveform_fails():
    with pytest.raises((ValueError, spice.SimulationError)):
        spice.table(CASES / "spe_garbled.dat")
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "spe_missing.dat")
    t, current = pulses()
    broken = current.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t, broken, 3e-9 - PERIOD / 4, PERIOD, 1)
    with pytest.raises(measure.MeasureError):
        spe.cycle_charges(t[::-1], current, 3e-9 - PERIOD / 4, PERIOD, 1)


def edges(times, width, rise=20e-12, stop=20e-9, step=1e-12):
    """A 0 to 1.8 V pulse train with linear edges, a pulse of width (at 0.9 V) starting at each time."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start in times:
        up = np.clip((t - start + rise / 2) / rise, 0, 1)
        down = np.clip((t - start - width + rise / 2) / rise, 0, 1)
        v = np.maximum(v, up - down)
    return t, 1.8 * v


def test_input_skew_of_a_late_and_an_early_fb():
    times = 1e-9 + PERIOD * np.arange(3)
    t, reference = edges(times, PERIOD / 2)
    _, late = edges(times + 25e-12, PERIOD / 2)
    _, early = edges(times - 40e-12, PERIOD / 2)
    assert spe.input_skew(t, reference, late, 0.9, 0.5e-9, 14e-9) == pytest.approx(25e-12, abs=1e-14)
    assert spe.input_skew(t, reference, early, 0.9, 0.5e-9, 14e-9) == pytest.approx(-40e-12, abs=1e-14)


def test_input_skew_needs_two_edges_and_a_partner_for_each():
    times = 1e-9 + PERIOD * np.arange(3)
    t, reference = edges(times, PERIOD / 2)
    _, feedback = edges(times[:1], PERIOD / 2)
    with pytest.raises(measure.MeasureError):
        spe.input_skew(t, reference, feedback, 0.9, 0.5e-9, 14e-9)
    with pytest.raises(measure.MeasureError):
        spe.input_skew(t, reference, reference, 0.9, 0.5e-9, 2e-9)


def test_pulse_widths_of_a_known_train():
    times = 1e-9 + PERIOD * np.arange(3)
    t, v = edges(times, 210e-12)
    widths = spe.pulse_widths(t, v, 0.9, 0.5e-9, 14e-9)
    assert widths == pytest.approx(np.full(3, 210e-12), abs=1e-14)
    t, v = edges(times, 150e-12)
    assert spe.pulse_widths(t, v, 0.9, 7e-9, 13e-9) == pytest.approx([150e-12], abs=1e-14)


def test_pulse_widths_reject_a_missing_or_unfinished_pulse():
    t, v = edges([1e-9], 210e-12)
    with pytest.raises(measure.MeasureError):
        spe.pulse_widths(t, v, 0.9, 2e-9, 14e-9)
    t, v = edges([1e-9, 19.9e-9], 210e-12)
    with pytest.raises(measure.MeasureError):
        spe.pulse_widths(t, v, 0.9, 0.5e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        spe.pulse_widths(t, np.full_like(t, np.nan), 0.9, 0.5e-9, 14e-9)


def test_harmonics_of_a_known_ripple_on_a_drift():
    t = np.linspace(0, 8 * PERIOD, 40001)
    start = 2 * PERIOD + 0.3e-9
    phase = 2 * np.pi * (t - start) / PERIOD
    v = 0.9 + 0.5e-6 * (t / PERIOD) + 2e-3 * np.cos(phase + 0.4) + 0.5e-3 * np.sin(3 * phase)
    amplitude = spe.harmonics(t, v, start, PERIOD, 4, 4)
    assert amplitude == pytest.approx([2e-3, 0, 0.5e-3, 0], abs=2e-6)


def test_harmonics_reject_a_short_or_garbled_waveform():
    t = np.linspace(0, 4 * PERIOD, 2001)
    v = np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(measure.MeasureError):
        spe.harmonics(t, v, PERIOD, PERIOD, 4, 3)
    with pytest.raises(measure.MeasureError):
        spe.harmonics(t, v, 0, PERIOD, 2.5, 3)
    broken = v.copy()
    broken[100] = np.inf
    with pytest.raises(measure.MeasureError):
        spe.harmonics(t, broken, 0, PERIOD, 2, 3)


def test_code_bits_of_the_pump_code():
    assert spe.code_bits(13) == {"b0": 1, "b1": 0, "b2": 1, "b3": 1, "b4": 0}
    assert spe.code_bits(18) == {"b0": 0, "b1": 1, "b2": 0, "b3": 0, "b4": 1}
    with pytest.raises(measure.MeasureError):
        spe.code_bits(32)
    with pytest.raises(measure.MeasureError):
        spe.code_bits(1.5)


SWEEP = np.array([-50, -20, -10, -5, 0, 5, 10, 20, 50]) * 1e-12
ICP = 120e-6


def test_gains_of_a_linear_pump_are_one():
    # a constant input offset and a constant charge are not gain
    measured = SWEEP - 7e-12
    charges = ICP * measured + 0.3e-15
    gains = spe.incremental_gains(SWEEP, measured, charges, ICP)
    assert gains == pytest.approx(np.ones(8), rel=1e-9)


def test_dead_zone_near_zero_skew_gives_no_gain():
    # no charge within 7 ps of zero skew
    charges = ICP * np.sign(SWEEP) * np.clip(np.abs(SWEEP) - 7e-12, 0, None)
    gains = spe.incremental_gains(SWEEP, SWEEP, charges, ICP)
    assert gains == pytest.approx([1, 1, 0.6, 0, 0, 0.6, 1, 1], abs=1e-9)
    assert spe.least_gain({"mid": gains})[0] == pytest.approx(0, abs=1e-9)


def test_gain_step_on_one_side_is_read_at_its_value():
    charges = np.where(SWEEP > 0, ICP, 0.8 * ICP) * SWEEP
    gains = spe.incremental_gains(SWEEP, SWEEP, charges, ICP)
    assert gains[:4] == pytest.approx(np.full(4, 0.8), rel=1e-9)
    assert gains[4:] == pytest.approx(np.ones(4), rel=1e-9)


def test_gains_are_taken_over_the_dc_current():
    charges = ICP * SWEEP
    assert spe.incremental_gains(SWEEP, SWEEP, charges, 2 * ICP) == pytest.approx(np.full(8, 0.5), rel=1e-9)


def test_reversed_pump_gives_negative_gain():
    gains = spe.incremental_gains(SWEEP, SWEEP, -ICP * SWEEP, ICP)
    assert gains == pytest.approx(np.full(8, -1), rel=1e-9)


def test_swapped_or_lost_edges_fail():
    charges = ICP * SWEEP
    with pytest.raises(measure.MeasureError):
        spe.incremental_gains(SWEEP, -SWEEP, charges, ICP)
    with pytest.raises(measure.MeasureError):
        spe.incremental_gains(SWEEP, np.full(9, -7e-12), charges, ICP)
    with pytest.raises(measure.MeasureError):
        spe.incremental_gains(SWEEP[::-1], SWEEP[::-1], charges[::-1], ICP)


def test_measured_step_must_follow_the_requested_step():
    measured = SWEEP.copy()
    measured[5] += 0.9e-12
    spe.incremental_gains(SWEEP, measured, ICP * measured, ICP)
    measured[5] += 0.3e-12
    with pytest.raises(measure.MeasureError):
        spe.incremental_gains(SWEEP, measured, ICP * measured, ICP)


def test_garbled_gain_input_fails():
    charges = ICP * SWEEP
    broken = charges.copy()
    broken[4] = np.nan
    with pytest.raises(measure.MeasureError):
        spe.incremental_gains(SWEEP, SWEEP, broken, ICP)
    with pytest.raises(measure.MeasureError):
        spe.incremental_gains(SWEEP, SWEEP, charges[:-1], ICP)
    with pytest.raises(measure.MeasureError):
        spe.incremental_gains(SWEEP[:1], SWEEP[:1], charges[:1], ICP)
    for current in (0.0, -ICP, float("nan")):
        with pytest.raises(measure.MeasureError):
            spe.incremental_gains(SWEEP, SWEEP, charges, current)


def test_least_gain_in_either_order():
    low, mid = [1.1, 0.74, 0.9], [1.05, 1.2]
    assert spe.least_gain({"low": low, "mid": mid}) == (0.74, "low")
    assert spe.least_gain({"mid": mid, "low": low}) == (0.74, "low")
    assert spe.least_gain({"mid": [1.0, 0.95], "high": [0.97]}) == (0.95, "mid")
    with pytest.raises(measure.MeasureError):
        spe.least_gain({})
    with pytest.raises(measure.MeasureError):
        spe.least_gain({"low": [1.0, float("nan")]})


def test_cycle_skews_of_known_edges():
    skews = np.array([-50e-12, 5e-12, 20e-12])
    times = 1e-9 + PERIOD * np.arange(3)
    t, reference = edges(times, PERIOD / 2)
    _, feedback = edges(times + skews, PERIOD / 2)
    found = spe.cycle_skews(t, reference, feedback, 0.9, 1e-9 - PERIOD / 4, PERIOD, 3)
    assert found == pytest.approx(skews, abs=1e-14)
    swapped = spe.cycle_skews(t, feedback, reference, 0.9, 1e-9 - PERIOD / 4, PERIOD, 3)
    assert swapped == pytest.approx(-skews, abs=1e-14)


def test_cycle_without_its_reference_edge_fails():
    times = 1e-9 + PERIOD * np.arange(3)
    t, reference = edges(times[[0, 2]], PERIOD / 2)
    _, feedback = edges(times, PERIOD / 2)
    with pytest.raises(measure.MeasureError):
        spe.cycle_skews(t, reference, feedback, 0.9, 1e-9 - PERIOD / 4, PERIOD, 3)
    with pytest.raises(measure.MeasureError):
        spe.cycle_skews(t, reference, feedback, 0.9, 1e-9 - PERIOD / 4, PERIOD, 0)


def wave_times(text, first=1e-9, skew=0.0, lead=spe.LEAD):
    fields = text.split()
    times = [eval(field.strip("{}"), {"first": first, "skew": skew, "lead": lead}) for field in fields[2::2]]
    return np.array(times), fields[3::2]


def test_fb_wave_moves_each_cycle_by_its_offset():
    times, levels = wave_times(spe.fb_wave([0.0, 0.0, -50e-12]))
    falls = 1e-9 - spe.LEAD + spe.PERIOD * np.arange(3) + [0, 0, -50e-12]
    assert times[0::4] == pytest.approx(falls, abs=1e-16)
    assert times[1::4] - times[0::4] == pytest.approx(np.full(3, spe.FB_EDGE), abs=1e-16)
    assert times[2::4] - times[0::4] == pytest.approx(np.full(3, spe.PERIOD / 2), abs=1e-16)
    assert levels[:4] == ["{vdd}", "0", "0", "{vdd}"]


def test_fb_wave_refuses_crossed_or_garbled_offsets():
    with pytest.raises(measure.MeasureError):
        spe.fb_wave([0.0, -3.3e-9])
    with pytest.raises(measure.MeasureError):
        spe.fb_wave([0.0, float("nan")])
    with pytest.raises(measure.MeasureError):
        spe.fb_wave([])


def test_code_lines_follow_the_deck_icp_sources():
    four = "vicp3 icp3 0 {vdd}\nvicp2 icp2 0 {vdd}\nVICP1 icp1 0 0\nvicp0 icp0 0 {vdd}\n"
    lines = spe.code_lines(four, 11, 1.8)
    assert lines.split("\n") == ["  alter vicp3 = 1.8000", "  alter vicp2 = 0.0000", "  alter vicp1 = 1.8000",
                                 "  alter vicp0 = 1.8000"]
    five = "vicp4 icp4 0 0\n" + four
    assert spe.code_lines(five, 20, 1.8).split("\n")[:3] == ["  alter vicp4 = 1.8000", "  alter vicp3 = 0.0000",
                                                             "  alter vicp2 = 1.8000"]
    with pytest.raises(measure.MeasureError):
        spe.code_lines(four, 16, 1.8)
    with pytest.raises(measure.MeasureError):
        spe.code_lines(four, 2.5, 1.8)
    with pytest.raises(measure.MeasureError):
        spe.code_lines("vicp3 icp3 0 0\nvicp1 icp1 0 0\n", 1, 1.8)
    with pytest.raises(measure.MeasureError):
        spe.code_lines("", 1, 1.8)


def test_sweep_deck_is_filled_and_sets_the_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    body = spe.spe_deck(["0.3500"], "0.9000", np.zeros(4), 3e-8, code=11, name="sweep")
    assert "alter vicp2 = 0.0000" in body and "alter vicp0 = 1.8000" in body
    assert "wrdata sweep_{$point}.dat" in body and "if 0" in body
    plain = spe.spe_deck(["0.3500"], "0.9000", np.zeros(4), 3e-8, skewed=True)
    assert "alter vicp" not in plain and "if 1" in plain


def test_nearest_band_in_either_order():
    assert spe.nearest_band([4.90e9, 4.98e9, 5.03e9], 5.0e9) == 1
    assert spe.nearest_band([5.03e9, 4.98e9, 4.90e9], 5.0e9) == 1
    assert spe.nearest_band([4.90e9, 5.01e9, 5.03e9], 5.0e9) == 1
    with pytest.raises(measure.MeasureError):
        spe.nearest_band([4.9e9, float("nan")], 5.0e9)
    with pytest.raises(measure.MeasureError):
        spe.nearest_band([], 5.0e9)


def test_trimmed_code_reads_the_shipped_table(tmp_path):
    from armswing import trim
    band, code = spe.trimmed_code("tt")
    assert code == trim.read_csv(trim.CSV)[band]["code"]
    with pytest.raises(measure.MeasureError):
        spe.trimmed_code("typical")
    with pytest.raises(trim.TrimError):
        spe.trimmed_code("tt", tmp_path / "missing.csv")
