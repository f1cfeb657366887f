"""Pump code for each band from the block sets of the five corners, written as a CSV table and as pll_ctrl's reset
value."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks as blockset
from . import loop_model

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
BLOCKS = tuple(ROOT / "data" / f"blocks_{corner}.json" for corner in CORNERS)
CSV = ROOT / "data" / "trim_table.csv"
SVH = ROOT / "rtl" / "pll_ctrl_trim.svh"
SETTINGS = (31, 32)
BANDS = 8
FIELD_BITS = 5
STEP = 10e-6
REACH = 63
LIMITS = (1.2e6, 3.0e6)
# a point this close to an end of the pump sweep is read at that end, so that rounding of the range ends passes
GRID_ROUNDING = 1e-6
COLUMNS = ("band", "code", "icp_ua", "bw_low_mhz", "bw_high_mhz", "pm_deg")


class TrimError(ValueError):
    pass


def working_range(vdd):
    return 0.35, vdd - 0.35


def top_code(pump):
    """The DAC's top code, from the codes of a block set's pump table, which must run from 0 without a gap."""
    codes = sorted(pump["up"])
    if not codes or codes != list(range(len(codes))) or sorted(pump["dn"]) != codes:
        raise TrimError(f"the pump table must hold codes 0 to n on both sides, not up {codes} and dn "
                        f"{sorted(pump['dn'])}")
    if len(codes) > 2 ** FIELD_BITS:
        raise TrimError(f"the pump table holds {len(codes)} codes, more than the {FIELD_BITS}-bit table field takes")
    return codes[-1]


def pump_current(pump, code, vctrl):
    """Mean of the up and dn currents (A) of one code at vctrl. A code past the table's highest code is extrapolated
    from it at STEP a code, to show what a band would need."""
    grid = np.asarray(pump["vctrl"], float)
    if not grid[0] - GRID_ROUNDING <= vctrl <= grid[-1] + GRID_ROUNDING:
        raise TrimError(f"{vctrl:.6g} V lies outside the pump sweep, {grid[0]:.6g} to {grid[-1]:.6g} V")
    vctrl = min(max(vctrl, grid[0]), grid[-1])
    top = min(code, max(pump["up"]))
    current = 0.5 * (np.interp(vctrl, grid, pump["up"][top]) + np.interp(vctrl, grid, pump["dn"][top]))
    current += STEP * (code - top)
    if not current > 0:
        raise TrimError(f"code {code} gives no pump current at {vctrl:g} V")
    return float(current)


def windows(blocks, points=loop_model.LOCK_POINTS):
    return loop_model.band_windows(blocks.tuning["coupled"], blocks.vmid, working_range(blocks.vdd), count=points)


def band_cases(sets, band, code):
    """Bandwidth and margin at every lock point of a band at every corner, both settings; sets holds (blocks, windows)
    pairs. Points where the tuning curve has no gain are left out, since no pump code can help there."""
    return np.array([case[1:] for case in corner_cases(sets, band, code)])


def corner_cases(sets, band, code):
    """(corner, bandwidth, margin) of every case of band_cases, in the same order."""
    cases = []
    for blocks, found in sets:
        vctrl, frequency = blocks.tuning["coupled"][band]
        for point in found[band]["points"]:
            try:
                kvco = loop_model.local_kvco(vctrl, frequency, point["vctrl"])
            except loop_model.NoGainError:
                continue
            for n in SETTINGS:
                model = loop_model.LinearLoop(pump_current(blocks.pump, code, point["vctrl"]), kvco, n, blocks.filter,
                                              blocks.gate_load, blocks.fref, blocks.tdiv)
                cases.append((blocks.corner, model.bandwidth(), model.phase_margin()))
    if not cases:
        raise TrimError(f"band {band} has no gain at any lock point")
    return cases


def offset(cases):
    """Middle of the bandwidth spread against the middle of the limits, both on a log scale."""
    bandwidths = cases[:, 0]
    return 0.5 * (math.log(bandwidths.min()) + math.log(bandwidths.max())) - 0.5 * sum(map(math.log, LIMITS))


def best_code(sets, band):
    """The code whose bandwidth spread over every corner's lock points sits nearest the middle of the limits.

    The search runs past the DAC's top to REACH on extrapolated currents, and the row takes the nearest code the DAC
    has. The spread's middle rises with the code, so a bisection finds the nearest code.
    """
    top = top_code(sets[0][0].pump)
    found = {}

    def at(code):
        if code not in found:
            found[code] = band_cases(sets, band, code)
        return offset(found[code])

    low, high = 0, REACH
    if at(low) >= 0:
        need = low
    elif at(high) <= 0:
        need = high
    else:
        while high - low > 1:
            middle = (low + high) // 2
            if at(middle) < 0:
                low = middle
            else:
                high = middle
        need = low if abs(at(low)) <= abs(at(high)) else high
    code = min(need, top)
    cases = corner_cases(sets, band, code)
    lowest = min(cases, key=lambda case: case[1])
    highest = max(cases, key=lambda case: case[1])
    blocks = sets[0][0]
    return {"band": band, "code": code, "icp_ua": pump_current(blocks.pump, code, blocks.vmid) * 1e6,
            "bw_low_mhz": lowest[1] / 1e6, "bw_high_mhz": highest[1] / 1e6,
            "pm_deg": min(case[2] for case in cases), "need": need,
            "need_ua": pump_current(blocks.pump, need, blocks.vmid) * 1e6, "top": top,
            "low_corner": lowest[0], "high_corner": highest[0]}


def end_code_problem(row):
    """Why a row whose code sits at either end of the DAC cannot be shipped, or None for a code inside it.

    At the top code the band asks for more current, so bandwidth_low is the limit it is short of, and at code 0
    bandwidth_high. The corner named is the one with the worst bandwidth on that side.
    """
    if 0 < row["code"] < row["top"]:
        return None
    if row["code"] == row["top"]:
        where = f"code {row['code']} is the top of the DAC (unclamped code {row['need']}" \
                f"{' or more' if row['need'] == REACH else ''}, {row['need_ua']:.0f} uA at vmid)"
        limit = f"bandwidth_low, {row['bw_low_mhz']:.2f} MHz at {row['low_corner']} against at least " \
                f"{LIMITS[0] / 1e6:g} MHz"
    else:
        where = "code 0 is the bottom of the DAC"
        limit = f"bandwidth_high, {row['bw_high_mhz']:.2f} MHz at {row['high_corner']} against at most " \
                f"{LIMITS[1] / 1e6:g} MHz"
    return f"band {row['band']}: {where}, limit {limit}"


def unheld(sets, band):
    """(corner, target) of every lock point past the band's working range."""
    return [(blocks.corner, point["target"]) for blocks, found in sets for point in found[band]["points"]
            if not point["held"]]


def table(block_sets, points=loop_model.LOCK_POINTS):
    """Rows of the trim table over the given block sets; the first one's vmid gives icp_ua."""
    corners = [blocks.corner for blocks in block_sets]
    if not corners or len(set(corners)) != len(corners):
        raise TrimError(f"the block sets must be of distinct corners, not {corners}")
    tops = {blocks.corner: top_code(blocks.pump) for blocks in block_sets}
    if len(set(tops.values())) != 1:
        raise TrimError(f"the block sets disagree on the DAC's top code: {tops}")
    sets = [(blocks, windows(blocks, points)) for blocks in block_sets]
    return [{**best_code(sets, band), "unheld": unheld(sets, band)} for band in range(BANDS)]


def check_ends(rows):
    """Refuse a table with a code at either end of the DAC, naming every such band."""
    problems = [problem for problem in map(end_code_problem, rows) if problem]
    if problems:
        raise TrimError("no table written; " + "; ".join(problems))


# files

def reset_value(codes):
    """ICP_TABLE_RESET: band 0's code in bits 4:0, band 7's in bits 39:35."""
    codes = list(codes)
    if len(codes) != BANDS or any(not isinstance(code, int) or code not in range(2 ** FIELD_BITS) for code in codes):
        raise TrimError(f"a trim table holds {BANDS} codes from 0 to {2 ** FIELD_BITS - 1}, not {codes!r}")
    return sum(code << (FIELD_BITS * band) for band, code in enumerate(codes))


def codes_of(value):
    return [(value >> (FIELD_BITS * band)) & (2 ** FIELD_BITS - 1) for band in range(BANDS)]


def generator(paths):
    names = ", ".join(_relative(path) for path in paths)
    return f"python3 -m armswing.trim (make trim) from {names}"


def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_csv(rows, path=CSV, made_by="python3 -m armswing.trim"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.write(f"# generated by {made_by}; do not edit\n")
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["band"], row["code"]] + [f"{row[key]:.4g}" for key in COLUMNS[2:]])


def read_csv(path=CSV):
    """Rows of a trim table by band; a missing, short or garbled table raises."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise TrimError(f"{path} does not say that it is generated")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise TrimError(f"{path} does not hold the columns {', '.join(COLUMNS)}")
    found = {}
    for row in rows:
        try:
            band, code = int(row["band"]), int(row["code"])
            values = {key: float(row[key]) for key in COLUMNS[2:]}
        except (TypeError, ValueError):
            raise TrimError(f"{path}: unreadable row {row}") from None
        if band in found or band not in range(BANDS) or code not in range(2 ** FIELD_BITS):
            raise TrimError(f"{path}: band {band} or code {code} is out of range or repeated")
        if not all(math.isfinite(value) for value in values.values()):
            raise TrimError(f"{path}: band {band} holds a value that is not finite")
        found[band] = {"band": band, "code": code, **values}
    if set(found) != set(range(BANDS)):
        raise TrimError(f"{path} lacks bands {sorted(set(range(BANDS)) - set(found))}")
    return found


def write_svh(rows, path=SVH, made_by="python3 -m armswing.trim"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    codes = [row["code"] for row in sorted(rows, key=lambda row: row["band"])]
    bits = BANDS * FIELD_BITS
    path.write_text(f"// generated by {made_by}; do not edit\n"
                    f"// pump code by band, band 0 in bits {FIELD_BITS - 1}:0: {' '.join(str(code) for code in codes)}\n"
                    f"localparam logic [{bits - 1}:0] ICP_TABLE_RESET = {bits}'h{reset_value(codes):0{bits // 4}x};\n")


def read_svh(path=SVH):
    """The eight codes held in ICP_TABLE_RESET."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path} does not exist")
    text = path.read_text()
    if not text.startswith("// generated by"):
        raise TrimError(f"{path} does not say that it is generated")
    try:
        return parse_svh(text)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None


def parse_svh(text):
    bits = BANDS * FIELD_BITS
    found = re.findall(rf"localparam\s+logic\s*\[(\d+):0\]\s*ICP_TABLE_RESET\s*=\s*(\d+)'h([0-9a-fA-F_]+)\s*;", text)
    if len(found) != 1:
        raise TrimError("the header does not hold one ICP_TABLE_RESET")
    top, width, digits = found[0]
    digits = digits.replace("_", "")
    if int(top) != bits - 1 or int(width) != bits or len(digits) != bits // 4:
        raise TrimError(f"ICP_TABLE_RESET is [{top}:0] of {width}'h{digits}, not {bits} bits")
    return codes_of(int(digits, 16))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m armswing.trim")
    parser.add_argument("blocks", nargs="*", default=[str(path) for path in BLOCKS])
    parser.add_argument("--csv", default=str(CSV))
    parser.add_argument("--svh", default=str(SVH))
    parser.add_argument("--points", type=int, default=loop_model.LOCK_POINTS, help="lock points in each band's window")
    arguments = parser.parse_args(argv)
    try:
        rows = table([blockset.load(path) for path in arguments.blocks], arguments.points)
        check_ends(rows)
        made_by = generator(arguments.blocks)
        write_csv(rows, arguments.csv, made_by)
        write_svh(rows, arguments.svh, made_by)
    except (blockset.BlocksError, loop_model.ModelError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"band {row['band']}: code {row['code']}, {row['icp_ua']:.1f} uA at vmid, "
              f"{row['bw_low_mhz']:.2f} to {row['bw_high_mhz']:.2f} MHz, margin {row['pm_deg']:.1f} deg")
        for corner, target in row["unheld"]:
            print(f"band {row['band']}: at {corner} the band cannot reach {target / 1e9:.4f} GHz inside the working "
                  f"range")
    return 0


if __name__ == "__main__":
    sys.exit(main())
