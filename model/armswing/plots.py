"""PNG plots for the datasheet, from the run folders that the last sign-off run left."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import loop_model, results
from .benches import loop, vco

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build" / "signoff" / "armswing" / "spec"
REPORT = ROOT / "build" / "signoff" / "armswing" / "report.json"


def run_folder(bench, corner="tt"):
    folder = SPEC / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing: run signoff run signoff/armswing.toml first")
    return folder


def tuning_curves(folder, target, run):
    curves = json.loads((folder / vco.CURVES).read_text())
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, (vctrl, frequency) in sorted(curves["coupled"].items(), key=lambda item: int(item[0])):
        axes.plot(vctrl, np.asarray(frequency) / 1e9, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(4.81, 5.03, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Coupled-mode tuning, {curves['corner']}, extracted vco_core (vco bench)\n{run}", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def phase_noise(folder, target, run):
    """The loop's output noise by source, with the free-running oscillator that the model was given."""
    columns = loop_model.read_noise(folder / "model_noise.csv")
    free = loop_model.read_noise(folder / "oscillator_noise.csv")
    offset = columns.pop("offset_hz")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for name, values in columns.items():
        axes.semilogx(offset, values, label=name, linewidth=2.0 if name == "total" else 1.0,
                      color="black" if name == "total" else None)
    inside = (free["offset_hz"] >= offset[0]) & (free["offset_hz"] <= offset[-1])
    axes.semilogx(free["offset_hz"][inside], free["free_running"][inside], "k--", linewidth=0.8,
                  label="vco free-running")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, tt (model with the ISF estimate)\n{run}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", type=Path, default=REPORT, help="report.json of the sign-off run that made the folders")
    arguments = parser.parse_args()
    run = results.run_name(arguments.report)
    out = ROOT / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)

    tuning_curves(run_folder("vco"), out / "tuning_curves.png", run)
    loop.plot(run_folder("loop"), out / "lock_transient.png")
    phase_noise(run_folder("model"), out / "phase_noise.png", run)


if __name__ == "__main__":
    main()
