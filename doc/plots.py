#!/usr/bin/env python3
"""The datasheet's curves (doc/img/ds_*.png) from the recorded runs and the model.

Usage: python3 doc/plots.py [--out doc/img]
Reads runs/model/tt/model.json and figures.txt, runs/sensitivity/points.csv,
runs/band/extracted/f16_by_code.csv and runs/noise/floor.json; the model's curves are
computed here. The output waveform is benches/plot_demo.py's, made by `make demo`.
"""
import argparse
import csv
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import noise, params, ring  # noqa: E402
import trim  # noqa: E402

WINDOW = (trim.WINDOW_LOW, trim.WINDOW_HIGH)   # the tester's window of f16


def band_codes():
    """Each corner's band code, as benches/band.inc gives it from the die (slow, typical, fast)."""
    text = (ROOT / "benches/band.inc").read_text()
    found = re.search(r"\.param band=\{die < -0\.5 \? (\d) : \(die > 0\.5 \? (\d) : (\d)\)\}", text)
    if not found:
        sys.exit("doc/plots.py: benches/band.inc's code expression is not the form read here")
    slow, fast, typical = (int(code) for code in found.groups())
    return {"tt": typical, "ss_hot": slow, "ss_cold": slow, "ff_cold": fast}


CODES = band_codes()


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        name, value = (part.strip() for part in line.split("="))
        found[name] = float(value)
    return found


def read_csv(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def least_amplitudes():
    """(GHz, mVpp) of the sensitivity run's frequencies that divided within its bracket."""
    rows = [row for row in read_csv(ROOT / "runs/sensitivity/points.csv") if row["least_vpad_mv"]]
    return [float(row["fin_ghz"]) for row in rows], [float(row["least_vpad_mv"]) for row in rows]


@contextmanager
def plot(plt, path, xlabel, ylabel, title, title_size=9, legend_size=7, legend_at=None):
    """Axes of one datasheet curve, labelled and saved once the body has drawn on them."""
    fig, ax = plt.subplots(figsize=(5, 3.2))
    yield ax
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=title_size)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=legend_size, loc=legend_at)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def sensitivity(plt, p, out):
    fins = np.arange(40e9, 80.5e9, 1e9)
    model = ring.least_amplitude(p, fins)
    with plot(plt, out / "ds_sensitivity.png", "input frequency (GHz)",
              "least pad amplitude (mVpp)", "First stage at tt: least pad amplitude that divides",
              legend_size=8) as ax:
        ax.plot(fins / 1e9, model * 1e3, label="model, ring 1 loaded as in the top")
        ax.plot(*least_amplitudes(), "o", label="ilfd1 extracted, no route loads (ngspice)")


def locked_span(fins, divided, centre):
    """Lowest and highest of fins in the unbroken divided stretch around fins[centre]."""
    if not divided[centre]:
        return np.nan, np.nan
    stretch = np.cumsum(~divided)
    span = fins[divided & (stretch == stretch[centre])]
    return span[0], span[-1]


def lock_range(plt, p, stage, out):
    # One grid is one model run for every amplitude, where ring.edges bisects each amplitude
    # alone (about 35 times slower here). From a 20 GHz bracket end ring.edges would also meet
    # the ring running at 3/2 of the input near 20.5 GHz, which the model's lock test reads as
    # divided, so only the stretch around twice f0 is taken.
    amplitudes = np.linspace(0.05, 0.40, 15)
    fins = np.arange(20e9, 100e9, 0.5e9)
    grid_f, grid_a = np.meshgrid(fins, amplitudes)
    divided = ring.divides(p, grid_f.ravel(), grid_a.ravel()).reshape(grid_f.shape)
    centre = np.argmin(np.abs(fins - 2 * p["f0_hz"]))
    lower, upper = np.array([locked_span(fins, row, centre) for row in divided]).T
    with plot(plt, out / "ds_lock_range.png", "input frequency (GHz)", "pad amplitude (mVpp)",
              "First stage at tt: lock range against pad amplitude",
              legend_at="upper center") as ax:
        ax.plot(lower / 1e9, amplitudes * 1e3, color="C0", label="model")
        ax.plot(upper / 1e9, amplitudes * 1e3, color="C0")
        ax.plot(*least_amplitudes(), "o", color="C1", label="ilfd1 extracted, no route loads")
        ax.plot([stage["stage_lower_ghz"], stage["stage_upper_ghz"]], [stage["vpad_pp_mv"]] * 2,
                "s", color="C2", label="ilfd1 extracted and loaded, edges")
        ax.axvspan(57, 64, color="0.85", zorder=0, label="57-64 GHz")


def band(plt, out):
    rows = read_csv(ROOT / "runs/band/extracted/f16_by_code.csv")
    with plot(plt, out / "ds_f16_by_code.png", "band code FB2..FB0", "f16 in test mode (GHz)",
              "f16 against code, ilfd1 extracted (star: the die's code)") as ax:
        for corner in ("ss_hot", "ss_cold", "tt", "ff_cold"):
            picked = sorted((int(row["band"]), float(row["f16_ghz"]))
                            for row in rows if row["corner"] == corner)
            codes, f16 = zip(*picked)
            line, = ax.plot(codes, f16, "o-", ms=3, label=corner)
            ax.plot(CODES[corner], dict(picked)[CODES[corner]], "*", ms=10, color=line.get_color())
        ax.axhspan(*WINDOW, color="0.9", zorder=0, label="tester's window")


def phase_noise(plt, out):
    floor = noise.load_floor(ROOT / "runs/noise/floor.json")
    given = np.linspace(-150, -80, 71)
    with plot(plt, out / "ds_phase_noise.png", "input phase noise at an offset (dBc/Hz)",
              "output phase noise (dBc/Hz)",
              "Output against input phase noise, floor estimated from .noise at tt",
              title_size=8) as ax:
        ax.plot(given, noise.output_phase_noise(1e6, given, floor), label="output (model)")
        ax.plot(given, given - 20 * np.log10(16), "--", label="input - 24.1 dB")
        ax.axhline(floor, color="0.5", lw=0.8, label=f"floor {floor:.1f} dBc/Hz (estimate)")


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
