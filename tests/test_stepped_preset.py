import json
import math

import numpy as np
import pytest

from armswing import blocks, stepped
from test_stepped import FILTER, make_blocks

PRESET_OHM = 50.0
VMID = 0.9


def preset_from(start, ohm=PRESET_OHM):
    loop = stepped.Loop(make_blocks(preset_ohm=ohm), n=32, band=3, mode="coupled", icp=13)
    loop.state = np.full(3, start)
    loop.set(preset=True)
    return loop


def test_c1_settles_through_r1_after_preset():
    loop = preset_from(0.35)
    loop.advance(205e-9)
    tau = (FILTER["r1"] + PRESET_OHM) * FILTER["c1"]
    expected = VMID + (0.35 - VMID) * math.exp(-205e-9 / tau)
    assert loop.state[0] == pytest.approx(expected, abs=2e-3)
    assert abs(loop.state[0] - VMID) > 0.3


def test_vcp_sits_below_vmid_by_the_drop_across_the_preset_path():
    for start in (0.35, 1.45):
        loop = preset_from(start)
        loop.advance(205e-9)
        into_c1 = (loop.vcp - loop.state[0]) / FILTER["r1"]
        assert loop.vcp - VMID == pytest.approx(-PRESET_OHM * into_c1, rel=0.02)
        assert np.sign(loop.vcp - VMID) == np.sign(start - VMID)


def test_a_doubled_resistance_doubles_the_vcp_error():
    errors = []
    for ohm in (PRESET_OHM, 2 * PRESET_OHM):
        loop = preset_from(1.45, ohm)
        loop.advance(205e-9)
        errors.append(loop.vcp - VMID)
    assert errors[1] / errors[0] == pytest.approx(2, rel=0.02)


def test_the_pump_is_off_and_the_filter_comes_to_vmid_while_preset_holds():
    loop = preset_from(1.45)
    loop.set(pump=True)
    loop.advance(5e-6)
    assert loop.state == pytest.approx(np.full(3, VMID), abs=2e-3)


def test_preset_without_a_measured_resistance_is_refused():
    loop = stepped.Loop(make_blocks(), n=32, band=3, mode="coupled", icp=13)
    with pytest.raises(stepped.StepError):
        loop.set(preset=True)
    for ohm in (0.0, -5.0, float("nan")):
        with pytest.raises(stepped.StepError):
            stepped.Loop(make_blocks(preset_ohm=ohm), n=32, band=3, mode="coupled", icp=13)


def test_block_set_keeps_or_refuses_the_preset_resistance(tmp_path):
    typical = json.loads(blocks.TYPICAL.read_text())
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps({**typical, "preset_ohm": 34.4}))
    assert blocks.load(path).preset_ohm == pytest.approx(34.4)
    path.write_text(json.dumps({**typical, "preset_ohm": -1}))
    with pytest.raises(blocks.BlocksError):
        blocks.load(path)
