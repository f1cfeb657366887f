import math
from pathlib import Path

import numpy as np
import pytest

from armswing import loop_model, measure, spice
from armswing.benches import model

CASES = Path(__file__).parent / "cases"
PLAN_FILTER = {"r1": 10e3, "c1": 80e-12, "c2": 0.8e-12, "r3": 4e3, "c3": 0.3e-12}


def test_filter_devices_by_role():
    devices = model.filter_devices((CASES / "model_lf.spice").read_text())
    assert [name for name, _, _ in devices["r1"]] == ["XR1"]
    assert [name for name, _, _ in devices["c1"]] == ["XC1"]
    assert [name for name, _, _ in devices["c2"]] == ["XC2", "XC2B"]
    assert [name for name, _, _ in devices["r3"]] == ["XR3"]
    assert [name for name, _, _ in devices["c3"]] == ["XC3"]
    assert devices["r3"][0][1] == ["vss"]
    assert devices["c1"][0][2].startswith("sky130_fd_pr__cap_mim_m3_1 W=30")


@pytest.mark.parametrize("name", ["model_lf_series.spice", "model_lf_garbled.spice"])
def test_filter_devices_reject_other_networks(name):
    with pytest.raises(spice.SimulationError):
        model.filter_devices((CASES / name).read_text())


def test_filter_devices_need_the_subcircuit():
    with pytest.raises(spice.SimulationError):
        model.filter_devices("* nothing here\n")


def tank(steps, stop, rate=1e12):
    """A differential tank whose frequency steps at given times: steps is [(time, frequency), ...]."""
    time = np.arange(0, stop, 1 / rate)
    frequency = np.full(time.size, steps[0][1])
    for start, value in steps[1:]:
        frequency[time >= start] = value
    phase = 2 * np.pi * np.cumsum(frequency) / rate
    return time, 0.5 * np.sin(phase), -0.5 * np.sin(phase)


@pytest.mark.parametrize("before, after", [(5.0e9, 5.02e9), (5.02e9, 5.0e9)])
def test_switch_trajectory_follows_a_step(before, after):
    time, plus, minus = tank([(0, before), (60e-9, after)], 80e-9)
    times, changes = model.switch_trajectory(time, plus, minus, 50e-9, 80e-9)
    changes = np.asarray(changes)
    times = np.asarray(times)
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    assert changes[times < 9e-9] == pytest.approx(0, abs=0.2e6)
    assert changes[times > 11e-9] == pytest.approx(after - before, abs=0.2e6)


def test_switch_trajectory_needs_cycles():
    time, plus, minus = tank([(0, 5e9)], 40e-9)
    plus[time > 30e-9] = 0.1
    minus[time > 30e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        model.switch_trajectory(time, plus, minus, 25e-9, 40e-9)
    with pytest.raises(measure.MeasureError):
        model.switch_trajectory(time[:1000], plus[:1000], minus[:1000], 10e-9, 20e-9)


def straight(gain, centre):
    vctrl = list(np.linspace(0.35, 1.45, 7))
    return [vctrl, [centre + gain * (v - 0.9) for v in vctrl]]


def pump():
    return {"vctrl": [0.3, 0.9, 1.5], "up": {code: [10e-6 * (code + 1)] * 3 for code in range(16)},
            "dn": {code: [10e-6 * (code + 1)] * 3 for code in range(16)}}


@pytest.mark.parametrize("gains", [(150e6, 250e6), (250e6, 150e6)])
def test_loop_figures_pick_the_worst_band_in_either_order(gains, monkeypatch):
    monkeypatch.setattr(model, "working_range", lambda: (0.35, 1.45))
    centres = [4.7e9, 4.84e9, 5.0e9, 5.2e9]
    coupled = {1: straight(gains[0], centres[1]), 2: straight(gains[1], centres[2])}
    found = model.loop_figures(centres, coupled, pump(), PLAN_FILTER, lambda band, vctrl: 0.4e-12, 0.0,
                               {band: 13 for band in range(8)})
    slow = 1 if gains[0] < gains[1] else 2
    assert found["low"]["band"] == slow
    assert found["high"]["band"] == 3 - slow
    assert {case["band"] for case in found["cases"]} == {1, 2}
    assert found["low"]["bandwidth"] < found["high"]["bandwidth"]
    expected = loop_model.LinearLoop(140e-6, min(gains), found["low"]["n"], PLAN_FILTER, 0.4e-12).bandwidth()
    assert found["low"]["bandwidth"] == pytest.approx(expected, rel=1e-6)


def measured(step):
    vctrl = list(np.linspace(0.35, 1.45, 7))
    curve = [vctrl, [5.0e9 + 200e6 * (v - 0.9) for v in vctrl]]
    other = [vctrl, [5.0e9 + step + 200e6 * (v - 0.9) for v in vctrl]]
    steps = {"to_direct": [[0.0, 1e-9], [0.0, step]], "to_coupled": [[0.0, 1e-9], [0.0, -step]]}
    return model.Measured(vdd=1.8, vmid=0.9, tuning={"coupled": {4: curve}, "direct": {4: other}}, gate_load=0.4e-12,
                          filter=PLAN_FILTER, pump=pump(), tdiv=0.0, mode_step=steps)


def test_relock_grows_with_the_mode_step(monkeypatch):
    monkeypatch.setattr(model, "RELOCK_SPAN", 6e-6)
    none = model.relock_time(measured(0.0), 32, 4, 13, "coupled")
    small = model.relock_time(measured(5e6), 32, 4, 13, "coupled")
    large = model.relock_time(measured(30e6), 32, 4, 13, "coupled")
    back = model.relock_time(measured(30e6), 32, 4, 13, "direct")
    assert none < 20e-9
    assert none < small < large < 5e-6
    assert back == pytest.approx(large, rel=0.3)


def test_shifted_moves_one_band_only():
    found = model.shifted(measured(0.0), 4, -55e6)
    assert found.tuning["coupled"][4][1][3] == pytest.approx(5.0e9 - 55e6)
    assert found.tuning["direct"][4][1][3] == pytest.approx(5.0e9 - 55e6)
    assert measured(0.0).tuning["coupled"][4][1][3] == pytest.approx(5.0e9)


@pytest.mark.parametrize("order", [1, -1])
def test_jitter_picks_the_worst_case_in_either_order(order):
    # the narrower loop suppresses less of the oscillator's close-in noise
    cases = [{"n": 32, "band": 4, "vctrl": 0.9, "icp": 140e-6, "kvco": 200e6},
             {"n": 32, "band": 4, "vctrl": 0.6, "icp": 140e-6, "kvco": 80e6}][::order]
    vco = loop_model.slope_noise(-100.0, corner=300e3)
    value, case, by_source = model.jitter(cases, PLAN_FILTER, lambda band, vctrl: 0.4e-12, 0.0, vco, 1e-30)
    assert case["kvco"] == 80e6
    wide = [case for case in cases if case["kvco"] == 200e6]
    assert value > model.jitter(wide, PLAN_FILTER, lambda band, vctrl: 0.4e-12, 0.0, vco, 1e-30)[0] > 0
    assert set(by_source) == {"reference", "divider", "pump", "r1", "r3", "vco"}
