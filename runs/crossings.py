#!/usr/bin/env python3
"""Recorded run: each block's shortest bench once at the crossings of runs/crossings.toml.

The two process crossings run at their die's code (benches/band.inc). The two passive/transistor
crossings are dies of their own, so the trim bench runs the production rule on them first and
the other benches take the code it picks. Every figure is judged against the row that the
project's configuration holds for it, and printed whatever it is.

Usage: python3 runs/crossings.py --out runs/crossings [--jobs 3]
Writes OUT/figures.csv, OUT/summary.md and OUT/log.txt. Schematic figures (or extracted, for a
block that the configuration gives a layout).
"""
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from sweep_lib import command_line, parallel, sim  # noqa: E402

CONFIG = "runs/crossings.toml"
PROCESS_CROSSINGS = ["ss_fast_supply_cold", "ff_slow_supply_hot"]
PASSIVE_CROSSINGS = ["passives_slow_hbt_fast", "passives_fast_hbt_slow"]
BENCHES = [("startup", {}), ("loopgain", {}), ("detector", {}), ("testmode", {}),
           ("chain", {"fin": 60.5e9, "vpad": 0.25})]
LIMITS = {"settle_us": (None, 2), "gain": (1.5, None), "delta_mv": (100, None),
          "f16_ghz": (48, 72), "chain_ratio": (7.99, 8.01), "ratio": (15.99, 16.01),
          "vout_pp_mv": (300, None), "vce_max_v": (None, 1.5), "vce_min_v": (0.3, None),
          "code_error": (0, 0)}


def verdict(name, value):
    low, high = LIMITS.get(name, (None, None))
    if low is None and high is None:
        return ""
    try:
        number = float(value)
    except ValueError:
        return "no value"
    return "met" if (low is None or number >= low) and (high is None or number <= high) else "MISSED"


def main():
    args, _ = command_line(__doc__.split("\n\n")[0], jobs=3,
                           collect="judge the output folders of an earlier run again, simulating nothing")
    log = open(os.path.join(args.out, "log.txt"), "w")

    def run(job):
        corner, bench, at = job
        return job, sim(CONFIG, bench, corner, at, f"build/runs/crossings/{corner}_{bench}",
                        collect_only=args.collect)

    codes = {}
    for (corner, _, _), (figs, cmd, text) in parallel(
            [(corner, "trim", {}) for corner in PASSIVE_CROSSINGS], run, args.jobs):
        log.write(f"$ {cmd}\n{text}\n")
        picked = figs.get("rule_code", [])
        codes[corner] = int(float(picked[0])) if picked else None

    jobs = []
    for corner in PROCESS_CROSSINGS + PASSIVE_CROSSINGS:
        for bench, at in BENCHES:
            given = dict(at)
            if corner in codes:
                if codes[corner] is None:
                    continue
                given["band"] = codes[corner]
            jobs.append((corner, bench, given))
    rows = []
    for (corner, bench, at), (figs, cmd, text) in parallel(jobs, run, args.jobs):
        log.write(f"$ {cmd}\n{text}\n")
        if not figs:
            rows.append((corner, bench, at.get("band", "die"), "(no figure)", "", "failed"))
        for name, values in figs.items():
            for value in values:
                rows.append((corner, bench, at.get("band", "die"), name, value, verdict(name, value)))
    for corner in PASSIVE_CROSSINGS:
        if codes[corner] is None:
            rows.append((corner, "trim", "", "(no code)", "", "failed"))
    with open(os.path.join(args.out, "figures.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "band", "figure", "value", "verdict"])
        writer.writerows(rows)
    judged = [row for row in rows if row[5]]
    missed = [row for row in judged if row[5] != "met"]
    lines = ["# Crossings (ngspice, schematic unless the configuration gives a layout)", "",
             f"Made by `python3 runs/crossings.py --out {args.out}`. The passive/transistor "
             "crossings ran at the code that the trim bench picked on them: "
             + ", ".join(f"{c} {codes[c]}" for c in PASSIVE_CROSSINGS) + ".", "",
             f"{len(judged)} judged figures, {len(missed)} not met.", "",
             "| crossing | bench | band | figure | value | verdict |", "|---|---|---|---|---|---|"]
    lines += [f"| {' | '.join(str(cell) for cell in row)} |" for row in judged]
    open(os.path.join(args.out, "summary.md"), "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
