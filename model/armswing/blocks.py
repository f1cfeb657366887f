"""Measured block parameters of one corner, as the loop models use them."""

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

TYPICAL = Path(__file__).resolve().parents[2] / "data" / "blocks_tt.json"
BANDS = range(8)
MODES = ("coupled", "direct")


class BlocksError(ValueError):
    pass


@dataclass
class Blocks:
    """Curves hold [[vctrl V...], [value...]]; tuning[mode][band] and pump[up|dn][code] are keyed by integer."""

    corner: str
    vdd: float
    vmid: float
    tuning: dict
    gate_load: float
    filter: dict
    pump: dict
    tdiv: float
    amplitude: dict
    amp_threshold: list
    start_ns: float
    mode_step: dict
    fref: float = 156.25e6
    generator: str = ""
    preset_ohm: float | None = None

    def __post_init__(self):
        self.tuning = {mode: {int(band): _curve(curve, f"tuning {mode} band {band}")
                              for band, curve in bands.items()}
                       for mode, bands in _mapping(self.tuning, "tuning").items()}
        for mode in MODES:
            if set(self.tuning.get(mode, {})) != set(BANDS):
                raise BlocksError(f"tuning {mode} must hold bands 0 to 7")

        pump = _mapping(self.pump, "pump")
        vctrl = _finite(pump.get("vctrl"), "pump vctrl")
        if len(vctrl) < 2 or any(b <= a for a, b in zip(vctrl, vctrl[1:])):
            raise BlocksError("pump vctrl must rise strictly over two points or more")
        self.pump = {"vctrl": vctrl}
        for side in ("up", "dn"):
            codes = {int(code): _finite(current, f"pump {side} code {code}")
                     for code, current in _mapping(pump.get(side), f"pump {side}").items()}
            if sorted(codes) != list(range(max(len(codes), 2))) or any(len(current) != len(vctrl) for current in codes.values()):
                raise BlocksError(f"pump {side} must hold every code from 0 to the DAC's top, each at every pump vctrl")
            self.pump[side] = codes
        if set(self.pump["up"]) != set(self.pump["dn"]):
            raise BlocksError("pump up and dn must hold the same codes")

        missing = {"r1", "c1", "c2", "r3", "c3"} - set(_mapping(self.filter, "filter"))
        if missing:
            raise BlocksError(f"filter lacks {', '.join(sorted(missing))}")
        self.filter = {key: _positive(value, f"filter {key}") for key, value in self.filter.items()}

        self.vdd = _positive(self.vdd, "vdd")
        self.fref = _positive(self.fref, "fref")
        self.vmid = _positive(self.vmid, "vmid")
        self.gate_load = _positive(self.gate_load, "gate_load", zero=True)
        self.tdiv = _positive(self.tdiv, "tdiv", zero=True)
        self.start_ns = _positive(self.start_ns, "start_ns")
        if self.preset_ohm is not None:
            self.preset_ohm = _positive(self.preset_ohm, "preset_ohm")

        amplitude = _mapping(self.amplitude, "amplitude")
        self.amplitude = {mode: _finite(amplitude.get(mode), f"amplitude {mode}") for mode in MODES}
        if any(len(values) != len(BANDS) for values in self.amplitude.values()):
            raise BlocksError("amplitude must hold one value a band in each mode")
        self.amp_threshold = _finite(self.amp_threshold, "amp_threshold")
        if len(self.amp_threshold) != 2:
            raise BlocksError("amp_threshold holds the amp_sel 0 and amp_sel 1 thresholds")

        steps = _mapping(self.mode_step, "mode_step")
        self.mode_step = {}
        for way in ("to_coupled", "to_direct"):
            self.mode_step[way] = _curve(steps.get(way), f"mode_step {way}")

    def curve(self, mode, band):
        return self.tuning[mode][band]


def _mapping(value, name):
    if not isinstance(value, dict) or not value:
        raise BlocksError(f"{name} must be a non-empty mapping")
    return value


def _finite(values, name):
    if values is None or isinstance(values, (str, dict)):
        raise BlocksError(f"{name} must be a list of numbers")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise BlocksError(f"{name} must be a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise BlocksError(f"{name} is empty or holds a value that is not finite")
    return values


def _positive(value, name, zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BlocksError(f"{name} must be a number") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise BlocksError(f"{name} must be a finite positive number, not {value!r}")
    return value


def _curve(curve, name):
    """Two equal lists of two points or more, the first rising strictly."""
    if not isinstance(curve, (list, tuple)) or len(curve) != 2:
        raise BlocksError(f"{name} must be [[x...], [y...]]")
    x, y = _finite(curve[0], name), _finite(curve[1], name)
    if len(x) != len(y) or len(x) < 2:
        raise BlocksError(f"{name} needs two equal lists of two points or more")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise BlocksError(f"{name} must rise strictly in its first list")
    return [x, y]


def _plain(value):
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def save(blocks, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(_plain(dataclasses.asdict(blocks)), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BlocksError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlocksError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise BlocksError(f"{path} does not hold one object")
    names = {item.name for item in dataclasses.fields(Blocks)}
    unknown = set(data) - names
    if unknown:
        raise BlocksError(f"{path} holds unknown fields {', '.join(sorted(unknown))}")
    try:
        return Blocks(**data)
    except TypeError as error:
        raise BlocksError(f"{path}: {error}") from None
