import math

import cocotb
import numpy as np

from pll_ctrl_bench import (AUTO_RECAL, BAND, BAND_OVERRIDE, COUNT_HIGH, COUNT_LOW, CTRL, ENABLE, FAIL, ICP,
                            ICP_OVERRIDE, MARGIN, MODE_COUPLED, MODE_DIRECT, N32, RESTART, SEARCH, STATUS, TABLE,
                            TARGET, TRACK, WINDOW, Bench, load_blocks, scaled, trim_table, vmid_counts, window_count)

START_CYCLES = 6000
SEARCH_CYCLES = 2600
PHASE_LIMIT = 30e-12


def expected_bands(blocks, n, mode="coupled"):
    """Bands the search may pick: the nearest, and any other within one count of it."""
    distance = abs(vmid_counts(blocks, n, mode) - TARGET)
    return {band for band in range(8) if distance[band] <= distance.min() + 1}


def band_top(bench, band, mode="coupled"):
    """Frequency at the vctrl where the pump's up current of the band's trim code runs out."""
    grid, up, _, _ = bench.loop.currents(trim_table()[band])
    spent = np.flatnonzero(up <= 0)
    vctrl = grid[spent[0]] if spent.size else grid[-1]
    return float(np.interp(vctrl, *bench.blocks.tuning[mode][band]))


def relock_time(bench, since):
    """Time from since until the phase error stays within 30 ps for 20 reference cycles, or None."""
    errors = [(time, error) for time, error in bench.loop.errors if time >= since]
    run = 0
    for index, (time, error) in enumerate(errors):
        run = run + 1 if abs(error) <= PHASE_LIMIT else 0
        if run == 20:
            return errors[index - 19][0] - since
    return None


async def started(dut, blocks, control=ENABLE | N32, before=()):
    bench = Bench(dut, blocks)
    await bench.start()
    for addr, data in before:
        bench.write(addr, data)
    bench.write(CTRL, control)
    return bench


async def locked(bench, n=32, mode="coupled"):
    """Run to lock and one window on, checking the settled loop."""
    bench.check(await bench.run(START_CYCLES, lambda out: out["lock"]), "no lock")
    await bench.run(WINDOW)
    out = bench.last()
    bench.check(out["lock"] and out["state"] == TRACK, "lock not held a window after it asserted")
    bench.check(out["band"] in expected_bands(bench.blocks, n, mode),
                f"band {out['band']} chosen, {sorted(expected_bands(bench.blocks, n, mode))} expected")
    bench.check(out["icp"] == trim_table()[out["band"]], f"icp {out['icp']} in band {out['band']}")
    bench.check(abs(out["phase_error"]) <= PHASE_LIMIT, f"phase error {out['phase_error'] * 1e12:.1f} ps in lock")
    return out


def flags(out):
    return {name: out[name] for name in ("lol_sticky", "cal_fail", "fallback", "start_fail") if out[name]}


# start-up and lock

async def start_and_lock(dut, n):
    bench = await started(dut, load_blocks(), ENABLE | (N32 if n == 32 else 0))
    out = await locked(bench, n)
    bench.check(out["mode"] == 1 and out["n_sel"] == (n == 32), "not in coupled mode at the asked N")
    bench.check(not flags(out), f"flags {flags(out)} raised")
    count = await bench.read(COUNT_LOW) + 256 * await bench.read(COUNT_HIGH)
    bench.check(abs(count - TARGET) <= 1, f"COUNT reads {count} in lock")
    bench.finish()


@cocotb.test()
async def lock_at_5000_mhz(dut):
    await start_and_lock(dut, 32)


@cocotb.test()
async def lock_at_4843_mhz(dut):
    await start_and_lock(dut, 31)


@cocotb.test()
async def target_just_above_band_vmid(dut):
    blocks = load_blocks()
    counts = vmid_counts(blocks)
    nearest = int(np.argmin(abs(counts - TARGET)))
    blocks = scaled(blocks, (TARGET - 1) / counts[nearest])
    bench = await started(dut, blocks)
    out = await locked(bench)
    bench.check(out["band"] == nearest, f"band {out['band']} chosen, {nearest} expected")
    bench.check(out["vctrl"] > blocks.vmid, f"vctrl {out['vctrl']:.3f} V, not above vmid")
    bench.finish()


# out of range

async def out_of_range(dut, band, count):
    blocks = load_blocks()
    blocks = scaled(blocks, count / vmid_counts(blocks)[band])
    bench = await started(dut, blocks)
    await bench.run(SEARCH_CYCLES, lambda out: out["state"] == FAIL)
    out = bench.last()
    bench.check(out["cal_fail"] and out["state"] == FAIL, f"no cal_fail (state {out['state']})")
    bench.check(not bench.ever("lock"), "lock asserted")
    bench.check(not out["cp_en"] and out["preset"], "pump left running after cal_fail")
    bench.finish()


@cocotb.test()
async def target_above_band_7(dut):
    await out_of_range(dut, 7, TARGET - 4 - 6)


@cocotb.test()
async def target_below_band_0(dut):
    await out_of_range(dut, 0, TARGET + 4 + 6)


# amplitude checks

@cocotb.test()
async def coupled_swing_short(dut):
    blocks = load_blocks()
    blocks.amplitude["coupled"] = [0.85 * blocks.amp_threshold[1]] * 8
    bench = await started(dut, blocks)
    out = await locked(bench, mode="direct")
    bench.check(out["mode"] == 0 and out["fallback"], "no fallback to direct mode")
    bench.check(not out["start_fail"] and not out["cal_fail"], f"flags {flags(out)} raised")
    bench.finish()


async def direct_start(dut, change, fails):
    blocks = load_blocks()
    change(blocks)
    bench = await started(dut, blocks)
    await bench.run(500, lambda out: out["state"] in (SEARCH, FAIL))
    out = bench.last()
    if fails:
        bench.check(out["start_fail"] and out["state"] == FAIL, f"no start_fail (state {out['state']})")
        bench.check(not out["vco_en"], "oscillator left enabled after start_fail")
        bench.check(not any(entry["mode"] for entry in bench.trace), "coupled mode tried after a failed start")
    else:
        bench.check(out["state"] == SEARCH and out["mode"] == 1 and not flags(out),
                    f"state {out['state']}, mode {out['mode']}, flags {flags(out)} at the search")
    bench.finish()


@cocotb.test()
async def direct_swing_short(dut):
    def change(blocks):
        blocks.amplitude["direct"][3] = 0.85 * blocks.amp_threshold[0]
    await direct_start(dut, change, fails=True)


@cocotb.test()
async def direct_start_at_820_ns(dut):
    def change(blocks):
        blocks.start_ns = 820.0
    await direct_start(dut, change, fails=False)


@cocotb.test()
async def direct_start_too_late(dut):
    def change(blocks):
        blocks.start_ns = 1700.0
    await direct_start(dut, change, fails=True)


# in lock

async def slip(bench, windows=8):
    """A 300 MHz oscillator offset for 1 us in lock, and the run until lock returns; the trace from the slip."""
    mark = len(bench.trace)
    kick = bench.last()["time"]
    bench.loop.offset = lambda time: 300e6 if kick <= time < kick + 1e-6 else 0.0
    bench.check(await bench.run(4 * WINDOW, lambda out: not out["lock"]), "no loss of lock after the slip")
    bench.check(await bench.run(windows * WINDOW, lambda out: out["lock"] or out["state"] == FAIL),
                "neither lock nor cal_fail after the slip")
    return bench.trace[mark:]


@cocotb.test()
async def slip_and_recover(dut):
    bench = await started(dut, load_blocks())
    before = await locked(bench)
    await slip(bench)
    out = bench.last()
    bench.check(out["lol_sticky"] and not out["cal_fail"], f"flags {flags(out)} after recovery")
    bench.check(out["band"] == before["band"] and out["state"] == TRACK, "band or state changed by the slip")
    bench.finish()


async def recalibrated(bench, band):
    """A slip with auto_recal, which must end in lock after a search that returns to the band."""
    after = await slip(bench, windows=SEARCH_CYCLES // WINDOW + 8)
    out = bench.last()
    bench.check(any(entry["state"] == SEARCH for entry in after), "no search after the slip")
    bench.check(out["lock"] and out["state"] == TRACK and not out["cal_fail"],
                f"state {out['state']}, lock {out['lock']}, flags {flags(out)} after the slip")
    bench.check(out["band"] == band, f"band {out['band']} after the search, {band} before")
    bench.check(int(bench.dut.recal_same.value) == 1, "recal_same not set by a search that kept the band")


@cocotb.test()
async def two_slips_far_apart(dut):
    bench = await started(dut, load_blocks(), ENABLE | N32 | AUTO_RECAL)
    band = (await locked(bench))["band"]
    await recalibrated(bench, band)
    bench.check(await bench.hold(260), "lock not held for 260 windows")
    bench.check(int(dut.recal_same.value) == 0, "recal_same still set after 260 windows of lock")
    await recalibrated(bench, band)
    bench.finish()


@cocotb.test()
async def slips_again_within_256_windows(dut):
    bench = await started(dut, load_blocks(), ENABLE | N32 | AUTO_RECAL)
    band = (await locked(bench))["band"]
    await recalibrated(bench, band)
    bench.check(await bench.hold(240), "lock not held for 240 windows")
    bench.check(int(dut.recal_same.value) == 1, "recal_same cleared within 240 windows of lock")
    after = await slip(bench)
    out = bench.last()
    bench.check(out["cal_fail"] and out["state"] == FAIL, f"no cal_fail (state {out['state']}, lock {out['lock']})")
    bench.check(not any(entry["state"] == SEARCH for entry in after), "a search after the second slip")
    bench.check(not out["cp_en"] and out["preset"], "pump left running after cal_fail")
    bench.finish()


@cocotb.test()
async def frequency_drift_in_lock(dut):
    bench = await started(dut, load_blocks())
    await locked(bench)
    start = bench.last()["time"]
    bench.loop.offset = lambda time: -40e6 * min(max(time - start, 0.0) / 20e-6, 1.0)
    mark = len(bench.trace)
    await bench.run(int(20e-6 / 12.8e-9) + 2 * WINDOW)
    out = bench.last()
    bench.check(all(entry["lock"] for entry in bench.trace[mark:]), "lock dropped during the drift")
    bench.check(not out["lol_sticky"], "loss of lock flagged during the drift")
    bench.check(abs(out["phase_error"]) <= PHASE_LIMIT, f"phase error {out['phase_error'] * 1e12:.1f} ps")
    bench.finish()


async def switch(bench, control, windows=3):
    mark = len(bench.trace)
    bench.write(CTRL, control)
    since = bench.last()["time"]
    await bench.run(windows * WINDOW)
    relock = relock_time(bench, since)
    bench.dut._log.info("relock after the switch: %s", "none" if relock is None else f"{relock * 1e6:.2f} us")
    bench.check(all(entry["lock"] for entry in bench.trace[mark:]), "lock dropped through the mode switch")
    return bench.last()


@cocotb.test()
async def locked_mode_switch(dut):
    bench = await started(dut, load_blocks())
    await locked(bench)
    out = await switch(bench, ENABLE | N32 | MODE_DIRECT)
    bench.check(out["mode"] == 0 and not flags(out), f"mode {out['mode']}, flags {flags(out)} after the switch")
    out = await switch(bench, ENABLE | N32 | MODE_COUPLED)
    bench.check(out["mode"] == 1 and not flags(out), f"mode {out['mode']}, flags {flags(out)} after switching back")
    bench.finish()


@cocotb.test()
async def locked_switch_to_short_coupled(dut):
    blocks = load_blocks()
    blocks.amplitude["coupled"] = [0.85 * blocks.amp_threshold[1]] * 8
    bench = await started(dut, blocks, ENABLE | N32 | MODE_DIRECT)
    await locked(bench, mode="direct")
    bench.check(not any(entry["mode"] for entry in bench.trace), "coupled mode tried in a direct start")
    out = await switch(bench, ENABLE | N32 | MODE_COUPLED)
    bench.check(any(entry["mode"] for entry in bench.trace), "no switch to coupled mode")
    bench.check(out["mode"] == 0 and out["fallback"], "short coupled swing accepted")
    bench.finish()


@cocotb.test()
async def mode_request_during_search(dut):
    bench = await started(dut, load_blocks())
    bench.check(await bench.run(SEARCH_CYCLES, lambda out: out["state"] == SEARCH), "no search")
    await bench.run(WINDOW)
    bench.write(CTRL, ENABLE | N32 | MODE_DIRECT)
    await locked(bench)
    await bench.run(3 * WINDOW)
    out = bench.last()
    search = [entry["mode"] for entry in bench.trace if entry["state"] == SEARCH]
    bench.check(set(search) == {1}, "search not held in coupled mode")
    bench.check(out["mode"] == 0 and out["lock"] and not flags(out),
                f"mode {out['mode']}, lock {out['lock']}, flags {flags(out)} after the search")
    bench.finish()


# pinned at the top of band 7

async def band_7_short(dut, counts):
    blocks = load_blocks()
    probe = Bench(dut, blocks)
    blocks = scaled(blocks, (TARGET - counts) / window_count(band_top(probe, 7), 32))
    # raise MARGIN so that the target passes the search and reaches the lock detector
    margin = min(255, math.ceil(TARGET - vmid_counts(blocks)[7]) + 4)
    bench = await started(dut, blocks, ENABLE | N32 | AUTO_RECAL, before=[(MARGIN, margin)])
    await bench.run(2 * SEARCH_CYCLES + 40 * WINDOW, lambda out: out["state"] == FAIL)
    out = bench.last()
    bench.check(out["cal_fail"] and out["state"] == FAIL, f"no cal_fail (state {out['state']}, lock {out['lock']})")
    bench.check(all(entry["band"] == 7 for entry in bench.trace if entry["state"] == TRACK), "band other than 7")
    return bench


@cocotb.test()
async def band_7_top_half_count_short(dut):
    bench = await band_7_short(dut, 0.5)
    bench.check(bench.last()["lol_sticky"], "the slipping loop never lost lock")
    bench.finish()


@cocotb.test()
async def band_7_top_two_counts_short(dut):
    bench = await band_7_short(dut, 2.0)
    bench.check(not bench.ever("lock"), "lock asserted while the loop slips")
    bench.finish()


# registers

@cocotb.test()
async def register_block(dut):
    bench = Bench(dut, load_blocks())
    await bench.start()
    table = trim_table()
    resets = {CTRL: N32, BAND: 3, ICP: table[3], MARGIN: 4, STATUS: 0, 0x7: 0}
    resets.update({TABLE + band: table[band] for band in range(8)})
    for addr, value in resets.items():
        found = await bench.read(addr)
        bench.check(found == value, f"address {addr:#x} resets to {found:#04x}, not {value:#04x}")

    # the table keeps bits 4:0 of each write
    written = {MARGIN: (0xA5, 0xA5), TABLE: (0xF5, 0x15), TABLE + 2: (0x0B, 0x0B), TABLE + 4: (0x1E, 0x1E),
               TABLE + 7: (0x11, 0x11), CTRL: (N32 | AUTO_RECAL | MODE_COUPLED, N32 | AUTO_RECAL | MODE_COUPLED)}
    for addr, (value, _) in written.items():
        bench.write(addr, value)
    await bench.run(len(written) + 1)
    for addr, (value, kept) in written.items():
        found = await bench.read(addr)
        bench.check(found == kept, f"address {addr:#x} reads {found:#04x} after writing {value:#04x}")
    bench.check(await bench.read(TABLE + 3) == table[3], "band 3's entry moved with a write to another band")
    bench.check(bench.last()["icp"] == table[3], "icp moved with a table entry of another band")

    bench.write(TABLE + 3, 22)
    await bench.run(3)
    bench.check(bench.last()["icp"] == 22, f"icp {bench.last()['icp']} after writing 22 to band 3's entry")

    bench.write(ICP, ICP_OVERRIDE | 19)
    await bench.run(3)
    bench.check(bench.last()["icp"] == 19, "icp override not applied")
    bench.check(await bench.read(ICP) == ICP_OVERRIDE | 19, "icp override does not read back")
    bench.write(ICP, 0x17)
    await bench.run(3)
    bench.check(bench.last()["icp"] == 22, "icp forced without the override bit")
    bench.check(await bench.read(ICP) == 22, "ICP does not read back the table's code without the override")
    bench.write(CTRL, N32 | RESTART)
    await bench.run(2)
    bench.check(await bench.read(CTRL) == N32, "restart does not read back as 0")
    bench.finish()


@cocotb.test()
async def band_and_icp_override(dut):
    blocks = load_blocks()
    nearest = int(np.argmin(abs(vmid_counts(blocks) - TARGET)))
    bench = await started(dut, blocks, before=[(BAND, BAND_OVERRIDE | nearest), (ICP, ICP_OVERRIDE | 9)])
    bench.check(await bench.run(START_CYCLES, lambda out: out["lock"]), "no lock")
    out = bench.last()
    bench.check(out["band"] == nearest and out["icp"] == 9, f"band {out['band']}, icp {out['icp']} in lock")
    search = sum(entry["state"] == SEARCH for entry in bench.trace)
    bench.check(search <= 1, f"{search} cycles in SEARCH with the band overridden")
    bench.finish()
