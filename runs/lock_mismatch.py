#!/usr/bin/env python3
"""Recorded run: the chain at 60 GHz with 150 mVpp at the pad, at tt, in 30 fixed-seed mismatch
samples (the row lock_60g_150mv_mismatch draws 6 in CI). Each sample prints the ratio and the
largest HBT VCE; both are judged against the rows lock_60g_150mv and hbt_vce_max.

Usage: python3 runs/lock_mismatch.py --out runs/lock_mismatch [--seed 11] [--jobs 3]
Writes OUT/samples.csv, OUT/summary.md and OUT/log.txt.
"""
import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(__file__))
from sweep_lib import FIG  # noqa: E402


def sample_figures(folder):
    """{sample number: (seed, {name: value})} from the run folders that signoff sim left. The
    folders carry each sample's own seed (110001 for sample 1 of --seed 11), so the samples are
    numbered in the order of their seeds."""
    found = {}
    runs = sorted(Path(folder, "spec", "chain").glob("*_sample_*"),
                  key=lambda run: int(re.search(r"_sample_(\d+)", run.name)[1]))
    for number, run in enumerate(runs, 1):
        seed = int(re.search(r"_sample_(\d+)", run.name)[1])
        figures = {}
        for name in ("run.log", "post.log"):
            path = run / name
            if path.exists():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIG.match(line)
                    if match:
                        figures[match[1]] = float(match[2])
        found[number] = (seed, figures)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--collect-only", action="store_true",
                        help="read the run folders of an earlier run instead of simulating")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    work = "build/runs/lock_mismatch"
    command = ["signoff", "sim", "signoff/onard.toml", "chain", "--corner", "tt",
               "--samples", str(args.samples), "--seed", str(args.seed), "-j", str(args.jobs),
               "--at", "fin=60e9", "--at", "vpad=0.15", "--out", work]
    if not args.collect_only:
        done = subprocess.run(command, capture_output=True, text=True)
        Path(args.out, "log.txt").write_text("$ " + " ".join(command) + "\n" + done.stdout + done.stderr)
    samples = sample_figures(work)
    rows = []
    for number in range(1, args.samples + 1):
        seed, figures = samples.get(number, (None, {}))
        ratio, vce = figures.get("ratio"), figures.get("vce_max_v")
        locked = ratio is not None and 15.99 <= ratio <= 16.01
        safe = vce is not None and vce <= 1.5
        rows.append((number, seed, ratio, vce, figures.get("vce_min_v"),
                     "locked" if locked else "NOT LOCKED or no value",
                     "met" if safe else "MISSED or no value"))
    with open(Path(args.out, "samples.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "seed", "ratio", "vce_max_v", "vce_min_v", "lock", "hbt_vce_max"])
        writer.writerows(rows)
    misses = [row for row in rows if row[5] != "locked" or row[6] != "met"]
    lines = ["# Chain at 60 GHz, 150 mVpp, tt, mismatch samples (ngspice)", "",
             f"Made by `python3 runs/lock_mismatch.py --out {args.out} --seed {args.seed}` "
             f"({args.samples} samples, seed {args.seed}); the netlists are those that signoff "
             "simulates for this commit (schematic, or extracted where a block has a layout).", "",
             f"{len(rows) - len(misses)} of {len(rows)} samples locked with every HBT at VCE <= 1.5 V.", "",
             "| sample | seed | ratio | largest VCE (V) | least source VCE (V) | lock | VCE |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {n} | {seed} | {r} | {v} | {m} | {lock} | {safe} |" for n, seed, r, v, m, lock, safe in rows]
    Path(args.out, "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:7]))


if __name__ == "__main__":
    main()
