import copy
import os
from pathlib import Path

import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, FallingEdge, Timer

from armswing import blocks as blockset
from armswing import stepped
from armswing import trim

ROOT = Path(__file__).resolve().parents[1]

CLOCK_PS = 12800
FB_PS = 6400
LEAD_PS = 1000
WINDOW = 256
TARGET = 512

CTRL, BAND, ICP, MARGIN, STATUS, COUNT_LOW, COUNT_HIGH, TABLE = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5, 0x6, 0x8
ENABLE, N32, AUTO_RECAL, RESTART = 0x01, 0x02, 0x04, 0x08
BAND_OVERRIDE, ICP_OVERRIDE = 0x08, 0x20
MODE_AUTO, MODE_DIRECT, MODE_COUPLED = 0x00, 0x10, 0x20

IDLE, BIAS, DIRECT, COUPLED, SEARCH, TRIM, TRACK, FAIL = range(8)

OUTPUTS = ("band", "mode", "icp", "n_sel", "cp_en", "preset", "vco_en", "bias_en", "amp_sel", "pk_clr",
           "lock", "lol_sticky", "cal_fail", "fallback", "start_fail", "state")

GATE_SETTLE = 200e-9
DETECTOR_RECOVERY = 100e-9


def load_blocks():
    path = os.environ.get("ARMSWING_BLOCKS")
    if not path:
        raise RuntimeError("ARMSWING_BLOCKS names no block set")
    return blockset.load(path)


def trim_table():
    """Reset pump codes by band, from the generated header."""
    return trim.read_svh(ROOT / "rtl" / "pll_ctrl_trim.svh")


def window_count(frequency, n):
    return frequency / n * WINDOW * CLOCK_PS * 1e-12


def vmid_counts(blocks, n=32, mode="coupled"):
    return np.array([window_count(np.interp(blocks.vmid, *blocks.tuning[mode][band]), n) for band in range(8)])


def scaled(blocks, factor):
    """A copy with every tuning curve's frequencies multiplied by factor."""
    changed = copy.deepcopy(blocks)
    for curves in changed.tuning.values():
        for band, (vctrl, frequency) in curves.items():
            curves[band] = [vctrl, [value * factor for value in frequency]]
    return changed


class Loop(stepped.Loop):
    """The stepped loop with an added oscillator frequency offset (Hz) against time, for slips and drift."""

    offset = None

    def _frequency(self, vctrl, time):
        value = super()._frequency(vctrl, time)
        if value and self.offset is not None:
            value += self.offset(time)
        return value


class Detector:
    """amp_ok from the modelled amplitude.

    The held peak follows the tank from the release of pk_clr, and for 200 ns after a mode change the tank
    still swings at the old mode's amplitude. For 100 ns after release amp_ok is driven to the opposite of
    its settled value, so that a controller reading it early takes the wrong decision.
    """

    def __init__(self, blocks):
        self.blocks = blocks
        self.started = None
        self.changed = -1.0
        self.old_mode = None
        self.mode = None
        self.released = None
        self.held = 0.0

    def amplitude(self, time, mode, band):
        if self.started is None or time < self.started + self.blocks.start_ns * 1e-9:
            return 0.0
        if self.old_mode is not None and time < self.changed + GATE_SETTLE:
            mode = self.old_mode
        return self.blocks.amplitude["coupled" if mode else "direct"][band]

    def update(self, time, out):
        running = out["vco_en"] and out["bias_en"]
        if not running:
            self.started = None
        elif self.started is None:
            self.started = time
        if self.mode is not None and out["mode"] != self.mode:
            self.old_mode, self.changed = self.mode, time
        self.mode = out["mode"]

        if out["pk_clr"]:
            self.released, self.held = None, 0.0
            return 0
        if self.released is None:
            self.released = time
        self.held = max(self.held, self.amplitude(time, out["mode"], out["band"]))
        settled = self.held >= self.blocks.amp_threshold[out["amp_sel"]]
        if time < self.released + DETECTOR_RECOVERY:
            return int(not settled)
        return int(settled)


class Bench:
    def __init__(self, dut, blocks, steps=8):
        self.dut = dut
        self.blocks = blocks
        self.loop = Loop(blocks, n=32, band=3, mode="direct", icp=13, steps=steps)
        self.loop.set(running=False, preset=True, pump=False)
        self.detector = Detector(blocks)
        self.writes = []
        self.pending = []
        self.trace = []
        self.applied = {}
        self.problems = []
        self.origin = 0
        self.skipped = 0
        self.last_rise = None

    def now(self):
        """Picoseconds since the clock started, less the holds, which is the model's time."""
        return get_sim_time("ps") - self.origin - self.skipped

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 1
        dut.fb.value = 0
        dut.amp_ok.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        self.origin = get_sim_time("ps")
        Clock(dut.clk, CLOCK_PS, unit="ps").start()
        await Timer(LEAD_PS // 2, unit="ps")
        dut.rst_n.value = 0
        await Timer(4 * CLOCK_PS, unit="ps")
        dut.rst_n.value = 1

        # chunks start 1 ns after a rising edge, once the reset synchroniser has let go
        await Timer(4 * CLOCK_PS + LEAD_PS // 2, unit="ps")
        self.loop.advance(self.now() * 1e-12)

    def outputs(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in OUTPUTS}

    def write(self, addr, data):
        self.writes.append((addr, data))

    def apply(self, out):
        wanted = dict(band=out["band"], mode="coupled" if out["mode"] else "direct", icp=out["icp"],
                      n=32 if out["n_sel"] else 31, pump=bool(out["cp_en"]), preset=bool(out["preset"]),
                      running=bool(out["vco_en"] and out["bias_en"]))
        if out["icp"] not in self.blocks.pump["up"]:
            # an override may hold a code that the block set's pump lacks, which is harmless while the pump is off
            if out["cp_en"]:
                self.problems.append(f"pump enabled with code {out['icp']}, which the block set's pump lacks")
            del wanted["icp"]
        changes = {key: value for key, value in wanted.items() if self.applied.get(key) != value}
        if changes:
            self.loop.set(**changes)
            self.applied.update(changes)

    async def cycle(self):
        """One clk period, from 1 ns after a rising edge to 1 ns after the next."""
        dut = self.dut
        if self.writes:
            addr, data = self.writes.pop(0)
            dut.addr.value = addr
            dut.wdata.value = data
            dut.we.value = 1
        else:
            dut.we.value = 0

        start = self.now()
        out = self.outputs()
        out["time"] = start * 1e-12
        out["phase_error"] = self.loop.phase_error
        out["frequency"] = self.loop.frequency
        out["vctrl"] = self.loop.vctrl
        self.trace.append(out)
        self.apply(out)
        dut.amp_ok.value = self.detector.update(out["time"], out)

        end = start + CLOCK_PS
        for edge in self.loop.advance(CLOCK_PS * 1e-12):
            rise = int(round(edge * 1e12))
            self.pending += [(rise, 1), (rise + CLOCK_PS // 4, 0)]
        self.pending.sort()
        while self.pending and self.pending[0][0] < end:
            moment, value = self.pending.pop(0)
            if moment > self.now():
                await Timer(moment - self.now(), unit="ps")
            dut.fb.value = value
            if value:
                self.last_rise = moment
        await Timer(end - self.now(), unit="ps")

    async def hold(self, windows):
        """Hold lock for a number of windows with fb from an ideal clock at the reference rate; whether lock held.

        The model stands still meanwhile and then goes on from where it stopped, with the hold left out of its time.
        The ideal train takes up the phase of the model's last fb edge and stops a whole number of fb periods later,
        so the two trains join without a gained or lost edge.
        """
        dut = self.dut
        start, span = self.now(), windows * WINDOW * CLOCK_PS
        if not dut.lock.value or self.last_rise is None:
            self.problems.append("hold asked for out of lock")
            return False

        fall = self.last_rise + FB_PS // 2
        first, high = (fall, False) if fall >= start else (self.last_rise + FB_PS, True)
        if first > start:
            await Timer(first - start, unit="ps")
        ideal = Clock(dut.fb, FB_PS, unit="ps")
        ideal.start(start_high=high)
        lost = FallingEdge(dut.lock)
        fired = await First(Timer(start + span - self.now(), unit="ps"), lost)
        ideal.stop()
        if fired is lost or not dut.lock.value:
            self.problems.append(f"lock lost {(self.now() - start) / (WINDOW * CLOCK_PS):.1f} windows into the hold")
            return False

        phase = (start + span - self.last_rise) % FB_PS
        dut.fb.value = int(0 < phase <= FB_PS // 2)
        self.skipped += span
        return True

    async def run(self, cycles, until=None):
        """Up to cycles clk periods, stopping early once until(outputs) holds; whether it held."""
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self.trace[-1]):
                return True
        return False

    async def read(self, addr):
        self.dut.addr.value = addr
        await self.cycle()
        await self.cycle()
        return int(self.dut.rdata.value)

    def check(self, condition, message):
        if not condition:
            self.problems.append(message)

    def audit(self):
        """Rules that hold in every case: pk_clr through the gate-bias settling, the mode latched in SEARCH."""
        for before, after in zip(self.trace, self.trace[1:]):
            if after["mode"] != before["mode"]:
                if before["state"] == SEARCH and after["state"] == SEARCH:
                    self.problems.append(f"mode changed during SEARCH at {after['time'] * 1e6:.3f} us")
                held = [entry["pk_clr"] for entry in self.trace
                        if after["time"] <= entry["time"] < after["time"] + GATE_SETTLE]
                if not all(held):
                    self.problems.append(f"pk_clr released within 200 ns of the mode change at "
                                         f"{after['time'] * 1e6:.3f} us")
            if after["cp_en"] and after["state"] != TRACK:
                self.problems.append(f"pump enabled in state {after['state']}")
            if after["lock"] and after["state"] != TRACK:
                self.problems.append(f"lock asserted in state {after['state']}")

    def story(self):
        """State, band, mode and flag changes with their times, for the log."""
        names = ("state", "band", "mode", "lock", "lol_sticky", "cal_fail", "fallback", "start_fail")
        lines, before = [], None
        for entry in self.trace:
            now = tuple(entry[name] for name in names)
            if now != before:
                lines.append(f"{entry['time'] * 1e6:9.3f} us  " +
                             " ".join(f"{name} {value}" for name, value in zip(names, now)))
                before = now
        return "\n".join(lines)

    def finish(self):
        self.dut._log.info("changes:\n%s", self.story())
        self.audit()
        if self.problems:
            raise AssertionError("; ".join(dict.fromkeys(self.problems)))

    # trace views

    def first(self, condition):
        for entry in self.trace:
            if condition(entry):
                return entry
        return None

    def ever(self, name):
        return any(entry[name] for entry in self.trace)

    def last(self):
        return self.trace[-1]
