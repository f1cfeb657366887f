import math
from pathlib import Path

import numpy as np
import pytest

from armswing import blocks as blockset
from armswing import trim

PLAN_FILTER = {"r1": 10e3, "c1": 80e-12, "c2": 0.8e-12, "r3": 4e3, "c3": 0.3e-12}


def synthetic(gains, corner="tt", top=None):
    """A block set with straight tuning curves of the given gains (Hz/V), centres 90 MHz apart at vmid 0.9 V, and a pump
    of 10 uA a code step. top, when given, ends band 7's curve at that frequency."""
    vctrl = list(np.linspace(0.35, 1.45, 7))
    tuning = {mode: {band: [vctrl, [4.6e9 + 90e6 * band + gains[band] * (v - 0.9) for v in vctrl]]
                     for band in range(8)} for mode in ("coupled", "direct")}
    if top is not None:
        tuning["coupled"][7] = [vctrl, list(np.linspace(top - 0.06e9, top, 7))]
    grid = [0.3, 0.9, 1.5]
    pump = {"vctrl": grid, "up": {code: [10e-6 * (code + 1)] * 3 for code in range(16)},
            "dn": {code: [10e-6 * (code + 1)] * 3 for code in range(16)}}
    return blockset.Blocks(corner=corner, vdd=1.8, vmid=0.9, tuning=tuning, gate_load=0.4e-12, filter=PLAN_FILTER,
                           pump=pump, tdiv=0.0, amplitude={"coupled": [1.0] * 8, "direct": [0.8] * 8},
                           amp_threshold=[0.3, 0.5], start_ns=100.0,
                           mode_step={"to_coupled": [[0.0, 1e-9], [0.0, 1e6]], "to_direct": [[0.0, 1e-9], [0.0, -1e6]]})


def corners(scales, base=200e6):
    """Five block sets whose gains are base times each scale, in every band."""
    return [synthetic([base * scale] * 8, corner) for corner, scale in zip(trim.CORNERS, scales)]


def prepared(block_sets, points=3):
    return [(blocks, trim.windows(blocks, points)) for blocks in block_sets]


def test_plan_loop_takes_code_13():
    # 140 uA with 200 MHz/V gives the plan's 1.89 MHz, which is the middle of the limits
    row = trim.best_code(prepared(corners([1.0] * 5)), 3)
    assert row["code"] == 13 and row["need"] == 13
    assert row["icp_ua"] == pytest.approx(140.0)
    assert row["bw_low_mhz"] == pytest.approx(1.89, abs=0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_corner_spread_centres_on_its_geometric_middle(order):
    # a spread of 0.8 to 1.25 times 200 MHz/V over the corners keeps code 13, whichever corner holds which end
    scales = [0.8, 0.9, 1.0, 1.12, 1.25][::order]
    row = trim.best_code(prepared(corners(scales)), 3)
    assert row["code"] == 13
    assert math.sqrt(row["bw_low_mhz"] * row["bw_high_mhz"]) == pytest.approx(math.sqrt(1.2 * 3.0), rel=0.05)
    assert row["bw_high_mhz"] / row["bw_low_mhz"] == pytest.approx(1.25 / 0.8, rel=0.1)


def test_one_slow_corner_raises_the_code():
    # one corner at 0.6 times the gain pulls the spread's bottom down, so the code rises above 13
    row = trim.best_code(prepared(corners([1.0, 1.0, 0.6, 1.0, 1.0])), 3)
    assert 14 <= row["code"] <= 15
    assert row["bw_high_mhz"] > 1.89 > row["bw_low_mhz"]


def test_half_the_gain_is_clamped_at_the_top_code():
    # 100 MHz/V needs twice the current, about 280 uA: code 27 past the DAC's top
    row = trim.best_code(prepared(corners([0.5] * 5)), 3)
    assert row["code"] == 15
    assert row["icp_ua"] == pytest.approx(160.0)
    assert 26 <= row["need"] <= 28
    assert row["need_ua"] == pytest.approx(10.0 * (row["need"] + 1))
    assert row["bw_low_mhz"] < 1.2


def test_twice_the_gain_takes_about_half_the_current():
    block_sets = [synthetic([200e6, 400e6, 250e6, 250e6, 250e6, 250e6, 250e6, 250e6], corner)
                  for corner in ("tt", "ss_hot")]
    sets = prepared(block_sets, 5)
    low, high = trim.best_code(sets, 0), trim.best_code(sets, 1)
    assert (low["code"] + 1) / (high["code"] + 1) == pytest.approx(2, rel=0.15)
    for row in (low, high):
        middle = math.sqrt(row["bw_low_mhz"] * row["bw_high_mhz"])
        assert middle == pytest.approx(math.sqrt(1.2 * 3.0), rel=0.07)
        assert row["pm_deg"] > 55


def test_bisection_agrees_with_every_code():
    sets = prepared(corners([0.7, 1.0, 1.3], base=250e6), 3)
    row = trim.best_code(sets, 5)
    distances = [abs(trim.offset(trim.band_cases(sets, 5, code))) for code in range(16)]
    assert row["code"] == int(np.argmin(distances))


def test_extrapolated_current_past_the_top_code():
    pump = synthetic([200e6] * 8).pump
    assert trim.pump_current(pump, 15, 0.9) == pytest.approx(160e-6)
    assert trim.pump_current(pump, 20, 0.9) == pytest.approx(210e-6)
    with pytest.raises(trim.TrimError):
        trim.pump_current(pump, 3, 1.6)


def sloped_pump():
    grid = [0.35, 0.9, 1.45]
    return {"vctrl": grid, "up": {7: [60e-6, 80e-6, 120e-6]}, "dn": {7: [100e-6, 80e-6, 60e-6]}}


def test_range_end_read_at_the_sweep_end_despite_rounding():
    pump = sloped_pump()
    # 1.8 - 0.35 is 1.4500000000000002 in floating point, the end of the working range at 1.8 V
    assert trim.pump_current(pump, 7, 1.8 - 0.35) == pytest.approx(90e-6)
    assert trim.pump_current(pump, 7, 1.45 + 5e-7) == pytest.approx(90e-6)
    assert trim.pump_current(pump, 7, 0.35 - 5e-7) == pytest.approx(80e-6)
    assert trim.pump_current(pump, 7, 0.9) == pytest.approx(80e-6)


@pytest.mark.parametrize("vctrl", [0.35 - 1e-4, 0.35 - 2e-6, 1.45 + 2e-6, 1.45 + 1e-4])
def test_point_past_the_sweep_fails(vctrl):
    with pytest.raises(trim.TrimError, match="outside the pump sweep"):
        trim.pump_current(sloped_pump(), 7, vctrl)


# ends of the DAC

def with_codes(blocks, count, scale=1.0):
    """The block set with a pump of count codes, 10 uA a code step times scale."""
    grid = blocks.pump["vctrl"]
    blocks.pump = {"vctrl": grid, **{side: {code: [scale * 10e-6 * (code + 1)] * len(grid) for code in range(count)}
                                     for side in ("up", "dn")}}
    return blocks


def test_top_code_comes_from_the_pump_table():
    assert trim.top_code(synthetic([200e6] * 8).pump) == 15
    assert trim.top_code(with_codes(synthetic([200e6] * 8), 32).pump) == 31
    pump = with_codes(synthetic([200e6] * 8), 32).pump
    del pump["up"][7]
    with pytest.raises(trim.TrimError, match="codes 0 to n"):
        trim.top_code(pump)
    with pytest.raises(trim.TrimError, match="33 codes"):
        trim.top_code(with_codes(synthetic([200e6] * 8), 33).pump)


def test_32_codes_take_a_band_that_16_codes_clamp():
    # 100 MHz/V needs about 280 uA, code 27: inside a 32-code DAC, past the top of a 16-code one
    wide = trim.best_code(prepared([with_codes(blocks, 32) for blocks in corners([0.5] * 5)]), 3)
    assert 26 <= wide["code"] <= 28 and wide["code"] == wide["need"] and wide["top"] == 31
    assert wide["icp_ua"] == pytest.approx(10.0 * (wide["code"] + 1))
    assert trim.end_code_problem(wide) is None
    narrow = trim.best_code(prepared(corners([0.5] * 5)), 3)
    assert narrow["code"] == 15 and narrow["top"] == 15
    assert trim.end_code_problem(narrow).startswith("band 3: code 15 is the top of the DAC")


@pytest.mark.parametrize("slow", ["ff_cold", "ss_cold"])
def test_top_code_names_the_band_the_slowest_corner_and_bandwidth_low(slow):
    scales = [0.3 if corner == slow else 0.35 for corner in trim.CORNERS]
    row = trim.best_code(prepared([with_codes(blocks, 32) for blocks in corners(scales)]), 6)
    assert row["code"] == 31 and row["need"] > 31
    problem = trim.end_code_problem(row)
    assert problem.startswith(f"band 6: code 31 is the top of the DAC (unclamped code {row['need']},")
    assert f"limit bandwidth_low, {row['bw_low_mhz']:.2f} MHz at {slow} against at least 1.2 MHz" in problem


@pytest.mark.parametrize("fast", ["tt", "ff_hot"])
def test_code_0_names_the_band_the_fastest_corner_and_bandwidth_high(fast):
    scales = [12.0 if corner == fast else 10.0 for corner in trim.CORNERS]
    row = trim.best_code(prepared([with_codes(blocks, 32) for blocks in corners(scales)]), 1)
    assert row["code"] == 0 == row["need"]
    assert trim.end_code_problem(row) == (f"band 1: code 0 is the bottom of the DAC, limit bandwidth_high, "
                                          f"{row['bw_high_mhz']:.2f} MHz at {fast} against at most 3 MHz")


def test_a_table_with_an_end_code_is_refused_for_every_such_band():
    block_sets = [synthetic([200e6] * 6 + [100e6, 4e9], corner) for corner in ("tt", "ss_hot")]
    rows = trim.table(block_sets, points=3)
    assert [row["code"] for row in rows][:6] == [13] * 6
    with pytest.raises(trim.TrimError) as refused:
        trim.check_ends(rows)
    message = str(refused.value)
    assert "band 6: code 15 is the top of the DAC" in message and "bandwidth_low" in message
    assert "band 7: code 0 is the bottom of the DAC" in message and "bandwidth_high" in message
    assert "band 5" not in message
    trim.check_ends(rows[:6])


def test_block_sets_with_different_dacs_are_refused():
    block_sets = [synthetic([200e6] * 8, "tt"), with_codes(synthetic([200e6] * 8, "ss_hot"), 32)]
    with pytest.raises(trim.TrimError, match="disagree on the DAC's top code"):
        trim.table(block_sets, points=3)


@pytest.mark.parametrize("scale, limit, end", [(0.2, "bandwidth_low", "top"), (30.0, "bandwidth_high", "bottom")])
def test_the_shipped_block_set_refuses_an_end_code(scale, limit, end):
    blocks = blockset.load(blockset.TYPICAL)
    assert trim.top_code(blocks.pump) == 31
    for side in ("up", "dn"):
        blocks.pump[side] = {code: [scale * value for value in current] for code, current in blocks.pump[side].items()}
    row = trim.best_code(prepared([blocks]), 4)
    assert row["code"] == (31 if end == "top" else 0)
    problem = trim.end_code_problem(row)
    assert problem.startswith(f"band 4: code {row['code']} is the {end} of the DAC")
    assert f"limit {limit}," in problem and " at tt against " in problem


def test_main_writes_no_table_with_an_end_code(tmp_path, monkeypatch, capsys):
    rows = [{"band": band, "code": 15 if band == 2 else 9, "top": 15, "need": 19, "need_ua": 200.0,
             "bw_low_mhz": 1.0, "bw_high_mhz": 2.0, "low_corner": "ss_hot", "high_corner": "tt", "pm_deg": 60.0,
             "icp_ua": 100.0, "unheld": []} for band in range(8)]
    monkeypatch.setattr(trim, "table", lambda block_sets, points: rows)
    csv_path, svh_path = tmp_path / "table.csv", tmp_path / "table.svh"
    assert trim.main([str(blockset.TYPICAL), "--csv", str(csv_path), "--svh", str(svh_path)]) == 1
    assert "band 2: code 15 is the top of the DAC" in capsys.readouterr().err
    assert not csv_path.exists() and not svh_path.exists()


# packing

CODES = [17, 3, 30, 8, 21, 12, 5, 26]


def rows_of(codes):
    return [{"band": band, "code": code, "icp_ua": 10.0 * (code + 1), "bw_low_mhz": 1.0 + band / 10,
             "bw_high_mhz": 2.5, "pm_deg": 60.0 + band} for band, code in enumerate(codes)]


def test_reset_value_puts_band_0_in_bits_4_to_0():
    assert trim.reset_value([1] + [0] * 7) == 1
    assert trim.reset_value([0, 31] + [0] * 6) == 0x3E0
    assert trim.reset_value([0] * 7 + [16]) == 1 << 39
    assert trim.codes_of(trim.reset_value(CODES)) == CODES


@pytest.mark.parametrize("codes", [[32] + [0] * 7, [-1] + [0] * 7, [0] * 7, [0] * 9, [1.0] * 8])
def test_reset_value_refuses_what_a_5_bit_table_cannot_hold(codes):
    with pytest.raises(trim.TrimError):
        trim.reset_value(codes)


@pytest.mark.parametrize("order", [1, -1])
def test_header_and_table_round_trip(tmp_path, order):
    codes = CODES[::order]
    trim.write_svh(rows_of(codes)[::-1], tmp_path / "trim.svh", "a test")
    trim.write_csv(rows_of(codes), tmp_path / "trim.csv", "a test")
    text = (tmp_path / "trim.svh").read_text()
    assert text.splitlines()[0] == "// generated by a test; do not edit"
    assert f"localparam logic [39:0] ICP_TABLE_RESET = 40'h{trim.reset_value(codes):010x};" in text
    assert trim.read_svh(tmp_path / "trim.svh") == codes
    table = trim.read_csv(tmp_path / "trim.csv")
    assert [table[band]["code"] for band in range(8)] == codes
    assert table[3]["bw_low_mhz"] == pytest.approx(1.3)


def test_header_reads_band_0_from_the_low_bits():
    assert trim.parse_svh("localparam logic [39:0] ICP_TABLE_RESET = 40'h0000000001;") == [1] + [0] * 7
    assert trim.parse_svh("localparam logic [39:0] ICP_TABLE_RESET = 40'h80_0000_0000;") == [0] * 7 + [16]
    assert trim.parse_svh("localparam logic [39:0] ICP_TABLE_RESET = 40'h00000003e0;") == [0, 31] + [0] * 6


@pytest.mark.parametrize("text", [
    "localparam logic [31:0] ICP_TABLE_RESET = 32'h9abccddd;",
    "localparam logic [39:0] ICP_TABLE_RESET = 40'h4a96c635a;",
    "localparam logic [39:0] ICP_TABLE_RESET = 32'h4a96c635ad;",
    "localparam logic [39:0] OTHER = 40'h4a96c635ad;",
    "localparam logic [39:0] ICP_TABLE_RESET = 40'h4a96c635ad;\nlocalparam logic [39:0] ICP_TABLE_RESET = 40'h0;",
    "",
])
def test_a_garbled_or_old_header_fails(text):
    with pytest.raises(trim.TrimError):
        trim.parse_svh(text)


def test_an_unmarked_header_fails(tmp_path):
    path = tmp_path / "trim.svh"
    path.write_text("localparam logic [39:0] ICP_TABLE_RESET = 40'h4a96c635ad;\n")
    with pytest.raises(trim.TrimError, match="generated"):
        trim.read_svh(path)
    with pytest.raises(trim.TrimError, match="does not exist"):
        trim.read_svh(tmp_path / "none.svh")


def test_a_table_code_beyond_5_bits_fails(tmp_path):
    rows = rows_of(CODES)
    rows[4]["code"] = 32
    trim.write_csv(rows, tmp_path / "trim.csv", "a test")
    with pytest.raises(trim.TrimError, match="band 4 or code 32"):
        trim.read_csv(tmp_path / "trim.csv")


def test_committed_header_agrees_with_the_committed_table():
    codes = trim.read_svh()
    table = trim.read_csv()
    assert codes == [table[band]["code"] for band in range(8)]
    made_by = trim.SVH.read_text().splitlines()[0].removeprefix("// ")
    assert trim.CSV.read_text().splitlines()[0] == f"# {made_by}"
