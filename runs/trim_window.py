#!/usr/bin/env python3
"""Recorded run: the tester's window of f16 from its basis. The trim bench's reading of each die
at its kept code (tester's conditions) and the test-mode bench's records at the four corners,
on the netlists that signoff simulates (drawn blocks extracted); the drifts from the tester's
reading to each corner of the same die, and the window that benches/trim.py derives from them.

Usage: python3 runs/trim_window.py --out runs/trim [--jobs 4]
Writes OUT/drift.csv, OUT/summary.md and OUT/log.txt.
"""
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from sweep_lib import command_line, figures_in, parallel, sim, view_of  # noqa: E402
import trim  # noqa: E402

CONFIG = "signoff/onard.toml"
DIES = {"tt": "typical", "ss_hot": "slow", "ss_cold": "slow", "ff_cold": "fast"}
TRIM_CORNER = {"typical": "tt", "slow": "ss_hot", "fast": "ff_cold"}   # ss_hot's trim deck is ss_cold's


def main():
    args, out = command_line(__doc__.split("\n\n")[0], jobs=4)
    jobs = [("trim", corner) for corner in TRIM_CORNER.values()] + [("testmode", c) for c in DIES]

    def one(job):
        bench, corner = job
        folder = f"build/runs/trim/{bench}_{corner}"
        _, cmd, text = sim(CONFIG, bench, corner, {}, folder)
        return bench, corner, figures_in(folder, bench), cmd, text

    results = parallel(jobs, one, args.jobs)
    with open(out / "log.txt", "w") as log:
        for _, _, _, cmd, text in results:
            log.write(f"$ {cmd}\n{text}\n")
    figs = {(bench, corner): f for bench, corner, f, _, _ in results}

    reading, kept = {}, {}
    for die, corner in TRIM_CORNER.items():
        f = figs[("trim", corner)]
        if "rule_code" not in f:
            sys.exit(f"the trim bench gave no code at {corner}: see {out / 'log.txt'}")
        kept[die] = int(float(f["rule_code"][0]))
        reading[die] = float(f[f"f16_code{kept[die]}_ghz"][0])

    rows = []
    for corner, die in DIES.items():
        records = [float(v) for v in figs[("testmode", corner)].get("f16_ghz", [])]
        if len(records) != 3:
            sys.exit(f"the test-mode bench gave {len(records)} records at {corner}, 3 expected")
        rows.append((corner, die, kept[die], reading[die], min(records), max(records),
                     min(records) / reading[die], max(records) / reading[die]))
    down = min(rows, key=lambda r: r[6])
    up = max(rows, key=lambda r: r[7])
    low = trim.ACCEPT_LOW / down[6] * trim.MARGIN
    high = trim.ACCEPT_HIGH / up[7] / trim.MARGIN

    with open(out / "drift.csv", "w", newline="") as handle:
        w = csv.writer(handle)
        w.writerow(["corner", "die", "kept_code", "tester_f16_ghz", "testmode_low_ghz",
                    "testmode_high_ghz", "drift_down", "drift_up"])
        for r in rows:
            w.writerow([r[0], r[1], r[2], f"{r[3]:.3f}", f"{r[4]:.3f}", f"{r[5]:.3f}",
                        f"{r[6]:.4f}", f"{r[7]:.4f}"])
    lines = [
        "# The tester's window of f16 and its basis",
        "",
        f"Command: `python3 runs/trim_window.py --out {out}`. Netlists: {view_of(CONFIG)}.",
        "The trim bench reads each die at the tester's conditions (27 C, 2.5 V, test mode, input",
        "terminated) at the code its rule keeps; the test-mode bench gives three records (input",
        "open, terminated, DC-terminated) at each corner. Drifts are records over the same die's",
        "tester reading.",
        "",
        "| corner | die | kept code | tester's f16 (GHz) | test mode, least-most (GHz) | drift down | drift up |",
        "|---|---|---|---|---|---|---|",
    ] + [f"| {r[0]} | {r[1]} | {r[2]} | {r[3]:.3f} | {r[4]:.3f}-{r[5]:.3f} | {r[6]:.4f} | {r[7]:.4f} |"
         for r in rows] + [
        "",
        f"Largest drift down: {down[0]} ({down[4]:.3f} / {down[3]:.3f}); up: {up[0]} "
        f"({up[5]:.3f} / {up[3]:.3f}). With the acceptance window {trim.ACCEPT_LOW:g}-"
        f"{trim.ACCEPT_HIGH:g} GHz and {100 * (trim.MARGIN - 1):.0f} % margin the window is "
        f"{low:.2f}-{high:.2f} GHz; benches/trim.py as run here has "
        f"{trim.WINDOW_LOW:.2f}-{trim.WINDOW_HIGH:.2f} GHz.",
        "",
    ]
    (out / "summary.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
