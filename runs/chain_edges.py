#!/usr/bin/env python3
"""Recorded run: the whole chain's lock-range edges at each corner, at the corner's band code.

Each edge is bisected between a frequency where the chain divides by 16 (55 GHz below, 66 GHz
above, which the chain must divide at every corner) and one where it does not (40 GHz and
85 GHz to start; a bracket end that turns out locked is moved outward by 10 GHz, at most twice).
A point counts as locked when benches/chain.sp reads a ratio within 15.99 to 16.01; a run whose
measurement fails (never settled, too few edges, pad amplitude out of bounds) counts as not
locked, with its reason in log.txt. Every edge of every corner is searched at the same time,
one ngspice thread a run.

Usage: python3 runs/chain_edges.py --out runs/lock/chain_250mv [--vpad 0.25]
           [--corner tt --corner ss_hot ...] [--resolution 0.5] [--schematic] [--jobs 8]
Writes OUT/edges.csv, OUT/points.csv, OUT/summary.md and OUT/log.txt.
"""
import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(__file__))
from sweep_lib import sim, view_of  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
INSIDE = {"lower": 55e9, "upper": 66e9}
OUTSIDE = {"lower": 40e9, "upper": 85e9}
WIDEN = {"lower": -10e9, "upper": 10e9}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--vpad", type=float, default=0.25)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--resolution", type=float, default=0.5, help="GHz")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate drawn blocks as their schematics")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    log = open(os.path.join(args.out, "log.txt"), "w")
    points = []
    view = view_of("signoff/onard.toml", args.schematic)

    def locked(corner, frequency):
        tag = f"{corner}_{int(args.vpad * 1e3)}mv_{frequency / 1e9:.3f}" + ("_sch" if args.schematic else "")
        figures, command, text = sim("signoff/onard.toml", "chain", corner,
                                     {"fin": f"{frequency:.6g}", "vpad": args.vpad},
                                     f"build/runs/chain_edges/{tag}", schematic=args.schematic)
        log.write(f"$ {command}\n{text}\n")
        log.flush()
        try:
            ratio = float(figures["ratio"][0])
        except (KeyError, IndexError, ValueError):
            ratio = float("nan")
        good = 15.99 <= ratio <= 16.01
        points.append((corner, frequency / 1e9, ratio, good))
        return good

    def edge(job):
        corner, side = job
        inside, outside = INSIDE[side], OUTSIDE[side]
        if not locked(corner, inside):
            return corner, side, "not locked at the inner end", inside, None
        for _ in range(3):
            if not locked(corner, outside):
                break
            inside, outside = outside, outside + WIDEN[side]
        else:
            return corner, side, "locked beyond the search range", inside, None
        while abs(outside - inside) > args.resolution * 1e9:
            middle = (inside + outside) / 2
            if locked(corner, middle):
                inside = middle
            else:
                outside = middle
        return corner, side, "found", inside, outside

    jobs = [(corner, side) for corner in (args.corner or CORNERS) for side in ("lower", "upper")]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(edge, jobs))

    with open(os.path.join(args.out, "points.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "fin_ghz", "ratio", "locked"])
        writer.writerows(sorted(points))
    with open(os.path.join(args.out, "edges.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "edge", "status", "locked_ghz", "not_locked_ghz"])
        for corner, side, status, inside, outside in results:
            writer.writerow([corner, side, status, f"{inside / 1e9:.2f}",
                             "" if outside is None else f"{outside / 1e9:.2f}"])
    lines = [f"# Chain lock-range edges at {args.vpad * 1e3:.0f} mVpp ({view})", "",
             f"Made by `python3 runs/chain_edges.py --out {args.out} --vpad {args.vpad}"
             + (" --schematic" if args.schematic else "") + "`, each corner at its die's band "
             f"code. Each edge lies between the two frequencies shown, at most {args.resolution} GHz "
             "apart.", "", "| corner | lower edge: not locked / locked (GHz) | upper edge: locked / "
             "not locked (GHz) |", "|---|---|---|"]
    table = {(c, s): (status, i, o) for c, s, status, i, o in results}
    for corner in (args.corner or CORNERS):
        cells = []
        for side in ("lower", "upper"):
            status, inside, outside = table[(corner, side)]
            if status != "found":
                cells.append(f"{status} ({inside / 1e9:.2f})")
            elif side == "lower":
                cells.append(f"{outside / 1e9:.2f} / {inside / 1e9:.2f}")
            else:
                cells.append(f"{inside / 1e9:.2f} / {outside / 1e9:.2f}")
        lines.append(f"| {corner} | {cells[0]} | {cells[1]} |")
    open(os.path.join(args.out, "summary.md"), "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
