#!/usr/bin/env python3
"""Recorded run: lock-range edges at tt, of the first stage (benches/stage1.sp, ratio1 = 2) and of
the whole chain (benches/chain.sp, ratio = 16), at 250 and 150 mVpp at the pad; the first
stage's edges to 0.25 GHz, the chain's to --chain-resolution (make runs-lock: 1 GHz, since a chain
run takes 5-10 minutes). A point is locked when the ratio is within 0.0625 % of its target (the
specification's 15.99..16.01 for the chain); a run whose measurement fails (the stage never
settles, too few edges) counts as not locked, with its reason kept in the log.

Search: a coarse grid from 30 to 100 GHz for the first stage, then brackets shrunk by four each
round (three runs in parallel). The chain's upper edge starts from the first stage's bracket
widened by 2 GHz on each side (checked by a run at each end), or, when the chain is not locked 2 GHz
below the first stage's edge (a later stage gives up first), lies between the highest locked point
of the lower grid and there; its lower edge, which the later stages set, from a grid of 36 to
56 GHz in 4 GHz steps.
--reuse takes a point's figures from an earlier run of the same command when its output folder
holds them (a restarted sweep), and says so in the log.

Usage: python3 runs/lock_edges.py --out runs/lock/250mv --vpad 0.25 [--jobs 2] [--chain-resolution 1.0]
Writes OUT/edges.csv, OUT/points.csv, OUT/summary.md and OUT/log.txt. Schematic figures.
"""
import argparse
import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(__file__))
from sweep_lib import parallel, sim  # noqa: E402

TARGET = {"stage1": ("ratio1", 2.0), "chain": ("ratio", 16.0)}
RESOLUTION = 0.25e9


class NotRun(Exception):
    """A point that --collect-only found no run for: the search stops there."""


class Search:
    def __init__(self, out, jobs, reuse=False, collect_only=False):
        self.out, self.jobs, self.points, self.reuse = out, jobs, [], reuse or collect_only
        self.collect_only = collect_only
        self.stopped = []
        self.log = open(os.path.join(out, "log.txt"), "w")

    def locked_many(self, bench, vpad, freqs):
        def one(f):
            tag = f"{bench}_{int(vpad * 1e3)}mv_{f / 1e9:.3f}"
            out = f"build/runs/lock/{tag}"
            done = self.reuse and any(Path(out, "spec", bench).glob("*/post.log"))
            figs, cmd, log = sim("signoff/onard.toml", bench, "tt",
                                 {"fin": f"{f:.6g}", "vpad": vpad, "band": 4}, out,
                                 done or self.collect_only)
            name, want = TARGET[bench]
            if self.collect_only and not done:
                return f, float("nan"), None, cmd, "(not run)"
            vals = figs.get(name, [])
            try:
                r = float(vals[0])
                ok = abs(r - want) <= want * 6.25e-4
            except (IndexError, ValueError):
                r, ok = float("nan"), False
            return f, r, ok, cmd, log
        res = parallel(freqs, one, self.jobs)
        for f, r, ok, cmd, log in res:
            self.log.write(f"$ {cmd}\n{log}\n")
            self.log.flush()
            self.points.append((bench, vpad, f / 1e9, r, ok))
        if any(ok is None for f, r, ok, cmd, log in res):
            raise NotRun(f"{bench} at {vpad * 1e3:.0f} mVpp: a point was not run")
        return {f: ok for f, r, ok, cmd, log in res}

    def refine(self, bench, vpad, bad, good):
        """Shrink [bad, good] (either order) to the resolution; returns (bad, good)."""
        resolution = self.chain_resolution if bench == "chain" else RESOLUTION
        while abs(good - bad) > resolution:
            step = (good - bad) / 4
            probes = [bad + step * k for k in (1, 2, 3)]
            try:
                ok = self.locked_many(bench, vpad, probes)
            except NotRun:
                self.stopped.append((bench, vpad, bad, good))
                return bad, good
            last_bad = bad
            for f in probes:
                if ok[f]:
                    good = f
                    break
                last_bad = f
            bad = last_bad
        return bad, good


def search_one(s, vpad, grid, edges):
    """The first stage's and the chain's edges at one pad amplitude, appended to edges."""
    ok = s.locked_many("stage1", vpad, grid)
    good = [f for f in grid if ok[f]]
    if not good:
        edges.append(("stage1", vpad, "none locked", "", ""))
        return
    lo_good, hi_good = min(good), max(good)
    lo_bad = max([f for f in grid if f < lo_good and not ok[f]], default=None)
    hi_bad = min([f for f in grid if f > hi_good and not ok[f]], default=None)
    lo = s.refine("stage1", vpad, lo_bad, lo_good) if lo_bad else (None, lo_good)
    hi = s.refine("stage1", vpad, hi_bad, hi_good) if hi_bad else (None, hi_good)
    edges.append(("stage1", vpad, lo, hi))
    # the chain: upper edge from the first stage's bracket, lower edge from a grid
    c_hi_good, c_hi_bad = hi[1] - 2e9, hi[1] + 2e9
    c_grid = [f * 1e9 for f in range(36, 57, 4)]
    ok2 = s.locked_many("chain", vpad, c_grid + [c_hi_good, c_hi_bad])
    c_good = [f for f in c_grid if ok2[f]]
    if c_good:
        c_lo_good = min(c_good)
        c_lo_bad = max([f for f in c_grid if f < c_lo_good], default=None)
        clo = s.refine("chain", vpad, c_lo_bad, c_lo_good) if c_lo_bad else (None, c_lo_good)
    else:
        clo = ("no grid point locked", "")
    try:
        if ok2[c_hi_good] and not ok2[c_hi_bad]:
            chi = s.refine("chain", vpad, c_hi_bad, c_hi_good)
        elif not ok2[c_hi_good] and c_good:
            # a later stage gives up first: search between the highest locked grid point and there
            chi = s.refine("chain", vpad, c_hi_good, max(c_good))
        else:
            chi = ("bracket failed", "")
    except NotRun:
        chi = ("search stopped: not run", "")
    edges.append(("chain", vpad, clo, chi))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=6)
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--collect-only", action="store_true",
                    help="simulate nothing: report what earlier runs found and where the search stopped")
    ap.add_argument("--vpad", type=float, action="append",
                    help="pad amplitude(s) in V (default 0.25 and 0.15)")
    ap.add_argument("--chain-resolution", type=float, default=0.25,
                    help="resolution of the chain's edges in GHz (the first stage's is 0.25)")
    args = ap.parse_args()
    os.makedirs(args.out, exist_ok=True)
    s = Search(args.out, args.jobs, args.reuse, args.collect_only)
    s.chain_resolution = args.chain_resolution * 1e9
    edges = []
    grid = [f * 1e9 for f in range(30, 101, 5)]
    for vpad in (args.vpad or [0.25, 0.15]):
        try:
            search_one(s, vpad, grid, edges)
        except NotRun as stop:
            edges.append(("search stopped", vpad, str(stop), "", ""))
    with open(os.path.join(args.out, "points.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["bench", "vpad_v", "fin_ghz", "ratio", "locked"])
        w.writerows(sorted(s.points))
    lines = ["# Lock-range edges at tt, band code 4 (schematic)", "",
             "Made by `make runs-lock` (runs/lock_edges.py). Each edge lies between the last "
             "unlocked and the first locked input frequency shown (the first stage's at most "
             "0.25 GHz apart, the chain's at most --chain-resolution). 'Unlocked' includes runs "
             "whose measurement failed (never settled, pad amplitude out of bounds): their "
             "reasons are in log.txt. '<30' and '<36': locked at the lowest frequency tried.", "",
             "| bench | pad amplitude | lower edge (unlocked / locked) | upper edge (locked / unlocked) |",
             "|---|---|---|---|"]
    with open(os.path.join(args.out, "edges.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["bench", "vpad_v", "lower_unlocked_ghz", "lower_locked_ghz",
                    "upper_locked_ghz", "upper_unlocked_ghz"])
        for e in edges:
            if len(e) == 5:
                w.writerow(e)
                lines.append(f"| {e[0]} | {e[1] * 1e3:.0f} mVpp | {e[2]} | |")
                continue
            b, v, lo, hi = e
            fmt = lambda x: f"{x / 1e9:.2f}" if isinstance(x, float) else str(x)  # noqa: E731
            w.writerow([b, v, fmt(lo[0]) if lo[0] is not None else "below the grid", fmt(lo[1]),
                        fmt(hi[1]), fmt(hi[0]) if hi[0] is not None else "above grid"])
            low_edge = "<36" if b == "chain" else "<30"
            lines.append(f"| {b} | {v * 1e3:.0f} mVpp | {fmt(lo[0]) if lo[0] is not None else low_edge} / "
                         f"{fmt(lo[1])} GHz | {fmt(hi[1])} / {fmt(hi[0]) if hi[0] is not None else '>100'} GHz |")
    for bench, vpad, bad, good in s.stopped:
        lines.append(f"- {bench} at {vpad * 1e3:.0f} mVpp: the search stopped (runs not made) with the "
                     f"edge between {good / 1e9:.2f} GHz (locked) and {bad / 1e9:.2f} GHz (not locked), "
                     "wider than the resolution.")
    open(os.path.join(args.out, "summary.md"), "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
