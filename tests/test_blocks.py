import json
import math

import pytest

from armswing import blocks


def example(**changes):
    fields = dict(
        corner="tt", vdd=1.8, vmid=0.9,
        tuning={mode: {band: [[0.4, 0.9, 1.4], [4.6e9 + 60e6 * band + k, 4.7e9 + 60e6 * band + k,
                                                 4.8e9 + 60e6 * band + k]]
                       for band in range(8)} for k, mode in enumerate(("coupled", "direct"))},
        gate_load=1.2e-12,
        filter={"r1": 2.0e3, "c1": 100e-12, "c2": 8e-12, "r3": 1.0e3, "c3": 2e-12},
        pump={"vctrl": [0.3, 0.9, 1.5],
              "up": {code: [10e-6 * (code + 1)] * 3 for code in range(16)},
              "dn": {code: [10e-6 * (code + 1)] * 3 for code in range(16)}},
        tdiv=300e-12,
        amplitude={"direct": [0.8] * 8, "coupled": [1.0] * 8},
        amp_threshold=[0.3, 0.5],
        start_ns=40.0,
        mode_step={"to_coupled": [[0.0, 1e-9, 5e-9], [0.0, 2e6, 3e6]],
                   "to_direct": [[0.0, 1e-9, 5e-9], [0.0, -2e6, -3e6]]},
    )
    fields.update(changes)
    return blocks.Blocks(**fields)


def test_round_trip_keeps_every_field(tmp_path):
    original = example(generator="test")
    path = tmp_path / "blocks.json"
    blocks.save(original, path)
    again = blocks.load(path)
    assert again == original
    assert again.tuning["direct"][7][1][2] == pytest.approx(4.8e9 + 420e6 + 1)
    assert again.pump["dn"][15][0] == pytest.approx(160e-6)
    assert again.fref == 156.25e6


def test_keys_are_integers_after_load(tmp_path):
    path = tmp_path / "blocks.json"
    blocks.save(example(), path)
    text = json.loads(path.read_text())
    assert "3" in text["tuning"]["coupled"]
    again = blocks.load(path)
    assert sorted(again.tuning["coupled"]) == list(range(8))
    assert sorted(again.pump["up"]) == list(range(16))


@pytest.mark.parametrize("change", [
    {"vmid": math.nan},
    {"gate_load": -1e-12},
    {"filter": {"r1": 2e3, "c1": 1e-10, "c2": 8e-12, "r3": 1e3}},
    {"amp_threshold": [0.3]},
    {"start_ns": 0.0},
])
def test_bad_scalars_fail(change):
    with pytest.raises(blocks.BlocksError):
        example(**change)


def test_bad_curves_fail():
    good = example()
    empty = {mode: dict(bands) for mode, bands in good.tuning.items()}
    empty["coupled"][2] = [[], []]
    with pytest.raises(blocks.BlocksError):
        example(tuning=empty)

    short = {mode: dict(bands) for mode, bands in good.tuning.items()}
    del short["direct"][7]
    with pytest.raises(blocks.BlocksError):
        example(tuning=short)

    falling = {mode: dict(bands) for mode, bands in good.tuning.items()}
    falling["coupled"][0] = [[0.9, 0.4, 1.4], [4.7e9, 4.6e9, 4.8e9]]
    with pytest.raises(blocks.BlocksError):
        example(tuning=falling)

    nan = {mode: dict(bands) for mode, bands in good.tuning.items()}
    nan["coupled"][1] = [[0.4, 0.9, 1.4], [4.6e9, math.nan, 4.8e9]]
    with pytest.raises(blocks.BlocksError):
        example(tuning=nan)

    pump = dict(good.pump)
    pump["up"] = {code: [1e-5] * 3 for code in range(15)}
    with pytest.raises(blocks.BlocksError):
        example(pump=pump)


def test_garbled_files_fail(tmp_path):
    with pytest.raises(blocks.BlocksError):
        blocks.load(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(blocks.BlocksError):
        blocks.load(garbled)
    extra = tmp_path / "extra.json"
    blocks.save(example(), extra)
    data = json.loads(extra.read_text())
    data["colour"] = "blue"
    extra.write_text(json.dumps(data))
    with pytest.raises(blocks.BlocksError):
        blocks.load(extra)
    short = tmp_path / "short.json"
    del data["colour"], data["tdiv"]
    short.write_text(json.dumps(data))
    with pytest.raises(blocks.BlocksError):
        blocks.load(short)


def test_committed_typical_set_loads():
    typical = blocks.load(blocks.TYPICAL)
    assert typical.corner == "tt"
    assert typical.generator.startswith("make blocks")
    assert typical.fref == 156.25e6
    for mode in blocks.MODES:
        for band in blocks.BANDS:
            vctrl, frequency = typical.tuning[mode][band]
            assert 4e9 < min(frequency) < max(frequency) < 6e9


def test_pump_of_32_codes_loads_and_a_gap_fails():
    wide = {"vctrl": [0.3, 0.9, 1.5], "up": {code: [10e-6 * (code + 1)] * 3 for code in range(32)},
            "dn": {code: [10e-6 * (code + 1)] * 3 for code in range(32)}}
    assert example(pump=wide).pump["up"][31][0] == pytest.approx(320e-6)

    gap = {side: {code: value for code, value in wide[side].items() if code != 20} for side in ("up", "dn")}
    with pytest.raises(blocks.BlocksError, match="every code"):
        example(pump={"vctrl": wide["vctrl"], **gap})
