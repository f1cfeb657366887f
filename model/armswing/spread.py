import sys

import numpy as np

from . import blocks as blockset
from . import loop_model
from .trim import windows

REFERENCE = "tt"


def vmid_spread(sets):
    """{corner: [f_vmid / f_vmid at tt - 1 for each band]}."""
    by_corner = {blocks.corner: blocks for blocks in sets}
    if REFERENCE not in by_corner:
        raise blockset.BlocksError(f"the spread is taken against {REFERENCE}, whose block set is missing")
    reference = loop_model.vmid_frequencies(by_corner[REFERENCE].tuning["coupled"], by_corner[REFERENCE].vmid)
    return {corner: [found / base - 1 for found, base in
                     zip(loop_model.vmid_frequencies(blocks.tuning["coupled"], blocks.vmid), reference)]
            for corner, blocks in by_corner.items() if corner != REFERENCE}


def kvco_windows(blocks):
    """{band: (least, largest)} local Kvco (Hz/V) over the lock points of each band's selection window."""
    found = {}
    for band, window in windows(blocks).items():
        gains = [loop_model.local_kvco(*blocks.tuning["coupled"][band], point["vctrl"]) for point in window["points"]]
        found[band] = (min(gains), max(gains))
    return found


def mode_steps(blocks):
    """{band: direct less coupled frequency at the lowest common vctrl, as a share of the coupled band's span}."""
    found = {}
    for band in sorted(blocks.tuning["coupled"]):
        coupled, direct = blocks.tuning["coupled"][band], blocks.tuning["direct"][band]
        at = max(coupled[0][0], direct[0][0])
        span = coupled[1][-1] - coupled[1][0]
        if not span > 0:
            raise blockset.BlocksError(f"band {band} has no coupled span")
        step = np.interp(at, *direct) - np.interp(at, *coupled)
        found[band] = float(step / span)
    return found


def tables(sets):
    corners = [blocks.corner for blocks in sets]
    bands = sorted(sets[0].tuning["coupled"])
    spread = vmid_spread(sets)
    others = [corner for corner in corners if corner != REFERENCE]
    lines = ["| Band | " + " | ".join(others) + " |", "|---" * (len(others) + 1) + "|"]
    lines += [f"| {band} | " + " | ".join(f"{spread[corner][band] * 100:+.1f}%" for corner in others) + " |"
              for band in bands]
    gains = {blocks.corner: kvco_windows(blocks) for blocks in sets}
    lines += ["", "| Band | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    lines += [f"| {band} | " + " | ".join(f"{gains[corner][band][1] / gains[corner][band][0]:.2f}"
                                         for corner in corners) + " |" for band in bands]
    lines += ["", "| Corner | least Kvco (MHz/V) | largest Kvco (MHz/V) |", "|---|---|---|"]
    lines += [f"| {corner} | {min(low for low, _ in gains[corner].values()) / 1e6:.0f} | "
              f"{max(high for _, high in gains[corner].values()) / 1e6:.0f} |" for corner in corners]
    steps = {blocks.corner: mode_steps(blocks) for blocks in sets}
    lines += ["", "| Band | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    lines += [f"| {band} | " + " | ".join(f"{steps[corner][band]:+.2f}" for corner in corners) + " |"
              for band in bands]
    return "\n".join(lines)


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("spread: name the block sets", file=sys.stderr)
        return 2
    try:
        print(tables([blockset.load(path) for path in paths]))
    except (blockset.BlocksError, loop_model.ModelError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
