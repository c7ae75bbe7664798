#!/usr/bin/env python3
"""Recorded run: f16 at every band code and the free-running frequencies of rings 2 to 4, at the
four corners and at the tester's conditions, on the netlists that signoff simulates (drawn
blocks extracted).

Usage: python3 runs/band_sweep.py --out runs/band [--jobs 3]
Writes OUT/f16_by_code.csv, OUT/rings_by_code.csv, OUT/summary.md and OUT/log.txt.
"""
import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from sweep_lib import figures_in, parallel, sim, view_of  # noqa: E402
import trim  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_tester", "ff_tester"]
TESTER = {"slow": "ss_tester", "typical": "tt", "fast": "ff_tester"}
RING_CODES = [0, 2, 4, 6]          # FB0 moves the first ring alone


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=3)
    args = ap.parse_args()
    os.makedirs(args.out, exist_ok=True)
    log = open(os.path.join(args.out, "log.txt"), "w")

    # f16 AT EVERY CODE
    # One command bench a corner; it runs its codes three at a time itself.
    f16 = {}
    for corner in CORNERS:
        out = f"build/runs/band/f16_{corner}"
        _, cmd, text = sim("runs/band.toml", "f16_code", corner, {}, out)
        figs = figures_in(out, "f16_code")
        log.write(f"$ {cmd}\n{text}\n")
        for code in range(8):
            values = figs.get(f"f16_code{code}_ghz", [])
            f16[(corner, code)] = float(values[0]) if values else None

    # RINGS 2 TO 4 FREE-RUNNING
    jobs = [(corner, code) for corner in CORNERS for code in RING_CODES]

    def one(job):
        corner, code = job
        figs, cmd, text = sim("runs/band.toml", "ring_free", corner, {"band": code},
                              f"build/runs/band/ring_{corner}_{code}")
        return corner, code, figs, cmd, text

    rings = {}
    for corner, code, figs, cmd, text in parallel(jobs, one, args.jobs):
        log.write(f"$ {cmd}\n{text}\n")
        for ring in (2, 3, 4):
            values = figs.get(f"ring{ring}_ghz", [])
            rings[(corner, code, ring)] = float(values[0]) if values else None
    log.close()

    # RECORDS
    with open(os.path.join(args.out, "f16_by_code.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "band", "f16_ghz"])
        for corner in CORNERS:
            for code in range(8):
                w.writerow([corner, code, f16[(corner, code)] or "failed"])
    with open(os.path.join(args.out, "rings_by_code.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "band", "ring", "f0_ghz", "f16_equivalent_ghz"])
        for corner in CORNERS:
            for code in RING_CODES:
                for ring in (2, 3, 4):
                    value = rings[(corner, code, ring)]
                    w.writerow([corner, code, ring, value or "failed",
                                f"{value * 2 ** ring:.3f}" if value else "failed"])

    def cell(value):
        return f"{value:.1f}" if value else "failed"

    lines = [f"# Band codes ({view_of('runs/band.toml')})", "",
             "Made by `make runs-band` (runs/band_sweep.py). The first ring's f16 is read as the "
             "trim bench reads it (input terminated, rings 3 and 4 left out), at each corner's "
             "own temperature and supply.", "",
             "| corner | " + " | ".join(f"code {k}" for k in range(8)) + " |",
             "|---|" + "---|" * 8]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(cell(f16[(corner, k)]) for k in range(8)) + " |")
    lines += ["", "Rings 2 to 4 free-running, as f16 equivalents (2, 8 and 16 times their own "
              "frequency over 2, 4 and 8):", "",
              "| corner | code | ring 2 | ring 3 | ring 4 |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        for code in RING_CODES:
            values = [rings[(corner, code, ring)] for ring in (2, 3, 4)]
            lines.append(f"| {corner} | {code} | " + " | ".join(
                cell(v * 2 ** ring if v else None) for ring, v in zip((2, 3, 4), values)) + " |")
    lines += ["", f"Tester's window: {trim.WINDOW_LOW:.2f} to {trim.WINDOW_HIGH:.2f} GHz, "
              f"centre {trim.WINDOW_CENTRE:.2f} GHz.", ""]
    for die, corner in TESTER.items():
        inside = [k for k in range(8) if f16[(corner, k)] and trim.WINDOW_LOW <= f16[(corner, k)] <= trim.WINDOW_HIGH]
        if inside:
            pick = min(inside, key=lambda k: abs(f16[(corner, k)] - trim.WINDOW_CENTRE))
            lines.append(f"- {die} die ({corner}): code {pick}, f16 {f16[(corner, pick)]:.1f} GHz")
        else:
            lines.append(f"- {die} die ({corner}): no code inside the window")
    open(os.path.join(args.out, "summary.md"), "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
