import numpy as np
import pytest

from armswing import spice
from armswing.benches import preset

VMID = 0.9
VVAR = 1.6
CURRENT = 10e-6


def run(start=None, stop=None, dip=0.0, dip_at=None, vcp_error=0.0, vcp_start=VMID, points=400):
    """A record that holds everything settled but vcp, which moves from vcp_start to vmid + vcp_error at the first
    count, and vmid, which moves by dip (a share) at dip_at."""
    start = preset.PRESET_AT if start is None else start
    stop = start + preset.FIRST_COUNT + 20e-9 if stop is None else stop
    time = np.linspace(0, stop, points)
    vmid = np.full(points, VMID)
    if dip_at is not None:
        vmid[np.argmin(np.abs(time - dip_at))] = VMID * (1 + dip)
    count = preset.window("cold" if start != preset.PRESET_AT else "low")[1]
    vcp = np.where(time < start, vcp_start, VMID + vcp_error)
    vcp = np.where((time >= start) & (time < count - 50e-9), vcp_start, vcp)
    return {"time": time, "v(vmid)": vmid, "v(vvar)": np.full(points, VVAR), "i(vmref)": np.full(points, CURRENT),
            "i(vmpk)": np.full(points, CURRENT), "v(vcp)": vcp, "v(xlf.r1c)": np.full(points, VMID),
            "v(vctrl)": vcp.copy()}


def cold(**keys):
    start, stop = preset.window("cold")
    return run(start=start, stop=stop + 20e-9, **keys)


def records(low=None, high=None, cold_run=None):
    return {"low": low or run(vcp_start=0.35), "high": high or run(vcp_start=1.45), "cold": cold_run or cold()}


def write(path, data):
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    return path


def test_settled_runs_give_no_deviation():
    found = preset.figures(records())
    assert found["vmid_v"] == pytest.approx(VMID)
    assert found["iref_ua"] == pytest.approx(10)
    assert found["ipk_ua"] == pytest.approx(10)
    assert found["vmid_dev_pct"] == pytest.approx(0)
    assert found["vcp_error_mv"] == pytest.approx(0)
    assert found["ipk_direct_pct"] == pytest.approx(100)


def test_worst_vmid_deviation_and_vcp_error_with_their_signs():
    found = preset.figures(records(low=run(vcp_start=0.35, dip=-0.05, dip_at=150e-9, vcp_error=3e-3),
                                   high=run(vcp_start=1.45, dip=0.03, dip_at=120e-9, vcp_error=-7e-3)))
    assert found["vmid_dev_low_pct"] == pytest.approx(-5, abs=1e-6)
    assert found["vmid_dev_high_pct"] == pytest.approx(3, abs=1e-6)
    assert found["vcp_error_low_mv"] == pytest.approx(3)
    assert found["vcp_error_high_mv"] == pytest.approx(-7)
    assert found["vmid_dev_pct"] == pytest.approx(5, abs=1e-6)
    assert found["vcp_error_mv"] == pytest.approx(7)


def test_worst_is_picked_in_either_order():
    first = preset.figures(records(low=run(vcp_start=0.35, dip=-0.04, dip_at=150e-9, vcp_error=9e-3),
                                   high=run(vcp_start=1.45, dip=0.01, dip_at=150e-9, vcp_error=-2e-3)))
    second = preset.figures(records(low=run(vcp_start=0.35, dip=-0.01, dip_at=150e-9, vcp_error=2e-3),
                                    high=run(vcp_start=1.45, dip=0.04, dip_at=150e-9, vcp_error=-9e-3)))
    for found in (first, second):
        assert found["vmid_dev_pct"] == pytest.approx(4, abs=1e-6)
        assert found["vcp_error_mv"] == pytest.approx(9)


def test_vmid_outside_the_preset_window_is_not_judged():
    found = preset.figures(records(low=run(vcp_start=0.35, dip=-0.3, dip_at=50e-9),
                                   cold_run=cold(dip=-0.02, dip_at=preset.ENABLE_AT + 2e-6)))
    assert found["vmid_dev_low_pct"] == pytest.approx(0)
    assert found["vmid_dev_cold_pct"] == pytest.approx(-2, abs=1e-6)


def test_amplitude_reads_are_taken_from_the_cold_start():
    data = cold()
    late = data["time"] > preset.ENABLE_AT + preset.READS["direct"] - 100e-9
    data["i(vmpk)"] = np.where(late, CURRENT, 0.5 * CURRENT)
    found = preset.figures(records(cold_run=data))
    assert found["ipk_direct_pct"] == pytest.approx(100)
    late = data["time"] > preset.ENABLE_AT + preset.READS["coupled"] + 100e-9
    data["i(vmpk)"] = np.where(late, CURRENT, 0.5 * CURRENT)
    found = preset.figures(records(cold_run=data))
    assert found["ipk_direct_pct"] == pytest.approx(50)
    assert found["ipk_coupled_pct"] == pytest.approx(50)


def test_vcp_settling_time():
    data = run(vcp_start=0.35)
    took = preset.settling(data, VMID, preset.PRESET_AT)
    assert took == pytest.approx(preset.FIRST_COUNT - 50e-9, abs=2e-9)
    data["v(vcp)"][-1] = VMID + 0.02
    assert preset.settling(data, VMID, preset.PRESET_AT) is None


def test_a_missing_case_fails():
    found = records()
    del found["cold"]
    with pytest.raises(spice.SimulationError):
        preset.figures(found)


def test_a_record_that_stops_before_the_count_fails():
    with pytest.raises(spice.SimulationError):
        preset.figures(records(low=run(vcp_start=0.35, stop=preset.PRESET_AT + 100e-9)))


def test_record_files_are_read_and_garbled_ones_fail(tmp_path):
    data = run()
    assert preset.record(write(tmp_path / "good.txt", data))["v(vcp)"][-1] == pytest.approx(VMID)
    missing = {name: values for name, values in data.items() if name != "v(vmid)"}
    with pytest.raises(spice.SimulationError):
        preset.record(write(tmp_path / "missing.txt", missing))
    backwards = {**data, "time": data["time"][::-1]}
    with pytest.raises(spice.SimulationError):
        preset.record(write(tmp_path / "backwards.txt", backwards))
    (tmp_path / "garbled.txt").write_text("time v(vmid)\n0 0.9 1\nx\n")
    with pytest.raises(spice.SimulationError):
        preset.record(tmp_path / "garbled.txt")
    with pytest.raises(spice.SimulationError):
        preset.record(tmp_path / "absent.txt")


def test_threshold_crossing():
    assert preset.crossing([-0.02, 0.06], (0.3, 0.7)) == pytest.approx(0.4)
    assert preset.crossing([-0.06, 0.02], (0.3, 0.7)) == pytest.approx(0.6)
    for reads in ([0.02, -0.06], [0.01, 0.06], [-0.06, -0.01], [float("nan"), 0.1], [0.1]):
        with pytest.raises(spice.SimulationError):
            preset.crossing(reads, (0.3, 0.7))


def test_thresholds_are_read_by_name_and_selection():
    text = ("d_direct_sel0_0 = -2.0e-02\nd_direct_sel0_1 = 3.0e-02\n"
            "d_direct_sel1_0 = -1.0e-02\nd_direct_sel1_1 = 5.0e-02\n")
    found = preset.thresholds(text, [("direct", 0), ("direct", 1)])
    assert found["threshold_direct_sel0_v"] == pytest.approx(0.4)
    assert found["threshold_direct_sel1_v"] == pytest.approx(0.4)
    with pytest.raises(spice.SimulationError):
        preset.thresholds(text.replace("d_direct_sel1_1", "d_direct_sel1_x"), [("direct", 1)])


def test_probes_refuse_a_bad_selection_or_current():
    lines, reads = preset.probes([("settled", 1, 10e-6)])
    assert lines.count("peakdet") == 2 and "{1*vdd}" in lines and "iipk0_0 vdd ipk0_0 1e-05" in lines
    assert "d_settled_sel1_1" in reads
    for bad in ([("settled", 2, 10e-6)], [("settled", 0, 0.0)]):
        with pytest.raises(ValueError):
            preset.probes(bad)


def test_path_resistance_is_read_and_refused_when_not_positive():
    assert preset.resistance("preset_ohm = 3.44e+01\n") == pytest.approx(34.4)
    for text in ("preset_ohm = -5\n", "preset_ohm = 0\n", "preset = 34\n"):
        with pytest.raises(spice.SimulationError):
            preset.resistance(text)
