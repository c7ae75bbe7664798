#!/usr/bin/env python3
"""Recorded run: sixteen times the output frequency in test mode at every band code, at each of
the specification's four corners, plus the production rule's pick for each process.

Production rule (the tester's): at the tester's temperature and supply (27 C, 2.5 V), read f16 in
test mode and pick the code whose f16 is nearest 62 GHz; that one code then stands at every
temperature and supply of that die. The tester's conditions for the slow and fast dies are not
corners of the specification, so this script also runs those in its own configuration
(runs/band.toml: the same benches, with the corners ss_tester and ff_tester added).

Usage: python3 runs/band_sweep.py --out runs/band     (about 40 test-mode runs; 4 at a time)
Writes OUT/f16_by_code.csv and OUT/summary.md. Schematic figures.
"""
import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from sweep_lib import parallel, sim  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_tester", "ff_tester"]
TARGET_GHZ = 62.0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--collect-only", action="store_true",
                    help="read the figures of an earlier run of the same commands from build/runs/band")
    args = ap.parse_args()
    os.makedirs(args.out, exist_ok=True)
    jobs = [(c, k) for c in CORNERS for k in range(8)]

    def one(job):
        corner, code = job
        figs, cmd, log = sim("runs/band.toml", "testmode", corner, {"band": code},
                             f"build/runs/band/{corner}_{code}", args.collect_only)
        vals = figs.get("f16_ghz", [])
        return corner, code, vals, cmd, log

    rows = []
    with open(os.path.join(args.out, "log.txt"), "w") as logf:
        for corner, code, vals, cmd, log in parallel(jobs, one, args.jobs):
            logf.write(f"$ {cmd}\n{log}\n")
            open_v = vals[0] if len(vals) > 0 else "failed"
            term_v = vals[1] if len(vals) > 1 else "failed"
            rows.append((corner, code, open_v, term_v))
    with open(os.path.join(args.out, "f16_by_code.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "band", "f16_open_ghz", "f16_terminated_ghz"])
        w.writerows(rows)
    lines = ["# f16 in test mode against the band code (schematic)", "",
             "Made by `make runs-band` (runs/band_sweep.py); figures from ngspice on the schematic.", "",
             "| corner | " + " | ".join(f"code {k}" for k in range(8)) + " |",
             "|---|" + "---|" * 8]
    table = {(c, k): (o, t) for c, k, o, t in rows}
    for c in CORNERS:
        cells = []
        for k in range(8):
            o, t = table[(c, k)]
            cells.append(f"{float(o):.1f}" if o not in ("failed", "nan") else o)
        lines.append(f"| {c} | " + " | ".join(cells) + " |")
    lines += ["", "Input open shown; the terminated input is in f16_by_code.csv.", ""]
    picks = []
    for proc, corner in (("tt", "tt"), ("ss", "ss_tester"), ("ff", "ff_tester")):
        best = None
        for k in range(8):
            o = table[(corner, k)][0]
            try:
                v = float(o)
            except ValueError:
                continue
            if best is None or abs(v - TARGET_GHZ) < abs(best[1] - TARGET_GHZ):
                best = (k, v)
        picks.append((proc, corner, best))
        lines.append(f"- production rule at {corner}: code {best[0] if best else 'none'}"
                     + (f" (f16 {best[1]:.1f} GHz)" if best else ""))
    open(os.path.join(args.out, "summary.md"), "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
