"""pll_ctrl around the time-stepped loop model in cocotb on Icarus, and its reset test."""

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from armswing import blocks as blockset
from armswing import spice

ROOT = spice.ROOT
RTL = ROOT / "rtl"
TB = ROOT / "tb"
BLOCKS = ROOT / "data" / "blocks_tt.json"

CASES = ("lock_at_5000_mhz", "lock_at_4843_mhz", "target_just_above_band_vmid", "target_above_band_7",
         "target_below_band_0", "coupled_swing_short", "direct_swing_short", "direct_start_at_820_ns",
         "direct_start_too_late", "slip_and_recover", "two_slips_far_apart", "slips_again_within_256_windows",
         "frequency_drift_in_lock", "locked_mode_switch", "locked_switch_to_short_coupled",
         "mode_request_during_search", "band_7_top_half_count_short", "band_7_top_two_counts_short", "register_block",
         "band_and_icp_override")


class BenchError(RuntimeError):
    pass


def reset_figures(text):
    """reset_checks and reset_unknowns from the reset test's log; the run must have finished."""
    if "reset test finished" not in text:
        raise BenchError("the reset test did not finish")
    found = {}
    for name in ("reset_checks", "reset_unknowns"):
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"the reset test printed {name} {len(values)} times")
        found[name] = int(values[0])
    if found["reset_checks"] < 1:
        raise BenchError("the reset test made no check")
    return found


def case_results(text, cases=CASES):
    """Failure message (or None for a pass) of every case, from cocotb's xUnit results."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"the results are not XML: {error}") from None
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("a result has no case name")
        if name in results:
            raise BenchError(f"case {name} appears twice")
        bad = [child for child in case if child.tag in ("failure", "error", "skipped")]
        results[name] = (bad[0].get("message") or bad[0].tag) if bad else None
    missing = [name for name in cases if name not in results]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    unknown = sorted(set(results) - set(cases))
    if unknown:
        raise BenchError(f"results for cases not asked for: {', '.join(unknown)}")
    return {name: results[name] for name in cases}


def reset_test(place):
    binary = place / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(binary), str(RTL / "pll_ctrl.sv"),
                            str(TB / "pll_ctrl_reset_tb.sv")], capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    (place / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test exited with {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown output bit"):
            print(line, file=sys.stderr)
    return reset_figures(run.stdout)


def closed_loop(place, blocks_path):
    from cocotb_tools.runner import get_runner

    for path in (str(TB), str(ROOT / "model")):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ["ARMSWING_BLOCKS"] = str(blocks_path)
    runner = get_runner("icarus")
    build = place / "cocotb"
    results = place / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.build(sources=[RTL / "pll_ctrl.sv"], includes=[RTL], hdl_toplevel="pll_ctrl", build_dir=build,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=place / "build.log")
        runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", testcase=list(CASES), seed=1,
                    build_dir=build, test_dir=build, results_xml=str(results), log_file=place / "cocotb.log")
    except (Exception, SystemExit) as error:
        raise BenchError(f"cocotb did not run ({error}); see {place}") from None
    if not results.is_file():
        raise BenchError(f"cocotb wrote no results; see {place / 'cocotb.log'}")
    return case_results(results.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", type=Path, default=BLOCKS, help="block set of the loop model")
    arguments = parser.parse_args(argv)
    place = spice.folder() / "logic"
    place.mkdir(parents=True, exist_ok=True)
    try:
        blockset.load(arguments.blocks)
        reset = reset_test(place)
        results = closed_loop(place, arguments.blocks.resolve())
    except (BenchError, blockset.BlocksError, OSError, subprocess.SubprocessError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, failure in results.items():
        print(f"case {name}: {'passed' if failure is None else 'FAILED, ' + failure}")
    spice.say("failures", sum(failure is not None for failure in results.values()))
    spice.say("cases", len(results))
    spice.say("reset_unknowns", reset["reset_unknowns"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
