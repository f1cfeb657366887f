import copy
import json
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.linalg import expm

from armswing import blocks, stepped

FREF = 156.25e6
KVCO = 200e6
ICP = 140e-6
FILTER = {"r1": 10e3, "c1": 80e-12, "c2": 0.8e-12, "r3": 4e3, "c3": 0.3e-12}
GATE = 0.4e-12
GRID = np.linspace(0.35, 1.45, 12)


def linear_band(offset=0.0):
    vctrl = np.linspace(0.35, 1.45, 7)
    return [list(vctrl), list(32 * FREF + offset + KVCO * (vctrl - 0.9))]


def make_blocks(**changes):
    values = dict(corner="tt", vdd=1.8, fref=FREF, vmid=0.9, tdiv=0.8e-9, start_ns=500.0, gate_load=GATE,
                  tuning={"coupled": {band: linear_band((band - 3) * 90e6) for band in range(8)},
                          "direct": {band: linear_band((band - 3) * 90e6 + 20e6) for band in range(8)}},
                  filter=dict(FILTER),
                  pump={"vctrl": list(GRID), "up": {code: [10e-6 * (code + 1)] * GRID.size for code in range(16)},
                        "dn": {code: [10e-6 * (code + 1)] * GRID.size for code in range(16)}},
                  mode_step={})
    values.update(changes)
    return SimpleNamespace(**values)


def linear_errors(step, cycles):
    """Per-cycle errors of the sampled linear loop: pump charge as an impulse at each reference edge."""
    period = 1 / FREF
    g1, g3 = 1 / FILTER["r1"], 1 / FILTER["r3"]
    capacitance = np.array([FILTER["c1"], FILTER["c2"], FILTER["c3"] + GATE])
    a = np.array([[-g1, g1, 0], [g1, -g1 - g3, g3], [0, g3, -g3]]) / capacitance[:, None]
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[3, 2] = 1.0
    transition = expm(augmented * period)
    state, errors = np.zeros(4), [step]
    for _ in range(cycles - 1):
        state[1] += ICP * errors[-1] / FILTER["c2"]
        state[3] = 0.0
        state = transition @ state
        errors.append(errors[-1] - KVCO / (32 * FREF) * state[3])
    return np.array(errors)


def test_filter_update_matches_the_matrix_exponential():
    model = stepped.Filter(*(FILTER[key] for key in ("r1", "c1", "c2", "r3", "c3")), GATE)
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = model.matrix
    augmented[1, 3] = 1 / FILTER["c2"]
    start = np.array([0.7, 1.1, 0.95])
    for duration in (50e-12, 1e-9, 40e-9):
        expected = (expm(augmented * duration) @ np.append(start, 100e-6))[:3]
        assert np.allclose(model.update(start, 100e-6, duration), expected, rtol=0, atol=1e-9)
    charge = np.array([FILTER["c1"], FILTER["c2"], FILTER["c3"] + GATE])
    after = model.update(start, 100e-6, 6.4e-9)
    assert charge @ (after - start) == pytest.approx(100e-6 * 6.4e-9, rel=1e-9)


def test_free_running_divider_period():
    blocks = make_blocks(preset_ohm=50.0)
    loop = stepped.Loop(blocks, n=32, band=3)
    loop.set(preset=True)
    loop.set(preset=False)
    edges = loop.advance(200e-9)
    assert np.allclose(np.diff(edges), 32 / (32 * FREF), rtol=1e-9)
    loop = stepped.Loop(blocks, n=np.int64(31), band=np.int64(3))
    loop.set(preset=True)
    assert np.allclose(np.diff(loop.advance(200e-9)), 31 / (32 * FREF), rtol=1e-9)


def test_small_step_agrees_with_the_linear_form():
    step, cycles = 20e-12, 40
    model = stepped.phase_step(make_blocks(), 3, 13, 32, step, cycles)
    linear = linear_errors(step, cycles)
    assert model[0] == pytest.approx(step, abs=1e-15)
    assert np.max(np.abs(model - linear)) < 0.03 * step
    assert linear[10] < 0.8 * step


@pytest.mark.parametrize("step", [250e-12, -250e-12])
def test_correction_has_the_right_sign(step):
    loop = stepped.Loop(make_blocks(), band=3, icp=13)
    start = loop.lock_vctrl()
    errors = stepped.phase_step(make_blocks(), 3, 13, 32, step, 12)
    assert abs(errors[-1]) < 0.8 * abs(step)
    assert np.sign(errors[-1]) == np.sign(step)
    loop.lock(step)
    loop.set(pump=True)
    loop.advance(3 / FREF)
    assert np.sign(loop.vctrl - start) == np.sign(step)


def test_pump_compliance_limits_the_slew():
    low = {"coupled": {band: linear_band(-400e6) for band in range(8)}, "direct": {}}
    flat = make_blocks(tuning=low)
    limited = make_blocks(tuning=low)
    falling = np.clip((1.4 - GRID) / 0.3, 0, 1) * ICP
    limited.pump = copy.deepcopy(flat.pump)
    limited.pump["up"][13] = list(falling)
    reached = {}
    for name, blocks in (("flat", flat), ("limited", limited)):
        loop = stepped.Loop(blocks, band=3, icp=13)
        loop.set(pump=True)
        loop.advance(3e-6)
        reached[name] = loop.vctrl
    assert reached["limited"] < 1.405
    assert reached["limited"] > 1.25
    assert reached["flat"] > 1.65


def test_mode_switch_follows_the_measured_trajectory():
    blocks = make_blocks(mode_step={"to_direct": [[0.0, 10e-9, 20e-9], [0.0, 10e6, 20e6]]})
    loop = stepped.Loop(blocks, band=3)
    loop.advance(10e-9)
    coupled = loop.frequency
    loop.set(mode="direct")
    loop.advance(5e-9)
    assert loop.frequency == pytest.approx(coupled + 5e6, abs=1e3)
    loop.advance(25e-9)
    assert loop.frequency == pytest.approx(coupled + 20e6, abs=1e3)


def test_tables_from_json_keys():
    blocks = make_blocks()
    text = json.loads(json.dumps({"tuning": blocks.tuning, "pump": blocks.pump}))
    reloaded = make_blocks(tuning=text["tuning"], pump=text["pump"])
    expected = stepped.phase_step(blocks, 3, 13, 32, 100e-12, 6)
    assert np.allclose(stepped.phase_step(reloaded, 3, 13, 32, 100e-12, 6), expected)


def broken(kind):
    blocks = make_blocks()
    if kind == "nan tuning":
        blocks.tuning["coupled"][3][1][2] = float("nan")
    elif kind == "missing band":
        del blocks.tuning["coupled"][3]
    elif kind == "negative pump":
        blocks.pump["dn"][13][0] = -1e-6
    elif kind == "short pump":
        blocks.pump["up"][13] = blocks.pump["up"][13][:-1]
    elif kind == "missing r3":
        del blocks.filter["r3"]
    elif kind == "zero c2":
        blocks.filter["c2"] = 0.0
    elif kind == "long divider delay":
        blocks.tdiv = 4e-9
    elif kind == "nan gate load":
        blocks.gate_load = float("nan")
    return blocks


@pytest.mark.parametrize("kind", ["nan tuning", "missing band", "negative pump", "short pump", "missing r3",
                                  "zero c2", "long divider delay", "nan gate load"])
def test_bad_blocks_fail(kind):
    with pytest.raises(stepped.StepError):
        stepped.Loop(broken(kind), band=3, icp=13)


def test_bad_settings_fail():
    loop = stepped.Loop(make_blocks())
    for settings in ({"band": 8}, {"icp": 16}, {"mode": "fast"}, {"n": 0}, {"n": 31.5}):
        with pytest.raises(stepped.StepError):
            loop.set(**settings)
    for duration in (-1e-9, float("nan")):
        with pytest.raises(stepped.StepError):
            loop.advance(duration)
    with pytest.raises(stepped.StepError):
        loop.lock(4e-9)
    far = make_blocks(tuning={"coupled": {3: linear_band(1e9)}, "direct": {}})
    with pytest.raises(stepped.StepError):
        stepped.Loop(far, band=3).lock_vctrl()


def test_runs_on_a_saved_block_set(tmp_path):
    values = make_blocks().__dict__
    values["mode_step"] = {"to_coupled": [[0.0, 20e-9], [0.0, -20e6]], "to_direct": [[0.0, 20e-9], [0.0, 20e6]]}
    values["amplitude"] = {"coupled": [0.9] * 8, "direct": [0.7] * 8}
    values["amp_threshold"] = [0.5, 0.72]
    saved = blocks.Blocks(**values)
    blocks.save(saved, tmp_path / "blocks.json")
    expected = stepped.phase_step(make_blocks(), 3, 13, 32, 100e-12, 6)
    assert np.allclose(stepped.phase_step(blocks.load(tmp_path / "blocks.json"), 3, 13, 32, 100e-12, 6), expected)


def switched_loop(step, curve_gap):
    """A loop switched to direct mode where the curves lie curve_gap apart and the measured step is step (Hz)."""
    blocks = make_blocks(tuning={"coupled": {3: linear_band()}, "direct": {3: linear_band(curve_gap)}},
                         mode_step={"to_direct": [[0.0, 10e-9, 40e-9], [0.0, step / 2, step]],
                                    "to_coupled": [[0.0, 40e-9], [0.0, -step]]})
    loop = stepped.Loop(blocks, band=3)
    loop.advance(10e-9)
    return loop


@pytest.mark.parametrize("gap", [-6e6, 6e6])
def test_mode_switch_keeps_the_frequency_continuous(gap):
    loop = switched_loop(-8e6, -8e6 + gap)
    before = loop.frequency
    loop.set(mode="direct")
    assert loop._frequency(loop.vctrl, loop.time) == pytest.approx(before, abs=1e3)
    loop.advance(1e-12)
    assert loop.frequency == pytest.approx(before, abs=2e3)
    # halfway through the trajectory two thirds of the measured step are done and half the gap is left
    loop.advance(20e-9 - 1e-12)
    assert loop.frequency == pytest.approx(before - 8e6 * 2 / 3 + gap / 2, abs=1e3)
    loop.advance(30e-9)
    assert loop.frequency == pytest.approx(before - 8e6 + gap, abs=1e3)


def test_a_switch_back_starts_from_the_present_frequency():
    loop = switched_loop(-8e6, -2e6)
    loop.set(mode="direct")
    loop.advance(5e-9)
    now = loop._frequency(loop.vctrl, loop.time)
    loop.set(mode="coupled")
    assert loop._frequency(loop.vctrl, loop.time) == pytest.approx(now, abs=1e3)
    loop.advance(60e-9)
    assert loop.frequency == pytest.approx(linear_band()[1][0] + KVCO * (loop.vctrl - 0.35), abs=1e3)


STEPS = {"to_direct": [[0.0, 1e-9, 2e-9], [0.0, -5e6, -8.4e6]], "to_coupled": [[0.0, 1e-9, 2e-9], [0.0, 6e6, 8.2e6]]}


def test_a_mode_step_that_meets_the_curves_passes():
    coupled = linear_band()
    direct = [coupled[0], [f - 8e6 - 1e6 * (v - 0.805) for v, f in zip(*coupled)]]
    found = stepped.check_mode_step(coupled, direct, STEPS, 0.805)
    assert found["to_direct"] == pytest.approx(-0.4e6, abs=1e3)
    assert found["to_coupled"] == pytest.approx(0.2e6, abs=1e3)


@pytest.mark.parametrize("gap, way", [(-2.4e6, "to_direct by -6.00"), (-14.4e6, "to_direct by \\+6.00")])
def test_a_mode_step_that_parts_from_the_curves_fails(gap, way):
    coupled = linear_band()
    direct = [coupled[0], [f + gap for f in coupled[1]]]
    with pytest.raises(stepped.StepError, match=way):
        stepped.check_mode_step(coupled, direct, STEPS, 0.805)


def test_a_mode_step_fails_at_the_limit_either_way():
    coupled = linear_band()
    for gap in (-8.4e6 + 3.2e6, -8.4e6 - 3.2e6):
        with pytest.raises(stepped.StepError):
            stepped.check_mode_step(coupled, [coupled[0], [f + gap for f in coupled[1]]], STEPS, 0.805)
    for gap in (-8.3e6 + 2.8e6, -8.3e6 - 2.8e6):
        stepped.check_mode_step(coupled, [coupled[0], [f + gap for f in coupled[1]]], STEPS, 0.805)


@pytest.mark.parametrize("kind", ["no direct", "short coupled", "outside", "no to_coupled", "nan step"])
def test_a_mode_step_without_its_inputs_fails(kind):
    coupled, steps, vctrl = linear_band(), copy.deepcopy(STEPS), 0.805
    direct = [coupled[0], [f - 8e6 for f in coupled[1]]]
    if kind == "no direct":
        direct = None
    elif kind == "short coupled":
        coupled = [coupled[0][:3], coupled[1][:2]]
    elif kind == "outside":
        vctrl = 1.6
    elif kind == "no to_coupled":
        del steps["to_coupled"]
    elif kind == "nan step":
        steps["to_direct"][1][-1] = float("nan")
    with pytest.raises(stepped.StepError):
        stepped.check_mode_step(coupled, direct, steps, vctrl)
