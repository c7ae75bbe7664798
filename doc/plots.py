#!/usr/bin/env python3
"""The datasheet's curves (doc/img/ds_*.png) from the recorded runs and the model.

Usage: python3 doc/plots.py [--out doc/img]
Reads runs/model/tt/model.json and figures.txt, runs/sensitivity/points.csv,
runs/band/extracted/f16_by_code.csv and runs/noise/floor.json; the model's curves are
computed here. The output waveform is benches/plot_demo.py's, made by `make demo`.
"""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import noise, params, ring  # noqa: E402
import trim  # noqa: E402

WINDOW = (trim.WINDOW_LOW, trim.WINDOW_HIGH)   # the tester's window of f16
CODES = {"tt": 6, "ss_hot": 7, "ss_cold": 7, "ff_cold": 4}


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        name, value = (part.strip() for part in line.split("="))
        found[name] = float(value)
    return found


def read_csv(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def sensitivity(plt, p, out):
    fins = np.arange(40e9, 80.5e9, 1e9)
    model = ring.least_amplitude(p, fins)
    points = [row for row in read_csv(ROOT / "runs/sensitivity/points.csv") if row["least_vpad_mv"]]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(fins / 1e9, model * 1e3, label="model")
    ax.plot([float(r["fin_ghz"]) for r in points], [float(r["least_vpad_mv"]) for r in points],
            "o", label="ilfd1 extracted (ngspice)")
    ax.set_xlabel("input frequency (GHz)")
    ax.set_ylabel("least pad amplitude (mVpp)")
    ax.set_title("First stage at tt: least pad amplitude that divides", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "ds_sensitivity.png", dpi=90)


def lock_range(plt, p, stage, out):
    amplitudes = np.linspace(0.05, 0.40, 15)
    fins = np.arange(20e9, 100e9, 0.5e9)
    grid_f, grid_a = np.meshgrid(fins, amplitudes)
    divided = ring.divides(p, grid_f.ravel(), grid_a.ravel()).reshape(grid_f.shape)
    lower, upper = [], []
    for row in divided:
        centre = np.argmin(np.abs(fins - 2 * p["f0_hz"]))
        if not row[centre]:
            lower.append(np.nan)
            upper.append(np.nan)
            continue
        low = high = centre
        while low > 0 and row[low - 1]:
            low -= 1
        while high < fins.size - 1 and row[high + 1]:
            high += 1
        lower.append(fins[low])
        upper.append(fins[high])
    points = [row for row in read_csv(ROOT / "runs/sensitivity/points.csv") if row["least_vpad_mv"]]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(np.array(lower) / 1e9, amplitudes * 1e3, color="C0", label="model")
    ax.plot(np.array(upper) / 1e9, amplitudes * 1e3, color="C0")
    ax.plot([float(r["fin_ghz"]) for r in points], [float(r["least_vpad_mv"]) for r in points],
            "o", color="C1", label="ilfd1 extracted, least amplitude")
    ax.plot([stage["stage_lower_ghz"], stage["stage_upper_ghz"]], [stage["vpad_pp_mv"]] * 2, "s",
            color="C2", label="ilfd1 extracted, edges (model bench)")
    ax.axvspan(57, 64, color="0.85", zorder=0, label="57-64 GHz")
    ax.set_xlabel("input frequency (GHz)")
    ax.set_ylabel("pad amplitude (mVpp)")
    ax.set_title("First stage at tt: lock range against pad amplitude", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper center")
    fig.tight_layout()
    fig.savefig(out / "ds_lock_range.png", dpi=90)


def band(plt, out):
    rows = read_csv(ROOT / "runs/band/extracted/f16_by_code.csv")
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in ("ss_hot", "ss_cold", "tt", "ff_cold"):
        picked = sorted((int(r["band"]), float(r["f16_ghz"])) for r in rows if r["corner"] == corner)
        codes, f16 = zip(*picked)
        line, = ax.plot(codes, f16, "o-", ms=3, label=corner)
        ax.plot(CODES[corner], dict(picked)[CODES[corner]], "*", ms=10, color=line.get_color())
    ax.axhspan(*WINDOW, color="0.9", zorder=0, label="tester's window")
    ax.set_xlabel("band code FB2..FB0")
    ax.set_ylabel("f16 in test mode (GHz)")
    ax.set_title("f16 against code, ilfd1 extracted (star: the die's code)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "ds_f16_by_code.png", dpi=90)


def phase_noise(plt, out):
    floor = noise.load_floor(ROOT / "runs/noise/floor.json")
    given = np.linspace(-150, -80, 71)
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(given, noise.output_phase_noise(1e6, given, floor), label="output (model)")
    ax.plot(given, given - 20 * np.log10(16), "--", label="input - 24.1 dB")
    ax.axhline(floor, color="0.5", lw=0.8, label=f"floor {floor:.1f} dBc/Hz (estimate)")
    ax.set_xlabel("input phase noise at an offset (dBc/Hz)")
    ax.set_ylabel("output phase noise (dBc/Hz)")
    ax.set_title("Output against input phase noise, floor estimated from .noise at tt", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "ds_phase_noise.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", default=str(ROOT / "doc/img"))
    out = Path(parser.parse_args().out)
    out.mkdir(parents=True, exist_ok=True)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p = params.load(ROOT / "runs/model/tt/model.json")
    stage = figures(ROOT / "runs/model/tt/figures.txt")
    sensitivity(plt, p, out)
    lock_range(plt, p, stage, out)
    band(plt, out)
    phase_noise(plt, out)
    print(f"plots: {out}/ds_*.png")


if __name__ == "__main__":
    main()
